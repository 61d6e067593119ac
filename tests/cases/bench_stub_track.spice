* Stub column_buffer for the track bench: OUT = INP + 2 mV + 5 mV (1.35 V - INP), so the
* error is largest at the bottom of the sweep, while the VSSB current grows and the VDDB
* current falls with INP.
.subckt column_buffer VDD VSS VDDB VSSB INP INN OUT
Eout OUT VSS vol='v(INP) + 2m + 5m * (1.35 - v(INP))'
Rvdd VDD VSS 1meg
Bn VSS VSSB I = 20n + 10n * v(INP)
Bp VDDB VSS I = 40n - 10n * v(INP)
.ends column_buffer
