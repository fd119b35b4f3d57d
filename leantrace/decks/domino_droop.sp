* lean-trace domino droop @gate @process @temp_label
* @provenance
@models

* supply, numeric so the header's own vdd parameter stays untouched
vpwr vpwr 0 dc @vdd

* input held the droop below the supply
vdroop vpwr in dc 0

* output inverter, unloaded
@inverter

* feedback inverter on the same input, for the keeper's gate
@feedback

.dc vdroop 0 @vdd @step
@measures

* the whole transfer curve, for the keeper's VDIN at any output noise
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata @table v(in) v(out) v(fb)
.endc
.end
