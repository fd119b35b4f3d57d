* lean-trace domino unity-gain noise @process @temp_label
* @provenance
@models

* gates
@subcircuits

* supply, numeric so the header's own vdd parameter stays untouched
vpwr vpwr 0 dc @vdd

* clock high, every gate in evaluation
vclk clk 0 dc @vdd

* every input of every gate on one noise source, ramped slowly enough to stand for a DC sweep
vnoise noise 0 pwl(0 0 @ramp @top)

* one circuit a gate
@circuits

* start precharged, since the gate with its keeper is a latch
@nodesets

.tran @step @ramp 0 @step
@measures
.end
