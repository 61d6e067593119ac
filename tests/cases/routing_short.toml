# routing file that leaves out nz and nw
[routing_ff]
g1p = 18.5
g1n = 24.8
ny = 33.5
