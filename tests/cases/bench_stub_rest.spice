* Stub column_buffer for the rest bench. OUT follows INP with a first-order lag of 1 us. While
* OUT is high (after the rise) it also carries the ringing of tank a, kicked 10 us after the rise
* to RING_HI mV of amplitude, and while it is low (after the fall) that of tank b, kicked 10 us
* after the fall to RING_LO mV, so the peak-to-peak swing is twice the amplitude. Each tank is
* an LC of 1 MHz, so the simulator's step control follows the ringing.
* The supply current is 2 uA + SLOPE_HI * OUT + SLOPE_LO * (1.5 V - OUT) from VDD and 0.5 uA
* from VDDB, so the current of the high rest exceeds that of the low rest when SLOPE_HI is set
* and the other way round when SLOPE_LO is set.
.subckt column_buffer VDD VSS VDDB VSSB INP INN OUT
.param ring_hi=0 ring_lo=0 slope_hi=1u slope_lo=0
Rlag INP x 1meg
Clag x VSS 1p
* a charge of ring * 1 fC into 1 pF gives ring mV; the pulse is 1 ns long, far under the period
Ika VSS ta pwl(0 0 12u 0 12.0001u {ring_hi * 1u} 12.001u {ring_hi * 1u} 12.0011u 0)
Ca ta VSS 1p
La ta VSS 25.330296m
Ikb VSS tb pwl(0 0 122u 0 122.0001u {ring_lo * 1u} 122.001u {ring_lo * 1u} 122.0011u 0)
Cb tb VSS 1p
Lb tb VSS 25.330296m
Eout OUT VSS vol='v(x) + (v(x) > 0.75 ? v(ta) : v(tb))'
Bsupply VDD VSS I = 2u + slope_hi * v(OUT) + slope_lo * (1.5 - v(OUT))
Bdrawb VDDB VSS I = 0.5u
.ends column_buffer
