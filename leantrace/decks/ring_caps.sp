* lean-trace stage capacitances @process @temp_label
* @provenance
@models

* cells
@cells

* supplies, numeric so the header's own vdd parameter stays untouched
vpwr vpwr 0 dc @vdd0
vgnd vgnd 0 dc 0

@fixtures

.control
set wr_vecnames
option numdgt=10
@runs
.endc
.end
