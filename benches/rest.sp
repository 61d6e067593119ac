Rest after full-swing steps: supply current and output swing 100 us after each edge, into {cload}
.param vdd=1.5 cload=50p

Vdd vdd 0 {vdd}
Vddb vddb_src 0 {vdd}
Vmeasp vddb_src vddb 0
Vsssb vssb 0 0
Vin inp 0 pwl(0 0.2 2u 0.2 2.001u 1.3 112u 1.3 112.001u 0.2 222u 0.2)
xdut vdd 0 vddb vssb inp out out column_buffer
Cload out 0 {cload}

* Each edge is held for 110 us. Over the last 10 us of each hold (100 us to 110 us after the
* edge) rest_swing_mv is the peak-to-peak OUT and rest_iq_ua the mean of I(VDD) + I(VDDB), the
* larger of the two edges each. A block that has come to rest reads its quiescent current and
* a swing of a fraction of a mV; one caught in a lasting oscillation reads both high.
.control
* Steps of up to 100 ns keep the long holds affordable. With steps of up to 1 us the run of one
* mismatch sample (extracted, tt, 27 C, 1.65 V, 100 pF) left the bias network in a state that
* no physical circuit holds (pb at -0.78 V, 705 uA from VDD), which steps of 10 ns to 100 ns
* do not give (2.95 uA).
tran 10n 222u 0 100n

* a run that stops short must not read zero for the windows it never reached
let stop = vecmax(time)
if stop lt 221.9u
  echo "error: the run stopped at $&stop s"
  quit 1
end
linearize
let itot = -(i(Vdd) + i(Vddb))
let rest_swing_mv = 0
let rest_iq_ua = 0
foreach finish 112u 222u
  let window = (time ge $finish - 10u) * (time le $finish - 0.01u)
  let top = vecmax(v(out) * window + (window - 1) * 10)
  let bottom = vecmin(v(out) * window + (1 - window) * 10)
  let swing = (top - bottom) * 1e3
  if swing gt rest_swing_mv
    let rest_swing_mv = swing
  end
  let iq = mean(itot * window) / mean(window) * 1e6
  if iq gt rest_iq_ua
    let rest_iq_ua = iq
  end
end
echo "rest_swing_mv = $&rest_swing_mv"
echo "rest_iq_ua = $&rest_iq_ua"
.endc
.end
