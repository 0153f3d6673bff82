`timescale 1ns / 1ps
`celldefine
module lsc_swpass (A, B, EN, ENB
`ifdef USE_POWER_PINS
  , VDDH, VDDL, VSS, VPB, VNB
`endif
);
  inout A, B;
  input EN, ENB;
`ifdef USE_POWER_PINS
  inout VDDH, VDDL, VSS, VPB, VNB;
`endif
  // the transistors as switches: the NMOS conducts while EN = 1, the PMOS while ENB = 0 (legal: ENB = !EN);
  // bidirectional, no drive of its own: open, neither side drives the other (z)
  tranif1 mn (A, B, EN);
  tranif0 mp (A, B, ENB);
  specify
    (A => B) = (0.0, 0.0);
    (B => A) = (0.0, 0.0);
    (EN => B) = (0.0, 0.0);
    (ENB => B) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
