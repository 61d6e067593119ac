* Stub column_buffer for the step bench: slew-limited first-order follower.
* The internal node x is charged by gm (INP - x) with the current clipped at +1 uA and
* -2 uA into 1 pF, so the rising slew is 1 V/us, the falling slew 2 V/us and tau 0.1 us.
.subckt column_buffer VDD VSS VDDB VSSB INP INN OUT
Bcharge VSS x I = min(max(10u * (v(INP) - v(x)), -2u), 1u)
Cx x VSS 1p
Eout OUT VSS x VSS 1
Rquiet VDD VSS 1.5meg
Rbn bn VSSB 1meg
Rbp bp VDDB 1meg
.ends column_buffer
