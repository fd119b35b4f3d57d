* lean-trace domino keeper width @search @process @temp_label
* @provenance
@models

* gates, each keeper's W a parameter
@subcircuits

* supply, numeric so the header's own vdd parameter stays untouched
vpwr vpwr 0 dc @vdd

* clock high, every gate in evaluation
vclk clk 0 dc @vdd

* a unit ramp that each circuit scales to its own noise, slowly enough to stand for a DC sweep
vunit unit 0 pwl(0 0 @ramp 1)

* one circuit a gate and noise, its keeper W a parameter of the deck
@parameters
@circuits

* start precharged, since the gate with its keeper is a latch
@nodesets

.control
@control
.endc
.end
