* lean-trace driver node capacitances @cell @process @temp_label @vdd_label
* @provenance
@models

* cell with its internal nodes as ports
@cells

* supplies, numeric so the header's own vdd parameter stays untouched
vpwr vpwr 0 dc @vdd
vpb vpb 0 dc @vdd
vgnd vgnd 0 dc 0
vnb vnb 0 dc 0

* one copy a held input level and forced node
@fixtures

.tran @step @stop 0 @step
@measures
.end
