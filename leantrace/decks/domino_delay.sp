* lean-trace domino delay @gate @process @temp_label
* @provenance
@models

* gate
@subcircuit

* supply, numeric so the header's own vdd parameter stays untouched
vpwr vpwr 0 dc @vdd

* clock, the switching input and the held inputs
@sources

xgate @ports @name

.tran @step @stop 0 @step
@measures
.end
