DC tracking of the column buffer, INP from 0.15 V to 1.35 V with INN tied to OUT
.param vdd=1.35

Vdd vdd 0 {vdd}
Vddb vddb_src 0 {vdd}
Vsssb vssb 0 0
Vmeasp vddb_src vddb 0
Vin inp 0 0.75
xdut vdd 0 vddb vssb inp out out column_buffer
Cload out 0 100p

.control
dc Vin 0.15 1.35 0.01
let err = abs(v(out) - v(inp))
let in_n = abs(i(Vsssb))
let in_p = abs(i(Vmeasp))
* sweep for the plots of kelsize bench
write track.raw v(inp) v(out) i(Vsssb) i(Vmeasp)
meas dc err_max max err
meas dc classb_n_max max in_n
meas dc classb_p_max max in_p
let err_mv = err_max * 1e3
let classb_n_na = classb_n_max * 1e9
let classb_p_na = classb_p_max * 1e9

* signed offset at both ends and the middle of the range, for the mismatch study
let offset = v(out) - v(inp)
let last = length(offset) - 1
meas dc offset_mid find offset at=0.75
let offset_lo_mv = offset[0] * 1e3
let offset_mid_mv = offset_mid * 1e3
let offset_hi_mv = offset[last] * 1e3

echo "err_mv = $&err_mv"
echo "classb_n_na = $&classb_n_na"
echo "classb_p_na = $&classb_p_na"
echo "offset_lo_mv = $&offset_lo_mv"
echo "offset_mid_mv = $&offset_mid_mv"
echo "offset_hi_mv = $&offset_hi_mv"
.endc
.end
