* Stub column_buffer for the loop bench: two-pole amplifier with A0 = 1000 (60 dB),
* poles at 1 kHz and 2 MHz, and an ideal output buffer.
.subckt column_buffer VDD VSS VDDB VSSB INP INN OUT
Rvdd VDD VSS 1meg
Gfirst VSS a INP INN 1m
Rfirst a VSS 1meg
Cfirst a VSS 159.155p
Gsecond VSS b a VSS 1m
Rsecond b VSS 1k
Csecond b VSS 79.5775p
Eout OUT VSS b VSS 1
.ends column_buffer
