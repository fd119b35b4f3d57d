* lean-trace input pin capacitance @process @temp_label @vdd_label
* @provenance
@models

* cells
@cells

* supplies, numeric so the header's own vdd parameter stays untouched
vpwr vpwr 0 dc @vdd
vpb vpb 0 dc @vdd
vgnd vgnd 0 dc 0
vnb vnb 0 dc 0

* one input source a cell, output unloaded
@fixtures

.tran @step @stop 0 @step
@measures
.end
