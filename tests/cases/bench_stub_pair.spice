* Stub column_buffer for the step_pair bench: OUT follows INP through a series R-L-C low-pass
* with wn = 10 Mrad/s and zeta = 0.5, so each edge overshoots by 16.3%. The class-B currents
* are piecewise linear (times in us, currents in uA), drawn from VDDB (pfet) and sunk into
* VSSB (nfet).
*
* pfet: on at 2.5 and held over 0.5 into the fall2 window (1 in rise1), on at 14.1 between
* the pairs, on at 26.1, off at 0.4 and on again at 26.3 (2 in rise2).
* nfet: on at 1.1 before the first edge, on at 5.1, 6.1 and 8.1 with a peak of exactly 1.9
* at 7.1 (3 in fall2), on at 24.1 (1 in fall1).
.subckt column_buffer VDD VSS VDDB VSSB INP INN OUT
Ein a VSS INP VSS 1
Rseries a b 100
Lseries b c 10u
Cshunt c VSS 1n
Eout OUT VSS c VSS 1
Rquiet VDD VSS 1.5meg
Ip VDDB VSS pwl(0 0 2.4u 0 2.5u 3u 3.4u 3u 3.6u 1u 3.7u 2.5u 3.8u 0
+ 14u 0 14.1u 3u 14.2u 0 26u 0 26.1u 3u 26.2u 0.4u 26.3u 3u 26.4u 0)
In VSS VSSB pwl(0 0 1u 0 1.1u 3u 1.2u 0 5u 0 5.1u 3u 5.2u 0 6u 0 6.1u 3u 6.2u 0
+ 7u 0 7.1u 1.9u 7.2u 0 8u 0 8.1u 3u 8.2u 0 24u 0 24.1u 3u 24.2u 0)
.ends column_buffer
