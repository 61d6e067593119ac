Supply ramp and rest current of the column buffer into {cload}, INP resting at 0.75 V, 0.15 V and 1.35 V
.param vdd=1.5 tramp=1m cload=100p

Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vddb vddb_src 0 pwl(0 0 {tramp} {vdd})
Vmeasp vddb_src vddb 0
Vsssb vssb 0 0
Vin inp 0 pwl(0 0.75 {tramp+100u} 0.75 {tramp+100.01u} 0.15 {tramp+140u} 0.15 {tramp+140.01u} 1.35 {tramp+180u} 1.35)
xdut vdd 0 vddb vssb inp out out column_buffer
Cload out 0 {cload}

* Three rests, each read over its last 5 us: the first lasts 100 us after the end of the
* ramp, so that a reference that starts late still has time, and the next two 40 us each.
* The rests end 80 us, 40 us and 0 us before the end of the run.
.tran 10n {tramp+180u} 0 1u uic

.control
run
linearize
let stop = vecmax(time)
let itot = -(i(Vdd) + i(Vddb))
let err = abs(v(out) - v(inp))
* The class-B currents are signed means, because a current that rings numerically averages
* to a large absolute value while the device is off.
let in_n = i(Vsssb)
let in_p = i(Vmeasp)
let finish = stop - 80u
let window = (time ge finish - 5u) * (time le finish)
let end_window = (time ge finish - 1u) * (time le finish)
let iq1 = mean(itot * window) / mean(window)
let err1 = mean(err * end_window) / mean(end_window)
let in1 = mean(in_n * window) / mean(window)
let ip1 = mean(in_p * window) / mean(window)

let finish = stop - 40u
let window = (time ge finish - 5u) * (time le finish)
let end_window = (time ge finish - 1u) * (time le finish)
let iq2 = mean(itot * window) / mean(window)
let err2 = mean(err * end_window) / mean(end_window)
let in2 = mean(in_n * window) / mean(window)
let ip2 = mean(in_p * window) / mean(window)

let finish = stop - 0
let window = (time ge finish - 5u) * (time le finish)
let end_window = (time ge finish - 1u) * (time le finish)
let iq3 = mean(itot * window) / mean(window)
let err3 = mean(err * end_window) / mean(end_window)
let in3 = mean(in_n * window) / mean(window)
let ip3 = mean(in_p * window) / mean(window)

* largest of the three rests
let iq_ua = iq1
if iq2 gt iq_ua
  let iq_ua = iq2
end
if iq3 gt iq_ua
  let iq_ua = iq3
end
let iq_ua = iq_ua * 1e6
let rest_err_mv = err1
if err2 gt rest_err_mv
  let rest_err_mv = err2
end
if err3 gt rest_err_mv
  let rest_err_mv = err3
end
let rest_err_mv = rest_err_mv * 1e3
let classb_n_na = in1
if in2 gt classb_n_na
  let classb_n_na = in2
end
if in3 gt classb_n_na
  let classb_n_na = in3
end
let classb_n_na = classb_n_na * 1e9
let classb_p_na = ip1
if ip2 gt classb_p_na
  let classb_p_na = ip2
end
if ip3 gt classb_p_na
  let classb_p_na = ip3
end
let classb_p_na = classb_p_na * 1e9
echo "iq_ua = $&iq_ua"
echo "rest_err_mv = $&rest_err_mv"
echo "classb_n_na = $&classb_n_na"
echo "classb_p_na = $&classb_p_na"
.endc
.end
