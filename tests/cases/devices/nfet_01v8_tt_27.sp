* lean-trace device sweep sky130_fd_pr__nfet_01v8 tt 27C
* provenance masked; written by tests/cases/devices/golden.py
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option gmin=1e-18 abstol=1e-20

* bias sources, one a terminal
vd d 0 dc 0
vg g 0 dc 0
vb b 0 dc 0

* one instance a width, each read at its own source terminal
vs1 s1 0 dc 0
x1 d g s1 b sky130_fd_pr__nfet_01v8 w=1 l=0.15
vs2 s2 0 dc 0
x2 d g s2 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vs3 s3 0 dc 0
x3 d g s3 b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
alter vb dc=0
alter vd dc=0.05
dc vg 0 1.95 0.01
wrdata idvg_d0.05.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vd dc=0.1
dc vg 0 1.95 0.01
wrdata idvg_d0.1.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vd dc=0.2
dc vg 0 1.95 0.01
wrdata idvg_d0.2.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vd dc=0.4
dc vg 0 1.95 0.01
wrdata idvg_d0.4.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vd dc=0.9
dc vg 0 1.95 0.01
wrdata idvg_d0.9.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vd dc=1.8
dc vg 0 1.95 0.01
wrdata idvg_d1.8.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vd dc=1.95
dc vg 0 1.95 0.01
wrdata idvg_d1.95.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vg dc=0.45
dc vd 0 1.95 0.025
wrdata idvd_g0.45.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vg dc=0.6
dc vd 0 1.95 0.025
wrdata idvd_g0.6.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vg dc=0.75
dc vd 0 1.95 0.025
wrdata idvd_g0.75.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vg dc=0.9
dc vd 0 1.95 0.025
wrdata idvd_g0.9.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vg dc=1.05
dc vd 0 1.95 0.025
wrdata idvd_g1.05.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vg dc=1.2
dc vd 0 1.95 0.025
wrdata idvd_g1.2.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vg dc=1.35
dc vd 0 1.95 0.025
wrdata idvd_g1.35.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vg dc=1.5
dc vd 0 1.95 0.025
wrdata idvd_g1.5.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vg dc=1.65
dc vd 0 1.95 0.025
wrdata idvd_g1.65.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vg dc=1.8
dc vd 0 1.95 0.025
wrdata idvd_g1.8.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vg dc=1.95
dc vd 0 1.95 0.025
wrdata idvd_g1.95.dat i(vs1) i(vs2) i(vs3)
alter vb dc=-0.3
alter vd dc=0.05
dc vg 0 1.95 0.01
wrdata idvg_b0.3_d0.05.dat i(vs1) i(vs2) i(vs3)
alter vb dc=-0.3
alter vd dc=0.2
dc vg 0 1.95 0.01
wrdata idvg_b0.3_d0.2.dat i(vs1) i(vs2) i(vs3)
alter vb dc=-0.3
alter vd dc=0.9
dc vg 0 1.95 0.01
wrdata idvg_b0.3_d0.9.dat i(vs1) i(vs2) i(vs3)
alter vb dc=-0.3
alter vd dc=1.8
dc vg 0 1.95 0.01
wrdata idvg_b0.3_d1.8.dat i(vs1) i(vs2) i(vs3)
alter vb dc=-0.6
alter vd dc=0.05
dc vg 0 1.95 0.01
wrdata idvg_b0.6_d0.05.dat i(vs1) i(vs2) i(vs3)
alter vb dc=-0.6
alter vd dc=0.2
dc vg 0 1.95 0.01
wrdata idvg_b0.6_d0.2.dat i(vs1) i(vs2) i(vs3)
alter vb dc=-0.6
alter vd dc=0.9
dc vg 0 1.95 0.01
wrdata idvg_b0.6_d0.9.dat i(vs1) i(vs2) i(vs3)
alter vb dc=-0.6
alter vd dc=1.8
dc vg 0 1.95 0.01
wrdata idvg_b0.6_d1.8.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vd dc=0.15
dc vg 0 1.95 0.01
wrdata curve_idvg_d0.15.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vd dc=0.3
dc vg 0 1.95 0.01
wrdata curve_idvg_d0.3.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vd dc=0.65
dc vg 0 1.95 0.01
wrdata curve_idvg_d0.65.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vd dc=1.35
dc vg 0 1.95 0.01
wrdata curve_idvg_d1.35.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vg dc=0.525
dc vd 0 1.95 0.025
wrdata curve_idvd_g0.525.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vg dc=0.675
dc vd 0 1.95 0.025
wrdata curve_idvd_g0.675.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vg dc=0.825
dc vd 0 1.95 0.025
wrdata curve_idvd_g0.825.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vg dc=0.975
dc vd 0 1.95 0.025
wrdata curve_idvd_g0.975.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vg dc=1.125
dc vd 0 1.95 0.025
wrdata curve_idvd_g1.125.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vg dc=1.275
dc vd 0 1.95 0.025
wrdata curve_idvd_g1.275.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vg dc=1.425
dc vd 0 1.95 0.025
wrdata curve_idvd_g1.425.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vg dc=1.575
dc vd 0 1.95 0.025
wrdata curve_idvd_g1.575.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vg dc=1.725
dc vd 0 1.95 0.025
wrdata curve_idvd_g1.725.dat i(vs1) i(vs2) i(vs3)
alter vb dc=0
alter vg dc=1.875
dc vd 0 1.95 0.025
wrdata curve_idvd_g1.875.dat i(vs1) i(vs2) i(vs3)
alter vb dc=-0.15
alter vd dc=0.65
dc vg 0 1.95 0.01
wrdata curve_idvg_b0.15_d0.65.dat i(vs1) i(vs2) i(vs3)
alter vb dc=-0.45
alter vd dc=0.3
dc vg 0 1.95 0.01
wrdata curve_idvg_b0.45_d0.3.dat i(vs1) i(vs2) i(vs3)
alter vb dc=-0.45
alter vd dc=0.65
dc vg 0 1.95 0.01
wrdata curve_idvg_b0.45_d0.65.dat i(vs1) i(vs2) i(vs3)
.endc
.end
