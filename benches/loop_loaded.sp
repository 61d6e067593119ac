Loop gain of the column buffer with the class-AB pair carrying a DC load current
.param vdd=1.5 cload=50p iout=2u

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vssb vssb 0 0
Vin inp 0 0.75
Vprobe inn out dc 0 ac 1
xdut vdd 0 vddb vssb inp inn out column_buffer
Cload out 0 {cload}
* a positive iout is sourced by the buffer (MP1), a negative one sunk (MN2)
Iload out 0 {iout}

* Loop gain T = -v(out)/v(inn) with INP held at AC ground, as in the loop bench, at the three
* input levels. Below the class-B thresholds the load is carried by the class-AB pair alone,
* whose gm then rises with the current while node 1 stays where it was.
.control
foreach level 0.75 0.2 1.3
  alter Vin dc = $level
  ac dec 10 1m 100meg
  let loop = -v(out)/v(inn)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac gain_lf find loop_db at=1m
  meas ac ugbw when loop_db=0 fall=1
  meas ac phase_u find loop_ph at=ugbw
  let pm_loaded_deg = 180 + phase_u
  let ugbw_loaded_khz = ugbw / 1e3
  echo "pm_loaded_deg = $&pm_loaded_deg"
  echo "ugbw_loaded_khz = $&ugbw_loaded_khz"
end
.endc
.end
