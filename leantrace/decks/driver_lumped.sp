* lean-trace driver into lumped loads @driver @process @temp_label @vdd_label
* @provenance
@models

* cells
@cells

* supplies, numeric so the header's own vdd parameter stays untouched
vpwr vpwr 0 dc @vdd
vpb vpb 0 dc @vdd
vgnd vgnd 0 dc 0
vnb vnb 0 dc 0

@circuits

.tran @step @stop 0 @max_step
@measures
.end
