* lean-trace path delay @design @corner, @count circuits
* @provenance
@models

* the kit's cell netlists
@subcircuits

* one circuit a path and launching edge: its cells, the full ladder of every net, side ties and loads
vdd vdd 0 dc @vdd
@circuits

* gear integration with a tight truncation bound sets the step; KLU solves the sparse matrix
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
.tran @step @stop 0 @max_step
@save
@measures
.end
