* lean-trace domino droop @gate @process @temp_label
* @provenance
@models

* supply, numeric so the header's own vdd parameter stays untouched
vpwr vpwr 0 dc @vdd

* input held the droop below the supply
vdroop vpwr in dc 0

* output inverter, unloaded
@inverter

.dc vdroop 0 @vdd @step
@measures
.end
