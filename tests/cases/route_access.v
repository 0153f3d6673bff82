// Pin-access case for the routing cells (tests/test_route_cells.py): switches and connection-box muxes
// on shared tracks, their selects from inverters, their outputs into VDDL inverters; placed and routed
// by templates/flow.tcl.j2 (latchshift.block.run_block): no DRT-0073 (pin without access), zero DRC, LVS match.
module route_access (t0, t1, t2, t3, t4, t5, en0, en1, s0, s1, y0, y1);
  inout t0, t1, t2, t3, t4, t5;
  input en0, en1, s0, s1;
  output y0, y1;
  wire en0n, en1n, s0n, s1n, z0, z1;
  lsc_inv_1 ue0 (.A(en0), .Y(en0n));
  lsc_inv_1 ue1 (.A(en1), .Y(en1n));
  lsc_inv_1 us0 (.A(s0), .Y(s0n));
  lsc_inv_1 us1 (.A(s1), .Y(s1n));
  lsc_swpass w0 (.A(t0), .B(t1), .EN(en0), .ENB(en0n));
  lsc_swpass w1 (.A(t1), .B(t2), .EN(en1), .ENB(en1n));
  lsc_swpass w2 (.A(t3), .B(t4), .EN(en0), .ENB(en0n));
  lsc_cbmux4l m0 (.D0(t0), .D1(t1), .D2(t2), .D3(t3), .S0(s0), .S0N(s0n), .S1(s1), .S1N(s1n), .Z(z0));
  lsc_cbmux4l m1 (.D0(t4), .D1(t5), .D2(t2), .D3(t1), .S0(s1), .S0N(s1n), .S1(s0), .S1N(s0n), .Z(z1));
  lsc_invl_1 uy0 (.A(z0), .Y(y0));
  lsc_invl_1 uy1 (.A(z1), .Y(y1));
endmodule
