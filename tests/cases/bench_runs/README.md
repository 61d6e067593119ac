What `kelsize bench build/column_buffer --corners tt,ss --temps 27 --vdd 1.35,1.5 --benches supply`
left in build/bench/column_buffer/runs on the extracted v2 block: the text that signoff sim
printed (runs/supply.log, with its run folder made relative), the spec/values.csv that it wrote
and each run's run.log. The tests read it with `kelsize bench --reuse` and spoil copies of it.
