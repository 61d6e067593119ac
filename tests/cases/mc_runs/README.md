What `kelsize mc --runs 3 --seed 7 --temps 27` left in build/mc/column_buffer/runs on the
extracted v2 block: the text that signoff sim printed for each bench (with its run folders made
relative), the spec/values.csv that it wrote and each run's run.log, for the three samples and
the runs without mismatch. The tests read it with `kelsize mc --reuse` and spoil copies of it.
