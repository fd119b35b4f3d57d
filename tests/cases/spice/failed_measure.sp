* lean-trace test deck measure that never triggers
v1 a 0 dc 0
r1 a b 1k
r2 b 0 1k

* v(b) tops out at 0.9 V, so the 2 V crossing is never found
.dc v1 0 1.8 0.1
.measure dc vcross when v(b)=2
.end
