* lean-trace test deck table with an infinite entry
v1 a 0 dc 0
r1 a b 1k
r2 b 0 1k

* ln(0) at the first sweep point is written as -inf with no error in the log
.control
set wr_singlescale
set wr_vecnames
dc v1 0 1 0.25
let level = ln(v(b))
wrdata level.dat v(b) level
.endc
.end
