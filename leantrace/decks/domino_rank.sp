* lean-trace domino keeper rank @process @temp_label
* @provenance
@models

* supply, numeric so the header's own vdd parameter stays untouched
vpwr vpwr 0 dc @vdd

* noise on every pulldown gate
vnoise noise 0 dc @noise

* one pulldown of each kind and the keeper, each drain held at VDIN
@devices

.control
op
@measures
.endc
.end
