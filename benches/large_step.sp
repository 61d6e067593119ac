Large-signal steps of the column buffer to 0.2 V, 0.75 V and 1.3 V into {cload}, counting class-B turn-ons
.param vdd=1.5 cload=50p

Vdd vdd 0 {vdd}
Vddb vddb_src 0 {vdd}
Vmeasp vddb_src vddb 0
Vsssb vssb 0 0
Vin inp 0 pwl(0 0.75 2u 0.75 2.001u 0.2 12u 0.2 12.001u 0.75 22u 0.75 22.001u 1.3 32u 1.3 32.001u 0.75 42u 0.75)
xdut vdd 0 vddb vssb inp out out column_buffer
Cload out 0 {cload}

* A class-B device turns on when its current (at VSSB for the nfet, at VDDB for the pfet)
* rises over 2 uA and stays on until the current falls under 0.5 uA, so ringing inside that
* band is not counted. Each edge should need at most one turn-on, of the device that moves
* OUT towards the target. unsettled_mv is the largest swing of OUT over the last 2 us before
* the next edge, which shows ringing that never dies out.
.control
tran 2n 42u 0 5n

* a run that stops short must not read zero for the windows it never reached
let stop = vecmax(time)
if stop lt 41.9u
  echo "error: the run stopped at $&stop s"
  quit 1
end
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

let turnons_max = 0
let unsettled_mv = 0
foreach edge 2u 12u 22u 32u
  let begin = $edge
  let finish = begin + 10u
  let inside = (time gt begin) * (time lt finish)
  let count = nint(mean((turned_n + turned_p) * inside) * points)
  if count gt turnons_max
    let turnons_max = count
  end
  let tail = (time gt finish - 2u) * (time lt finish - 0.01u)
  let top = vecmax(v(out) * tail + (tail - 1) * 10)
  let bottom = vecmin(v(out) * tail + (1 - tail) * 10)
  if (top - bottom) * 1e3 gt unsettled_mv
    let unsettled_mv = (top - bottom) * 1e3
  end
end
echo "turnons_max = $&turnons_max"
echo "unsettled_mv = $&unsettled_mv"
.endc
.end
