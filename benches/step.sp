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
* A class-B device turns on when its current rises over 2 uA and stays on until the current
* falls under 0.5 uA, so ringing inside that band is not counted. The nfet is counted on
* the fall and the pfet on the rise.
let points = length(time)
* Each current is averaged over neighbouring time points first, because the trapezoidal
* integration makes a current that snaps off alternate in sign from point to point.
let stamp = time[1,points-1]
foreach device n p
  let raw = in_$device
  let current = (raw[0,points-2] + raw[1,points-1]) / 2
  let turned = 0 * time
  let from = -1
  let search = 1
  let rounds = 0
  while search gt 0
    let rounds = rounds + 1
    if rounds gt 10000
      echo "error: the turn-on count of $device did not finish"
      quit 1
    end
    let above = (current gt 2u) * (stamp gt from)
    let search = vecmax(above)
    if search gt 0
      let start = vecmin(stamp * above + (1 - above))
      let turned = turned + (time eq start)
      let below = (current lt 0.5u) * (stamp gt start)
      let search = vecmax(below)
      let from = vecmin(stamp * below + (1 - below))
    end
  end
  let turned_$device = turned
end
let turnons_n = nint(mean(turned_n * fall) * points)
let turnons_p = nint(mean(turned_p * rise) * points)

* forward bias of the boosted bodies, zero when the junctions are never forward biased
let fwd_n = v(xdut.bn) - v(vssb)
let fwd_p = v(vddb) - v(xdut.bp)
let vbs_n_mv = vecmax(fwd_n) * 1e3
let vbs_p_mv = vecmax(fwd_p) * 1e3
if vbs_n_mv lt 0
  let vbs_n_mv = 0
end
if vbs_p_mv lt 0
  let vbs_p_mv = 0
end
let vbs_fwd_mv = vbs_n_mv
if vbs_p_mv gt vbs_fwd_mv
  let vbs_fwd_mv = vbs_p_mv
end

* figure of merit of the reference paper, eq. 4, with the rest current before the first edge
let rest = (time gt 1.5u) * (time lt 2u)
let iq_rest = -(i(Vdd) + i(Vddb)) * rest
let iq_ua = mean(iq_rest) / mean(rest) * 1e6
let fom = 100 / ((ts_rise_us + ts_fall_us) / 2 * iq_ua)

* waveforms for the plots of kelsize bench
write step.raw v(inp) v(out) i(Vsssb) i(Vmeasp)

echo "ts_rise_us = $&ts_rise_us"
echo "ts_fall_us = $&ts_fall_us"
echo "sr_rise_vus = $&sr_rise_vus"
echo "sr_fall_vus = $&sr_fall_vus"
echo "ipeak_n_ua = $&ipeak_n_ua"
echo "ipeak_p_ua = $&ipeak_p_ua"
echo "turnons_n = $&turnons_n"
echo "turnons_p = $&turnons_p"
echo "vbs_n_mv = $&vbs_n_mv"
echo "vbs_p_mv = $&vbs_p_mv"
echo "vbs_fwd_mv = $&vbs_fwd_mv"
echo "fom = $&fom"
.endc
.end
