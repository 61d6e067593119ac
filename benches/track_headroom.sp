Headroom of the conducting input pair at each end of the range, INN tied to OUT
.param vdd=1.35

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vssb vssb 0 0
Vin inp 0 1.35
xdut vdd 0 vddb vssb inp out out column_buffer
Cload out 0 100p

* The n pair alone works at the top of the range and the p pair alone at the bottom. Each
* pair's drain-source voltage is read on both halves and the smaller is printed, with the
* tracking error at the same point.
.control
op
let vds_n = min(v(xdut.na) - v(xdut.tn), v(xdut.nbx) - v(xdut.tn))
let vds_n_top_mv = vds_n * 1e3
let err_top_mv = abs(v(out) - v(inp)) * 1e3
echo "vds_n_top_mv = $&vds_n_top_mv"
echo "err_top_mv = $&err_top_mv"
alter Vin dc = 0.15
op
let vsd_p = min(v(xdut.tp) - v(xdut.pa), v(xdut.tp) - v(xdut.pbx))
let vsd_p_bottom_mv = vsd_p * 1e3
let err_bottom_mv = abs(v(out) - v(inp)) * 1e3
echo "vsd_p_bottom_mv = $&vsd_p_bottom_mv"
echo "err_bottom_mv = $&err_bottom_mv"
.endc
.end
