* extracted netlist cut down to its capacitors, for tests/test_routing_caps.py
.subckt column_buffer VDD VSS VDDB VSSB INP INN OUT
Cw0 g1p VSS 10f
Cw1 g1p g1n 2.5f
Cw2 g1n VDD 1.2e-14
Cw3 ny VSS 3f
Cw4 nz VSS 4f
Cw5 nw VDD 5f
Cw6 xm VSS 1f
Cw7 na VDD 1f
Cw8 nbx VDD 1f
Cw9 pa VSS 1f
Cw10 pbx VSS 1f
Cw11 OUT VSS 0.03p
Cw12 gn VSS 1f
Cw13 gp VSS 1f
Cw14 kn VSS 1f
Cw15 kp VSS 1f
Cw16 dn VSS 1f
Cw17 dp VSS 1f
.ends
