* lean-trace domino charges @gate @process @temp_label
* @provenance
@models

* gate with its dynamic node as a port
@subcircuit

* supply, numeric so the header's own vdd parameter stays untouched
vpwr vpwr 0 dc @vdd

* one fixture a part, each forcing its own node up and down
@fixtures

@save
.tran @step @stop 0 @step
@measures
.end
