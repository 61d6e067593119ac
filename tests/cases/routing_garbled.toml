# routing file whose ny is text
[routing_ff]
g1p = 18.5
g1n = 24.8
ny = "33.5 fF"
nz = 42.6
nw = 39.7
gn = 46.3
gp = 48.0
kn = 70.1
kp = 60.6
dn = 21.8
dp = 29.2
