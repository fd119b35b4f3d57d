* lean-trace period check @period_label
* @provenance

* sine of known period, rising through mid-supply at a tenth of a period, as the ring's node does
vsine @node 0 sin(@half @half @frequency 0 0 324)
rload @node 0 1meg

.save v(@node)
.tran @step @stop 0 @step
@measures
.end
