* lean-trace test deck model library that does not exist
.lib /nonexistent/sky130A/libs.tech/combined/sky130.lib.spice tt
v1 a 0 dc 1
r1 a 0 1k

.control
op
print i(v1)
.endc
.end
