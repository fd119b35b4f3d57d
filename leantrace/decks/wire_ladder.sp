* lean-trace wire ladder @tree @length_label
* @provenance
* Rising input only: the ladder is linear, so a falling input gives the same delays and slews.

@copies

.tran @step @stop 0 @max_step
@measures
.end
