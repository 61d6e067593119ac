* Stub column_buffer for the ramp bench: OUT follows INP through a first-order lag of
* 0.2 us while OUT is below INP and 0.1 us while it is above, so a ramp of 0.1 V/us lags by
* 20 mV going up and 10 mV going down. Bumps of 80 mV are added to OUT 0.5 us into each
* ramp and in the hold between them, where the lag is not read. The class-B currents are
* piecewise linear (times in us, currents in uA), drawn from VDDB (pfet) and sunk into VSSB
* (nfet).
*
* pfet: on at 5.1, off at 0.4 and on again at 5.3 (2 going up), ringing between 0.6 and 1.9
* going down (none).
* nfet: on at 14.1 in the hold after the rise (1 going up), on at 18.1, 20.1 and 28.1 (3 going
* down).
.subckt column_buffer VDD VSS VDDB VSSB INP INN OUT
Bcharge VSS x I = 5u * (v(INP) - v(x)) + 5u * min(v(INP) - v(x), 0)
Cx x VSS 1p
Vbump bump VSS pwl(0 0 1.4u 0 1.5u 80m 1.6u 0 13.9u 0 14u 80m 14.1u 0 15.4u 0 15.5u 80m 15.6u 0)
Eout OUT VSS vol='v(x) + v(bump)'
Rquiet VDD VSS 1.5meg
Ip VDDB VSS pwl(0 0 5u 0 5.1u 3u 5.2u 0.4u 5.3u 3u 5.4u 0
+ 20.5u 0 20.6u 0.6u 20.7u 1.9u 20.8u 0.6u 20.9u 1.9u 21u 0)
In VSS VSSB pwl(0 0 14u 0 14.1u 3u 14.2u 0 18u 0 18.1u 3u 18.2u 0 20u 0 20.1u 3u 20.2u 0
+ 28u 0 28.1u 3u 28.2u 0)
.ends column_buffer
