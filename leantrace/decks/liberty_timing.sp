* lean-trace liberty timing @cell @corner, input transitions @slews ps
* @provenance
@models

* the kit's cell netlist
@subcircuit

* one circuit a grid point: its own supply, input ramp and load
@circuits

* gear integration with a tight truncation bound sets the step; KLU solves the large sparse matrix
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
.tran @step @stop 0 @max_step
@save
@measures
.end
