Full-swing step response of the column buffer, 0.2 V to 1.3 V and back into 100 pF
.param vdd=1.5

Vdd vdd 0 {vdd}
Vddb vddb_src 0 {vdd}
Vmeasp vddb_src vddb 0
Vsssb vssb 0 0
Vin inp 0 pwl(0 0.2 2u 0.2 2.001u 1.3 12u 1.3 12.001u 0.2 22u 0.2)
xdut vdd 0 vddb vssb inp out out column_buffer
Cload out 0 100p

* Each edge gets 10 us. Settling is the last time |OUT - final| exceeds 11 mV (1% of the
* 1.1 V step), with the final value read 0.1 us before the next edge, so the offset is not
* counted as a settling error. An edge that never settles, or whose output moves less than
* 90% of the step, reads 9.9 us or close to it.
.control
tran 2n 22u 0 5n
let rise = (time gt 2u) * (time lt 11.9u)
let fall = (time gt 12u) * (time lt 21.9u)
meas tran final_rise find v(out) at=11.9u
meas tran final_fall find v(out) at=21.9u
let err_rise = abs(v(out) - final_rise) * rise
let err_fall = abs(v(out) - final_fall) * fall
let out_rise = time * (err_rise gt 0.011)
let out_fall = time * (err_fall gt 0.011)
let ts_rise_us = (vecmax(out_rise) - 2u) * 1e6
let ts_fall_us = (vecmax(out_fall) - 12u) * 1e6

* an output that did not make 90% of the step has not settled, whatever it reads
meas tran start_rise find v(out) at=2u
meas tran start_fall find v(out) at=12u
if final_rise - start_rise lt 0.99
  let ts_rise_us = 9.9
end
if start_fall - final_fall lt 0.99
  let ts_fall_us = 9.9
end

* slew between 20% and 80% of the swing
let t20r = vecmin(time + 1 - rise * (v(out) gt 0.42))
let t80r = vecmin(time + 1 - rise * (v(out) gt 1.08))
let t80f = vecmin(time + 1 - fall * (v(out) lt 1.08))
let t20f = vecmin(time + 1 - fall * (v(out) lt 0.42))
let sr_rise_vus = 0.66 / (t80r - t20r) / 1e6
let sr_fall_vus = 0.66 / (t20f - t80f) / 1e6

* class-B currents, read at VSSB and VDDB
let in_n = i(Vsssb)
let in_p = i(Vmeasp)
let ipeak_n_ua = vecmax(in_n * fall) * 1e6
let ipeak_p_ua = vecmax(in_p * rise) * 1e6
* Turn-ons are counted on the class-B gate drives (dn rising, dp falling through half the
* supply), because the supply current rings numerically when a gate snaps and would be
* counted many times.
let half = vecmax(v(vdd)) / 2
let on_n = (v(xdut.dn) gt half) * fall
let on_p = (v(xdut.dp) lt half) * rise
let points = length(time)
let next_n = on_n[1,points-1]
let last_n = on_n[0,points-2]
let next_p = on_p[1,points-1]
let last_p = on_p[0,points-2]
let turnons_n = mean(next_n gt last_n) * (points - 1)
let turnons_p = mean(next_p gt last_p) * (points - 1)

* forward bias of the boosted bodies, zero when the junctions are never forward biased
let fwd_n = v(xdut.bn) - v(vssb)
let fwd_p = v(vddb) - v(xdut.bp)
let vbs_fwd_mv = vecmax(fwd_n) * 1e3
if vecmax(fwd_p) * 1e3 gt vbs_fwd_mv
  let vbs_fwd_mv = vecmax(fwd_p) * 1e3
end
if vbs_fwd_mv lt 0
  let vbs_fwd_mv = 0
end

* figure of merit of the reference paper, eq. 4, with the rest current before the first edge
let rest = (time gt 1.5u) * (time lt 2u)
let iq_rest = -(i(Vdd) + i(Vddb)) * rest
let iq_ua = mean(iq_rest) / mean(rest) * 1e6
let fom = 100 / ((ts_rise_us + ts_fall_us) / 2 * iq_ua)

echo "ts_rise_us = $&ts_rise_us"
echo "ts_fall_us = $&ts_fall_us"
echo "sr_rise_vus = $&sr_rise_vus"
echo "sr_fall_vus = $&sr_fall_vus"
echo "ipeak_n_ua = $&ipeak_n_ua"
echo "ipeak_p_ua = $&ipeak_p_ua"
echo "turnons_n = $&turnons_n"
echo "turnons_p = $&turnons_p"
echo "vbs_fwd_mv = $&vbs_fwd_mv"
echo "fom = $&fom"
.endc
.end
