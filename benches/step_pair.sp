Back-to-back steps of the column buffer between 0.2 V and 1.3 V, 1.5 us apart, into {cload}
.param vdd=1.5 cload=100p

Vdd vdd 0 {vdd}
Vddb vddb_src 0 {vdd}
Vmeasp vddb_src vddb 0
Vsssb vssb 0 0
Vin inp 0 pwl(0 0.2 2u 0.2 2.001u 1.3 3.5u 1.3 3.501u 0.2 13.5u 0.2 13.501u 1.3 23.5u 1.3
+ 23.501u 0.2 25u 0.2 25.001u 1.3 35u 1.3)
xdut vdd 0 vddb vssb inp out out column_buffer
Cload out 0 {cload}

* A rise at 2 us is followed by a fall at 3.5 us, and a fall at 23.5 us by a rise at 25 us,
* each pair from rest. The rise at 13.5 us only sets up the second pair and is not measured.
* The second edge of each pair settles as in the step bench, to 11 mV of the value read
* 0.1 us before the next edge. It reads 9.9 us when OUT never leaves that band or ends more
* than 10% of the step from INP.
.control
tran 2n 35u 0 5n

* settling and overshoot of the second edges, the overshoot reading 0 when OUT never passes
* its final value
let settle_fall2 = (time gt 3.5u) * (time lt 13.4u)
let settle_rise2 = (time gt 25u) * (time lt 34.9u)
meas tran final_fall2 find v(out) at=13.4u
meas tran final_rise2 find v(out) at=34.9u
let err_fall2 = abs(v(out) - final_fall2) * settle_fall2
let err_rise2 = abs(v(out) - final_rise2) * settle_rise2
let ts_fall2_us = (vecmax(time * (err_fall2 gt 0.011)) - 3.5u) * 1e6
let ts_rise2_us = (vecmax(time * (err_rise2 gt 0.011)) - 25u) * 1e6
if vecmax(err_fall2) le 0.011
  let ts_fall2_us = 9.9
end
if abs(final_fall2 - 0.2) gt 0.11
  let ts_fall2_us = 9.9
end
if vecmax(err_rise2) le 0.011
  let ts_rise2_us = 9.9
end
if abs(final_rise2 - 1.3) gt 0.11
  let ts_rise2_us = 9.9
end
let overshoot_fall2_mv = vecmax((final_fall2 - v(out)) * settle_fall2) * 1e3
let overshoot_rise2_mv = vecmax((v(out) - final_rise2) * settle_rise2) * 1e3

* A class-B device turns on when its current (at VSSB for the nfet, at VDDB for the pfet)
* rises over 2 uA and stays on until the current falls under 0.5 uA, so ringing inside that
* band is not counted. Each edge window runs to the next edge.
let points = length(time)
let in_n = i(Vsssb)
let in_p = i(Vmeasp)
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
let rise1 = (time gt 2u) * (time lt 3.5u)
let fall2 = (time gt 3.5u) * (time lt 13.5u)
let fall1 = (time gt 23.5u) * (time lt 25u)
let rise2 = (time gt 25u) * (time lt 35u)
foreach edge rise1 fall2 fall1 rise2
  foreach device n p
    let turnons_{$device}_$edge = nint(mean(turned_$device * $edge) * points)
  end
end

echo "ts_fall2_us = $&ts_fall2_us"
echo "ts_rise2_us = $&ts_rise2_us"
echo "overshoot_fall2_mv = $&overshoot_fall2_mv"
echo "overshoot_rise2_mv = $&overshoot_rise2_mv"
echo "turnons_n_rise1 = $&turnons_n_rise1"
echo "turnons_p_rise1 = $&turnons_p_rise1"
echo "turnons_n_fall2 = $&turnons_n_fall2"
echo "turnons_p_fall2 = $&turnons_p_fall2"
echo "turnons_n_fall1 = $&turnons_n_fall1"
echo "turnons_p_fall1 = $&turnons_p_fall1"
echo "turnons_n_rise2 = $&turnons_n_rise2"
echo "turnons_p_rise2 = $&turnons_p_rise2"
.endc
.end
