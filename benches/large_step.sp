Large-signal steps of the column buffer to 0.2 V, 0.75 V and 1.3 V into {cload}, counting class-B turn-ons
.param vdd=1.5 cload=50p

Vdd vdd 0 {vdd}
Vddb vddb_src 0 {vdd}
Vmeasp vddb_src vddb 0
Vsssb vssb 0 0
Vin inp 0 pwl(0 0.75 2u 0.75 2.001u 0.2 12u 0.2 12.001u 0.75 22u 0.75 22.001u 1.3 32u 1.3 32.001u 0.75 42u 0.75)
xdut vdd 0 vddb vssb inp out out column_buffer
Cload out 0 {cload}

* A turn-on is the gate drive of either class-B device crossing half the supply (dn rising,
* dp falling). The supply current is not used, because it rings numerically when a gate snaps. Each edge should need at most one turn-on, of the
* device that moves OUT towards the target. unsettled_mv is the largest swing of OUT over
* the last 2 us before the next edge, which shows ringing that never dies out.
.control
tran 2n 42u 0 5n
let points = length(time)
let half = vecmax(v(vdd)) / 2
let on = (v(xdut.dn) gt half) + (v(xdut.dp) lt half)
let next = on[1,points-1]
let last = on[0,points-2]
let rising = next gt last
let stamp = time[1,points-1]
let turnons_max = 0
let unsettled_mv = 0
foreach edge 2u 12u 22u 32u
  let begin = $edge
  let finish = begin + 10u
  let inside = (stamp gt begin) * (stamp lt finish)
  let count = mean(rising * inside) * (points - 1)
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
