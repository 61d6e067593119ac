Slow ramps of the column buffer between 0.15 V and 1.35 V, 12 us each way, into {cload}
.param vdd=1.5 cload=50p

Vdd vdd 0 {vdd}
Vddb vddb_src 0 {vdd}
Vmeasp vddb_src vddb 0
Vsssb vssb 0 0
Vin inp 0 pwl(0 0.15 1u 0.15 13u 1.35 15u 1.35 27u 0.15 29u 0.15)
xdut vdd 0 vddb vssb inp out out column_buffer
Cload out 0 {cload}

* INP ramps up from 1 us to 13 us and down from 15 us to 27 us. The lag is the largest
* |OUT - INP| over each ramp after its first 1 us. Turn-ons are counted from the start of
* each ramp to the start of the next one, so a turn-on as OUT catches up after the ramp
* is counted with it. A class-B device turns on when its current (at VSSB for the nfet, at
* VDDB for the pfet) rises over 2 uA and stays on until the current falls under 0.5 uA.
.control
tran 5n 29u 0 10n

* a run that stops short must not read zero for the windows it never reached
let stop = vecmax(time)
if stop lt 28.9u
  echo "error: the run stopped at $&stop s"
  quit 1
end

* lag behind each ramp
let err = abs(v(out) - v(inp))
let lag_up = (time gt 2u) * (time lt 13u)
let lag_down = (time gt 16u) * (time lt 27u)
let lag_up_mv = vecmax(err * lag_up) * 1e3
let lag_down_mv = vecmax(err * lag_down) * 1e3

* class-B turn-ons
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
let up = (time gt 1u) * (time lt 15u)
let down = (time gt 15u) * (time lt 29u)
foreach ramp up down
  foreach device n p
    let turnons_{$device}_$ramp = nint(mean(turned_$device * $ramp) * points)
  end
end

echo "lag_up_mv = $&lag_up_mv"
echo "lag_down_mv = $&lag_down_mv"
echo "turnons_n_up = $&turnons_n_up"
echo "turnons_p_up = $&turnons_p_up"
echo "turnons_n_down = $&turnons_n_down"
echo "turnons_p_down = $&turnons_p_down"
.endc
.end
