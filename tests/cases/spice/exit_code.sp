* lean-trace test deck non-zero exit
v1 a 0 dc 1
r1 a 0 1k

.control
op
quit 3
.endc
.end
