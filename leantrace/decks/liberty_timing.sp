* lean-trace liberty timing @cell @corner
* @provenance
@models

* the kit's cell netlist
@subcircuit

* one circuit a grid point: its own supply, input ramp and load
@circuits

.tran @step @stop 0 @max_step
@save
@measures
.end
