* lean-trace liberty leakage @cell @corner
* @provenance
@models
.option gmin=@gmin

* the kit's cell netlist
@subcircuit

* one circuit an input state, each with its own supply
@circuits

.control
op
@measures
.endc
.end
