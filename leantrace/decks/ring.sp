* lean-trace ring @process @vdd_label @temp_label
* @provenance
@models

* supplies and enable
vpwr vpwr 0 dc @vdd
vpb vpb 0 dc @vdd
vgnd vgnd 0 dc 0
vnb vnb 0 dc 0
ven en 0 dc 0

@cells
* enable stage, then the inverter chain
@stages

* loads, three a node
@loads

* one edge in the ring at the start
@initial

.save v(@node)
* KLU solves the ring's matrix about a tenth faster than the default solver, with the same periods
.option klu
.tran @step @stop 0 @max_step
@measures
.end
