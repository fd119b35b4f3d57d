* lean-trace test deck resistor divider
v1 a 0 dc 0
r1 a b 1k
r2 b 0 3k

.control
set wr_singlescale
set wr_vecnames
dc v1 0 1.8 1e-4
wrdata divider.dat v(b) i(v1)
.endc
.end
