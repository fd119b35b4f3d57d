* lean-trace device sweep @device @process @temp_label
* @provenance
@models
.option gmin=@gmin abstol=1e-20

* bias sources, one a terminal
vd d 0 dc 0
vg g 0 dc 0
vb b 0 dc 0

* one instance a width, each read at its own source terminal
@instances

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
@sweeps
.endc
.end
