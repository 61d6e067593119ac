Loop gain of the column buffer by voltage injection in the wire from OUT to INN
.param vdd=1.5 cload=100p

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vssb vssb 0 0
Vin inp 0 0.75
Vprobe inn out dc 0 ac 1
xdut vdd 0 vddb vssb inp inn out column_buffer
Cload out 0 {cload}

* Loop gain T = -v(out)/v(inn) with INP held at AC ground, read at 0.2 V, 0.75 V and 1.3 V so that
* both input regions (one pair or both pairs on) are covered.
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
  let gain_db = gain_lf
  let pm_deg = 180 + phase_u
  let ugbw_khz = ugbw / 1e3
  write loop_{$level}.raw frequency loop_db loop_ph
  echo "gain_db = $&gain_db"
  echo "pm_deg = $&pm_deg"
  echo "ugbw_khz = $&ugbw_khz"
end
.endc
.end
