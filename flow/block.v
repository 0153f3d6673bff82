// latchshift test block: every logic and tie row cell at least once, placed and routed by
// flow/block.tcl. Hand-written structural netlist (no power pins: the flow connects VDDH, VDDL,
// VSS and the bodies VPB -> VDDH, VNB -> VSS with global connections).
//
// - h chain (VDDH family): inv_1 -> inv_2 -> inv_4 -> buf_1 -> buf_2 -> buf_4
// - l chain (VDDL family): invl_1 -> invl_2 -> invl_4 -> bufl_1 -> bufl_2 -> bufl_4
// - a VDDH net feeding the VDDL family through lsc_invlh_1 (a VDDL inverter made for a VDDH input:
//   regular NMOS; the reverse, a VDDL output into a VDDH gate, is left out: it needs a level converter)
// - tie cells driving inputs of both families
module block (in_h, in_l, out_h, out_l, out_hl, out_t1, out_t2, out_t3, out_t4);
  input in_h, in_l;
  output out_h, out_l, out_hl, out_t1, out_t2, out_t3, out_t4;
  wire h1, h2, h3, h4, h5;
  wire l1, l2, l3, l4, l5;
  wire x1, x2;
  wire hi0, lo0, hi1, lo1;
  wire t7, t8, t9, t10, t11, t12, t13, t14, t16, t17;

  lsc_inv_1   uh1 (.A(in_h), .Y(h1));
  lsc_inv_2   uh2 (.A(h1),   .Y(h2));
  lsc_inv_4   uh3 (.A(h2),   .Y(h3));
  lsc_buf_1   uh4 (.A(h3),   .Y(h4));
  lsc_buf_2   uh5 (.A(h4),   .Y(h5));
  lsc_buf_4   uh6 (.A(h5),   .Y(out_h));

  lsc_invl_1  ul1 (.A(in_l), .Y(l1));
  lsc_invl_2  ul2 (.A(l1),   .Y(l2));
  lsc_invl_4  ul3 (.A(l2),   .Y(l3));
  lsc_bufl_1  ul4 (.A(l3),   .Y(l4));
  lsc_bufl_2  ul5 (.A(l4),   .Y(l5));
  lsc_bufl_4  ul6 (.A(l5),   .Y(out_l));

  lsc_buf_1   ux1 (.A(h2),   .Y(x1));
  lsc_invlh_1 ux2 (.A(x1),   .Y(x2));
  lsc_bufl_1  ux3 (.A(x2),   .Y(out_hl));

  lsc_tiehi   ut1 (.HI(hi0));
  lsc_tielo   ut2 (.LO(lo0));
  lsc_tiehi   ut3 (.HI(hi1));
  lsc_tielo   ut4 (.LO(lo1));
  lsc_inv_1   ut5 (.A(hi0),  .Y(out_t1));
  lsc_invl_1  ut6 (.A(lo0),  .Y(out_t2));
  lsc_bufl_2  ut7 (.A(hi1),  .Y(t7));
  lsc_buf_2   ut8 (.A(lo1),  .Y(t8));
  lsc_inv_2   ut9 (.A(t8),   .Y(t9));
  lsc_invl_2  ut10 (.A(t7),  .Y(t10));
  lsc_buf_4   ut11 (.A(t9),  .Y(t11));
  lsc_bufl_4  ut12 (.A(t10), .Y(t12));
  lsc_inv_4   ut13 (.A(t11), .Y(t13));
  lsc_invl_4  ut14 (.A(t12), .Y(t14));
  lsc_buf_1   ut15 (.A(t13), .Y(out_t3));
  lsc_bufl_1  ut16 (.A(t14), .Y(t16));
  lsc_invl_1  ut17 (.A(t16), .Y(t17));
  lsc_invl_2  ut18 (.A(t17), .Y(out_t4));
endmodule
