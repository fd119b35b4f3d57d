* lean-trace test deck include file that does not exist
.include /nonexistent/models.spice
v1 a 0 dc 1
r1 a 0 1k

.control
op
print i(v1)
.endc
.end
