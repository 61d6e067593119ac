* Stub column_buffer for the supply bench. Each quantity peaks in a different rest:
* supply current 1 uA + 1 uA/V * INP (largest at 1.35 V), error 1 mV + 4 mV/V (1.35 V - INP)
* (largest at 0.15 V), VSSB current 30 nA (1 - |INP - 0.75 V| / V) (largest at 0.75 V) and
* VDDB current 10 nA + 20 nA/V * INP (largest at 1.35 V). Everything scales with VDD / 1.5 V
* so that the stub is off before the ramp.
.subckt column_buffer VDD VSS VDDB VSSB INP INN OUT
Bsupply VDD VSS I = (1u + 1u * v(INP)) * v(VDD) / 1.5
Eout OUT VSS vol='v(INP) + 1m + 4m * (1.35 - v(INP))'
Bn VSS VSSB I = 30n * (1 - abs(v(INP) - 0.75)) * v(VDD) / 1.5
Bp VDDB VSS I = (10n + 20n * v(INP)) * v(VDDB) / 1.5
.ends column_buffer
