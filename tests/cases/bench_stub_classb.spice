* Stub column_buffer for counting class-B turn-ons in the step and large_step benches. OUT
* follows INP through a 0.1 us lag. The class-B currents are piecewise linear (times in us,
* currents in uA) and are drawn from VDDB (pfet) and sunk into VSSB (nfet).
*
* pfet: on from 1.1 to 1.5, before any window. Rise window (2 to 11.9): ringing between 0.6
* and 1.9, on at 3.1, ringing down to 0.6 and back to 2.5 while on, off at 0.4 and on again
* at 3.8, a dip to 0.55 that keeps it on, off at 0.45 and on again at 2.05 (4.2), then peaks of
* exactly 1.9 and 1.99 that stay off: 3 turn-ons. One more at 13.1 and one at 23.1.
* nfet: on at 7.1. Fall window (12 to 21.9): ringing between 0.6 and 1.9, on at 14.1, off at
* 0.4 and on again at 14.3, ringing while on, then a peak of exactly 1.9: 2 turn-ons.
* Inlate adds five more from 33.1 to 37.1.
* Turn-ons per 10 us window of large_step (2, 12, 22 and 32 us): 4, 3, 1 and 5.
.subckt column_buffer VDD VSS VDDB VSSB INP INN OUT
Bcharge VSS x I = 10u * (v(INP) - v(x))
Cx x VSS 1p
Eout OUT VSS x VSS 1
Rquiet VDD VSS 1.5meg
Rbn bn VSSB 1meg
Rbp bp VDDB 1meg
Ip VDDB VSS pwl(0 0 1u 0 1.1u 3u 1.5u 3u 1.6u 0
+ 2.5u 0 2.6u 0.6u 2.7u 1.9u 2.8u 0.6u 2.9u 1.9u 3u 0.6u
+ 3.1u 3u 3.2u 0.6u 3.3u 1.9u 3.4u 0.6u 3.5u 2.5u 3.6u 0.6u
+ 3.7u 0.4u 3.8u 2.5u 3.9u 0.55u 4u 2.5u 4.1u 0.45u 4.2u 2.05u 4.3u 0
+ 5u 0 5.1u 1.9u 5.2u 0 6u 0 6.1u 1.99u 6.2u 0
+ 13u 0 13.1u 3u 13.3u 0 23u 0 23.1u 3u 23.3u 0)
In VSS VSSB pwl(0 0 7u 0 7.1u 3u 7.3u 0
+ 12.5u 0 12.6u 1.9u 12.7u 0.6u 12.8u 1.9u 12.9u 0.6u 13u 1.9u 13.1u 0
+ 14u 0 14.1u 3u 14.2u 0.4u 14.3u 3u 14.4u 0.6u 14.5u 1.9u 14.6u 0.6u 14.7u 3u 14.8u 0
+ 16u 0 16.1u 1.9u 16.2u 0)
Inlate VSS VSSB pwl(0 0 33u 0 33.1u 3u 33.2u 0 34u 0 34.1u 3u 34.2u 0 35u 0 35.1u 3u 35.2u 0
+ 36u 0 36.1u 3u 36.2u 0 37u 0 37.1u 3u 37.2u 0)
.ends column_buffer
