# lean-trace

lean-trace characterises sky130 devices at temperature from its own ngspice runs. It sweeps
each device of the sky130_fd_pr kit in ngspice 45, fits a card to the sweeps, and writes the
device table in the form of the worst-case table (Table 3.3) of the low-energy deep-submicron
CMOS thesis, with VTH0, alpha, ID0, lambda and IOFF in the meaning of its model (Section 3.6,
equations (3.1) to (3.6)). Every number it reports comes from a deck that it generated and ran.
No table is copied from a shipped library, and a run that fails is never replaced by a default.

The device table holds sky130_fd_pr__nfet_01v8, __nfet_01v8_lvt, __pfet_01v8,
__pfet_01v8_lvt (at L = 0.35 um, the shortest length the kit bins for it) and
__pfet_01v8_hvt, at the tt, ss and ff corners and at -40, 27, 110 and 150 C. Each card carries
its own temperature law, (4.6) and (4.7) of the same thesis, and is judged at 0, 85 and 125 C,
which no fit sees. From those cards lean-trace predicts the
period of the thesis's 123-stage process-identifier ring (Section 5.1), measures it in ngspice
over supply and temperature, and finds the supply where its frequency is flattest. It reduces
RC trees written as SPEF to Elmore, D2M and pi-model delays, drives them with models of kit
cells built from the same cards (sky130_fd_sc_hd__inv_2, __clkbuf_4, __nand3_2, __a21oi_1 and
__mux2_1), and holds the sink delays against ngspice runs of the transistor driver and the full
ladder. It sizes the keepers of wide fan-in domino OR gates by the noise criterion of the same
thesis (Section 3.7.1) and holds the widths and the unity-gain noise against ngspice.

## Set-up and use

You need a Debian machine with ngspice 45, OpenSTA (`sta`), Yosys, the `signoff` command and
the sky130A kit in `$PDK_ROOT`, and Python 3.11 with access to PyPI. The kit is built on numpy,
scipy, pandas, matplotlib, numba and pytest. The statement of work also names lmfit, which the
device fit no longer uses: its bounded parameters pass through numpy's arcsin and its optimisers
through scipy's OpenBLAS solves, whose last bits follow the host, and the fit must give the same
card on every host (see [doc/device_model.md](doc/device_model.md)). Two commands do all the
set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make run` | creates `.venv`, installs the package, writes the full device table, runs the full ring grid, writes the wires, domino and keeper reports, writes the Liberty of every corner, and times the whole paths |
| `make test` | creates `.venv` if needed and runs the CI steps: pytest beside the device sample and the tt_150C_1v80 Liberty, the rest of the CLI on the CI sample, the consistency check, `signoff run signoff/lean-trace.toml` and `signoff run signoff/liberty.toml` |

`.ci/run` runs `make test` after installing any missing Debian packages, and prints the
pending list and its own duration. pytest runs on one core, so `make test` runs it beside the
device sample and the Liberty corner (`make -j2 unit-tests sample-devices sample-liberty`), and
all three must pass before the other steps start.

On a clean clone of commit e02ac45 (issue 41) with an empty HOME and an empty cache, held to
cores 2 and 3 of this machine with `taskset -c 2,3`, with nothing heavier than file edits and a
one-off count in OpenSTA logs beside it, `.ci/run` passed in 77 min 52 s on 2026-12-25, SIGNOFF
PASS for both configurations: pytest 1020 s (764 tests), the device sample 1265 s, the Liberty
corner 698 s, spec rows 1303 s, faults 779 s, and signoff's Liberty checks with the paths bench
391 s, logic 421 s, arcs 465 s and its fault 76 s. This is past CI's 60 minutes on this machine.
A clean clone of 97c6b2e (issue 37) passed in 56 min 34 s on the same cores earlier that day
(pytest 606 s, the device sample 1039 s, the Liberty corner 639 s, spec rows 817 s, faults
709 s, the paths bench 266 s, logic 296 s, arcs 333 s, fault 69 s), and CI's own host passed the
landing of that code in 1876 s. Issue 41 adds two designs to the paths bench (8 of its 90 paths
and edges a corner) and six tests; every step took 9 to 68% longer than in the run of 97c6b2e,
the steps it did not change among them, and the cause was not found.

On a clean clone of commit 850d715 (issue 28) with an empty HOME and an empty cache, held to
cores 2 and 3 of this machine with `taskset -c 2,3`, with nothing heavier than file edits and one
`duplicates` run on the other cores, `.ci/run` passed in 43 min 28 s on 2026-12-24, SIGNOFF PASS
for both configurations: pytest 640 s (749 tests), the device sample 811 s, the Liberty corner
384 s, the wires sample 85 s, spec rows 664 s, faults 512 s, and signoff's Liberty checks with the
paths bench 137 s, logic 157 s, arcs 191 s and its fault 49 s. Against c0cb25c below, the fit runs
the project's own solver and the driver models the project's TR-BDF2 (doc/device_model.md,
doc/wires.md), so that every figure reads the same on every host. Against c0cb25c the device
sample took 811 s against 1337 s and the Liberty corner 384 s against 909 s; what cut the Liberty
corner, whose decks this issue did not change, was not measured. This is within CI's 60 minutes and
the plan's 46. A clean clone of
7ddf7a6, the same code, took 53 min 12 s on the same two cores while `lean-trace liberty --jobs 6`
ran on the other six for its first 29 minutes (pytest 754 s, the device sample 1122 s and the
Liberty corner 692 s then).

On a clean clone of commit c0cb25c with an empty HOME and an empty cache, held to cores 2 and 3
of this machine with `taskset -c 2,3`, with nothing heavier than file edits and one `duplicates`
run on the other cores, `.ci/run` passed in 58 min 30 s
on 2026-12-24, SIGNOFF PASS for both configurations: pytest 699 s (684 tests), the device sample
1337 s, the Liberty corner 909 s, the wires sample 120 s, spec rows 884 s, faults 446 s, and
signoff's Liberty checks with the paths bench 229 s. Against 9b5cb43 below, the driver model's
node equations are compiled with numba (`leantrace/drivers/kernel.py`, the same waveforms to the
last bit) and the fit's forward differences evaluate their moved cards together (the same cards
in every digit). This is within CI's 60 minutes and still past the plan's 46.

On a clean clone of commit 9b5cb43 (Liberty and whole paths) with an empty HOME and an empty
cache, held to two cores of this machine with `taskset -c 2,3` (so `nproc` gives 2), `.ci/run`
passed in 73 min 56 s on 2026-12-24, ending in SIGNOFF PASS for both configurations. For its
first 22 minutes a clean clone of 8d9e909 (the same without the paths) ran its own `signoff` on
cores 0 and 1, so the first phase shared the machine's memory with it. The times were measured,
not estimated:

| Step | Time |
|---|---|
| install (`.venv` and the package) | 33 s |
| pytest (673 tests) beside `lean-trace devices --sample ci` (60 decks, 51 cards) and, once pytest ends, `lean-trace liberty --corner tt_150C_1v80` | 12 min 35 s, 26 min 24 s and 17 min 16 s, together 29 min 56 s |
| `lean-trace wires --sample ci`, `domino --sample ci`, `keeper --sample ci`, sta and the consistency check | about 4 min 30 s |
| `signoff run signoff/lean-trace.toml`, spec rows | 1218 s |
| `signoff run signoff/lean-trace.toml`, faults | 654 s |
| `signoff run signoff/liberty.toml` | 7 min 39 s: the paths bench at six corners 285 s beside logic (317 s) and arcs (372 s), then the swap fault |

This is past both the plan's 2-core budget of 46 minutes and CI's limit of 60 minutes. The
clone of 8d9e909 took 67 min 38 s, its first phase 27 min, and its `signoff` spec rows and faults
took 1321 s and 732 s with the other clone beside them for their last 27 minutes. The Liberty
corner adds about 12 core-minutes, the paths bench about 10 and signoff's Liberty checks about 5
to the 46 min 8 s that a clean clone of a76599e (keeper sizing) took. The largest
single cost is the device sample's card fits, about 25 core-minutes (30 to 46 s a card on two
cores), which the benches then read from the cache. Cheaper Liberty decks were measured and
not taken yet: an integrator for the supply charge in place of `integ` lets the largest step go
to 200 ps, which cut a mux2_1 deck by about a quarter. The Liberty files would then have to be
written again and judged again.

`signoff` runs two benches or two faults at a time. Every fault copy of the project reads the
reference decks from the copied cache wherever its patch leaves the deck text unchanged. Only
inv2-pmos-length, whose build damages the inv_2 netlist that the decks inline, simulates afresh:
the inv_2 reference deck at each of its 24 points, and the inv_2 node-charge deck at each of its
six corners and temperatures.

Commit 1e0e6fc, before the CI time was cut, took 43 min 1 s on a clean clone held to the same two cores,
while other work ran on cores 2 to 7: install 23 s, pytest 4 min 25 s, then the CLI sample
7 min 35 s, spec rows 958 s (devices 59 s, ring 938 s, wires 859 s) and faults 875 s
(lvt-for-hvt 56 s, ff-as-pf 7 min 24 s, inv2-pmos-length 8 min 13 s, nand3-rise-fall
7 min 3 s). The time was saved in the method: the driver models integrate on
plain floats through odeint and read the device splines as polynomials (the model side of a
wires point fell from about 13 s to 5 s), the coarse pass of each wire case leaves D2M out, and
the ring stops after 1.2 periods in place of 1.6. No row, corner, temperature, length, driver or
fault was dropped.

### Where the code lies

Each folder of `leantrace/` holds one job, and no folder imports one that imports it back:

| Folder | What it holds |
|---|---|
| `devices/` | the device sweeps, the card equations (`kernel.py`), the fit and its solver, the card cache and the device table |
| `ring/` | the ring decks, their measurement, the prediction from the cards and the ring report |
| `rc/` | RC trees (`trees.py`, the one builder of the study's shapes and the path nets), the metal technology, SPEF, the ngspice ladders and the moment reductions with their responses |
| `drivers/` | the driver models of kit cells: the cell netlists, node capacitances, input pins, the node equations (`kernel.py`) and the model that drives a load |
| `wires/` | the wire study: trees driven by the driver models, their ngspice references, OpenSTA's delay calculation beside them, the wires report |
| `sta/` | the OpenSTA runner and its output parser, the kit Liberty reader and the SPEF check, for the wires, Liberty and paths alike |
| `domino/` | domino gates, keeper sizing and their decks' measurements |
| `liberty/` | the Liberty decks, their measurement and the writer |
| `paths/` | whole paths: mapping, the nets' trees, OpenSTA timing and the ngspice paths |
| `decks/` | the SPICE deck templates |

### Sign-off

`signoff` is a tool this project needs. It is installed on the machine, and the project
configures it in `signoff/lean-trace.toml` and `signoff/liberty.toml`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list, which is not a sign-off.

## Device table

```
lean-trace devices [--device D ...] [--process P ...] [--temp T ...] [--jobs N] [--sample ci]
                   [--held-out-seed N] [--out DIR]
```

Each device, process corner and temperature is one deck. The deck loads the models once
from `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` and sweeps Id-Vgs, Id-Vds and
the body bias to 1.95 V, reading the current at the source terminal with gmin at 1e-18 S. Beside
the training curves it holds held-out curves at gate, drain and body biases between them, which
the fit never reads. The decks of nfet_01v8 and pfet_01v8_hvt also hold instances at the widths
the use-case cells contain (0.42 and 0.65 um nfet, 0.42 um pfet), and the pfet_01v8_hvt deck
instances at 0.55, 0.75, 2, 3 and 4 um for the domino keepers (every kit bin edge from 0.42 to
4 um, and a width inside each wide bin), which are fitted alike and
written apart from the table. The command prints a line a deck and a card on standard error as
it goes.

Each instance has one card, fitted at once to its sweeps at -40, 27, 110 and 150 C. Its
parameters are straight lines in temperature, so the card serves any temperature from -40 to
150 C. By default the command sweeps and judges the fit temperatures and 0, 85 and 125 C; with
`--temp` it judges the temperatures given, and always sweeps the fit temperatures that the cards
need.

| Output | Contents |
|---|---|
| `results/devices/DEVICE_PROCESS.csv` | one row a fit temperature at W = 1.0 um, for every part that meets both limits: the Table 3.3 parameters, the card and the figures |
| `results/devices/cells/DEVICE_cell_widths.csv` | the same at the cells' widths |
| `results/devices/DEVICE_error_histogram.png` | held-out current errors of the quarter and the curves over every corner and fit temperature |
| `reports/device_table.md` | the table in the form of Table 3.3, the cells' widths, the temperature law and its figures at 0, 85 and 125 C, with the run that made it |

With `--out DIR` the CSVs and histograms go to `DIR/devices/` and the report to
`DIR/device_table.md`. Decks are cached in `build/cache/` by the SHA-256 of the deck text, and
cards in `build/cards/` by the SHA-256 of the fit code, the seed and the sweep numbers, so a
second run reads what the first one simulated and fitted.

### Fit and figures

The card is a compact form of the BSIM4 equations the kit's models use, with one expression from
weak to strong inversion. VTH0 is extracted from the Id-Vgs curve at |VDS| = 0.05 V by linear
extrapolation at the maximum transconductance, less VDS/2. A quarter of the points of the
training curves, drawn with seed 1481, is held out together with the ID0 and IOFF points, and
the held-out curves are held out whole.

| Figure | Definition | Limit |
|---|---|---|
| current error | worst relative error over the held-out quarter and the held-out curves with \|VGS\| above VTH0 | 5% |
| IOFF error | \|log10(IOFF card / IOFF ngspice)\| at VGS = 0, \|VDS\| = 1.8 V, and at VGS = 0 on the held-out Id-Vg curves | 0.15 decade |

The same figures at 0, 85 and 125 C judge the temperature law (the locked rows
`device_law_current_error` and `device_law_ioff_error`). A part that misses either limit is left
out of its CSV and stands in `signoff/pending` as `left-out:devices/DEVICE/PROCESS/TEMP`, or as
`left-out:law/DEVICE/PROCESS/TEMP` for the law, with its measured error. The devices bench
leaves it out of the gated figure, and fails if a listed part meets both limits or if nothing is
left to judge.

The card's equations and the least-squares steps are compiled in fixed-order arithmetic, with
every exp and log from the C library, so the kernels that numpy and OpenBLAS pick on a host move
no digit of a card.

`--held-out-seed N` draws the quarter with another seed and fits the cards again for that
training set. Such a run names its seed in the report, writes to `results/seed-N/` unless
`--out` is given, and gates nothing.

The card's equations, the sweep values and the fit steps are in
[doc/device_model.md](doc/device_model.md), and the design review of the plan, with the test or
run that covers each finding, is in [doc/design_review.rst](doc/design_review.rst).

## Ring

```
lean-trace ring [--process P ...] [--vdd V ...] [--temp T ...] [--jobs N] [--out DIR]
```

The ring holds 122 sky130_fd_sc_hd__inv_1 stages and one sky130_fd_sc_hd__nor2_1 whose second
input is the enable, held low. Every stage drives the next one and three more inv_1 inputs, so
each is a fan-out of four, and every instance is written out in the deck. The deck starts the
ring with alternating `.ic` levels, which place one edge at the nor2_1 output (n0), and
measures the period between two rising VDD/2 crossings of stage 25's output after 0.05 of a
period. That node first rises about a tenth of a period in, so the stop time is 1.2 periods of
the prediction, rounded up to a 5% step so that a small change of the prediction keeps the cached
run. A failed measurement reruns with one more period, at most twice.

The earlier deck measured n0 after 0.3 of a period and stopped at 1.6 periods. At ss 1.2 V -40 C,
ff 1.95 V -40 C and tt 1.5 V 125 C the present deck's period agreed within 0.002% with that deck's
and with a run of 3.6 periods measured after 2.3 periods (probe runs on 2026-12-23 with a script
outside the project):

| Point | n0 after 0.3, 1.6 periods | n25 after 0.05, 1.2 periods | n0 after 2.3, 3.6 periods |
|---|---|---|---|
| ss 1.2 V -40 C | 184.363 ns | 184.363 ns | 184.364 ns |
| ff 1.95 V -40 C | 16.2575 ns | 16.2573 ns | 16.2576 ns |
| tt 1.5 V 125 C | 27.9632 ns | 27.9631 ns | 27.9635 ns |

The prediction integrates one loaded stage in time. Its transistors are the cards of
nfet_01v8 at 0.65 um and pfet_01v8_hvt at 1.0 um at the ring's temperature, its input and output capacitances are measured in ngspice on the kit's inv_1
and nor2_1 as charge per volt of swing, and the nor2_1's series pfets are solved for a common
current with the body term on the lower one. The two inverter waveforms are iterated until
they repeat, and the period is 122 times the sum of the rise and fall delays plus the two
nor2_1 delays. Nothing is calibrated on a ring run.

The default grid is 1.2 to 1.95 V in 0.05 V steps, -40, 0, 27, 70, 110, 125 and 150 C, at tt,
ss and ff (336 rings). The command writes `results/ring/ring.csv`, a plot of frequency against
supply per corner and `reports/ring.md`. It exits with an error if any point misses the 10%
limit, and a release needs a passing full-grid run.

## Wires

```
lean-trace wires [--tree T ...] [--length L ...] [--sample ci] [--jobs N] [--out DIR]
```

The study's RC trees are line20 (a uniform met1 line in 20 segments to one
sky130_fd_sc_hd__inv_1 A), branch3 (a trunk of 8 segments and branches of 4, 8 and 12 segments
to three inv_1 A pins) and line_buf8 (line20 ending at a sky130_fd_sc_hd__buf_8 A), each at 100,
300, 1000 and 2000 um. Every segment is a pi section, with met1's 0.893 ohm and 0.0848 fF a
micron read from the kit's nominal technology LEF. Each tree is written as SPEF and read back by
lean-trace's own SPEF reader, which refuses a missing unit line, an unknown node, a negative or
non-numeric value, a resistor loop and a net with no driver pin, with the file and line.

The reductions are the transfer moments m1 to m3 to every node, Elmore (m1), D2M
(ln 2 m1^2 / sqrt(m2)) and the pi-model of O'Brien and Savarino from the admittance moments y1
to y3. A pin waveform reaches each sink through a two-pole transfer matched to m1, m2 and m3
(one pole where the two are not both real and negative), or for D2M through the lognormal
impulse response whose median is D2M and whose mean is m1. Slew and delay thresholds come from
the header of the kit's sky130_fd_sc_hd__tt_025C_1v80 Liberty.

### Driver models

Each driver model is built from the kit netlist of its cell, with the side inputs tied as the
OpenSTA table has them (nand3_2 B = C = 1; a21oi_1 A2 = 1, B1 = 0; mux2_1 S = 0, A1 = 0). Every
node that moves when the driven input switches is a state of the model, the internal nodes of
series stacks too, and every device current comes from the device card at the device's own width
(nfet_01v8 at 0.42 and 0.65 um, pfet_01v8_hvt at 0.42 and 1.0 um), with the body term of a lifted
source. A width with no card is an error that names the width. The charge that each moving node
takes per volt is measured in ngspice on the kit netlist, in six parts of the swing, with the node
forced and every other node held as it is while that node moves during a rising or a falling input
edge. The model is integrated in time with scipy against the pi-model of the loaded tree, with a
bound on the number of evaluations. Nothing in a driver model is calibrated on a tree, so every
tree load is unseen. [doc/wires.md](doc/wires.md) gives the equations and how mux2_1's select
inverter and transmission paths are modelled.

The sink pins carry the charge per volt that the sink cell takes up to its input delay
threshold, measured in ngspice with the cell's output free under input ramps of 50 to 1000 ps,
and read at the ramp that reaches each sink.

### Reference decks and the wires bench

One ngspice deck a driver, corner, temperature and length holds 18 circuits: both input edges,
input ramps of 50, 150 and 400 ps Liberty slew, and the three trees, each with the driver's kit
netlist, the full ladder and the kit's sink cells. A deck ends once every measurement has its
crossing (`.option autostop`). The wires bench (`python -m leantrace.bench wires`) runs the
decks of every built driver at the corner, temperature and length that `signoff` sets, and
prints the worst ratio of each figure:

| Figure | Definition | Limit |
|---|---|---|
| `wires.pi_error_ratio` | abs(sink delay - ngspice) / max(5% of ngspice, 2 ps), driver model on the pi-model, pin waveform through the two-pole transfer | 1.0 |
| `wires.d2m_error_ratio` | the same, pin waveform convolved with the D2M lognormal | 1.0 |
| `wires.elmore_error_ratio` | the same, model pin delay plus m1 | reported |
| `wires.pin_error_ratio` | the same ratio on the driver-pin delay | reported |
| `wires.slew_error_ratio` | the same ratio on the 20-80% sink slew of the pi-model path | reported |

The rows hold at tt, ss and ff, at 1.8 V, at 27 and 150 C, and at 100, 300, 1000 and 2000 um. A driver,
tree or edge whose figure misses is left out and listed in `signoff/pending` as
`left-out:wires/DRIVER/CORNER/TEMP/LENGTH`, optionally followed by `/TREE` and `/EDGE`, with its
measured ratio. The bench fails if a listed case meets the limit, or if nothing is left to
judge. A driver whose device card is left out of the device table is still built and judged, and
the device's `left-out:` row must name it.

### Where a wires deck spends its time

The plan measured a 90-circuit deck of all five drivers at 96 s of one core, 74 s of it before the
transient. Decks written by `leantrace/wires/reference.py` at tt, 27 C and 1000 um were timed on
this machine with `/usr/bin/time` on 2026-12-23, one thread each (the probe scripts are not part
of the project):

| Deck | Transistors | Before the transient | Of that, loading the models | Transient, no autostop | Whole run with `.option autostop` |
|---|---|---|---|---|---|
| inv_2, 18 circuits | 252 | 3.7 to 4.5 s | 3.4 to 4.1 s | 7.3 to 8.4 s | 5.0 to 5.4 s |
| clkbuf_4, 18 circuits | 360 | 4.4 to 5.1 s | 3.8 to 4.5 s | 10.6 to 12.9 s | 4.9 to 6.0 s |
| all five drivers, 90 circuits | 1,692 | 8.6 to 10.0 s | 3.9 to 5.1 s | 105 to 125 s | 41 to 45 s |

With the project's start-up file the set-up is mostly the model library's load. Without its
`set ngbehavior=hsa` line the 90-circuit deck's set-up rose to 50 to 76 s, which matches the plan's
74 s. The number of `.measure` lines, the pwl sources, KLU and `ng_nomodcheck` made no measurable
difference. `.option autostop` ends each deck at the last crossing of its measurements, and gave
the same measurements to the last printed digit, so the decks use it.

### Report

The command writes `reports/wires.md` (or `DIR/wires.md`) and the netlists and SPEF files
under `results/wires/spef/`:

| Table | Contents |
|---|---|
| wire-only figure | each tree driven through 1.5 kohm by 50, 150 and 400 ps ramps and a step, the full ladder in ngspice against the pi-model path, D2M and Elmore, as the worst ratio per method, tree and length; it gates nothing |
| OpenSTA | OpenSTA 3.1.0 with the tt Liberty, the netlist and the SPEF, for each of the five drivers (inv_2, clkbuf_4, nand3_2, a21oi_1, mux2_1): the driver arc from report_dcalc and each sink's wire delay from report_checks |
| driver and wire delays | at tt and 25 C, for every built driver, tree, length, edge, slew and sink: the ngspice and model pin delays, the ngspice, pi-model, D2M and Elmore sink delays and both sink slews |
| worst ratios | the bench's five figures at each corner, 27 and 150 C, and length |
| driver-only figure | each driver model into lumped capacitors of 10, 30, 90 and 180 fF against ngspice, so that a miss splits into its driver and wire parts |

`python -m leantrace.sta check FILE.spef ...` reads SPEF files into OpenSTA and fails on
any warning or error; `make test` runs it on every SPEF of the CI sample. With `--sample ci` the
driver figures run at 300 um only, at tt and 25 C, at tt and 27 C, and the driver-only figure at
tt and 25 C.

## Domino

```
lean-trace domino [--fan-in N ...] [--pulldown D ...] [--sample ci] [--jobs N] [--out DIR]
```

The command recomputes the delay model of conventional wide fan-in domino OR gates of
Section 3.7.3 of the reference thesis on sky130, with 4, 8, 16 and 32 inputs and pulldowns of
nfet_01v8_lvt and of nfet_01v8. The keeper width comes from (3.9) and (3.10) at ff and 110 C and
at ff and 150 C, and the delay of (3.14), in the three stages of its Appendices A and B, is set
against ngspice of the same gate at ss and the same temperature. It writes `reports/domino.md`
(or `DIR/domino.md`) with the keeper width, the dynamic node capacitance and, for every gate, the
model's delay beside ngspice's time to the dynamic node at VDD/2 and to the output's 50%
crossing, with the error against each. The headline is the worst error against the dynamic node,
which is the delay (3.17) computes, beside the thesis's 6%. The same delays divided by each
set's own 4-input nfet_01v8 gate, as Figure 3.20 plots them, follow in a table of their own, and
a third table gives VDD - VDIN against the keeper's VDSAT at each keeper condition. Every figure
is reported, never a pass mark. The sizes and equations are in [doc/domino.md](doc/domino.md).
With `--sample ci` it runs the 4-input gates of both pulldowns at 110 C, so the sample's
normalised row has its reference gate.

## Keeper sizing

```
lean-trace keeper [--sample ci] [--jobs N] [--out DIR]
```

The command sizes the keeper of each domino OR gate of `lean-trace domino` by the noise criterion
of Section 3.7.1, at ff and 110 C and at ff and 150 C with 10% of VDD on every input, and builds
each gate at the larger of that width and 0.42 um. It sets the model's unity-gain DC noise (UGDN)
of every built gate against ngspice at tt, ss and ff and at -40, 110 and 150 C, and the model's
keeper width against an ngspice bisection at every input noise from 0.40 to 0.70 V at ff and 110
and 150 C. It ranks ff, sf and fs at 150 C by the keeper each needs. It writes
`reports/keeper.md` (or `DIR/keeper.md`) with every gate's (3.10) width and built width, both
UGDNs, the stress widths with the closed form (3.9) beside them, the ranking and the linear-keeper
flags, and prints a line a condition. With `--sample ci` it runs ff at 150 C, with the widths of
OR32 with nfet_01v8_lvt alone. The method and its ngspice decks are in
[doc/domino.md](doc/domino.md).

The keeper bench (`python -m leantrace.bench keeper`) gives `signoff` the two figures of
`signoff/keeper.limits.toml` at each corner and temperature it sets: `noise_error_pct`, the worst
UGDN error over the 16 gates (the eight gates sized at each keeper condition), and, only where
the width row is judged, `width_error_pct`, the worst width error over the gates and noises whose
bisected width lies between 0.42 and 4 um. A condition with no such case fails. The fault
keeper-leak-at-vdd takes the pulldown leakage with the drain at VDD in place of VDIN.

## Liberty

```
lean-trace liberty [--corner C ...] [--cell C ...] [--jobs N] [--out DIR] [--no-route]
signoff run signoff/liberty.toml
```

The command writes NLDM Liberty for sky130_fd_sc_hd__inv_1, __inv_2, __nor2_1, __clkbuf_4,
__nand3_2, __a21oi_1, __mux2_1 and __buf_8 at the twelve corners of
`signoff/liberty.limits.toml`, one file a corner under `lib/CORNER/` (or `DIR/CORNER/`), from
ngspice runs of the kit's cell netlists, and writes `reports/liberty.md`. Each file names the
command and commit that made it in its first lines. `signoff run signoff/liberty.toml` judges the
files as kind `models`, and the report gives its items from `build/signoff/liberty/report.json`
when that exists, so run the command again (its decks are cached) after `signoff` to fill them
in. The method is in [doc/liberty.md](doc/liberty.md).

The twelve corners are committed under `lib/`, written by `lean-trace liberty` at commit
142b2fd on 2026-12-25, and `signoff run signoff/liberty.toml` on them ends in SIGNOFF PASS
(2128 of 2128 arcs items; kit medians from 11.2% at ff_100C_1v95 to 21.4% at ss_100C_1v60,
against 25%). No cell or corner is left out. `make test` rebuilds tt_150C_1v80 into build/ci/lib
and runs `signoff run signoff/liberty.toml` after the first configuration. doc/liberty.md gives
the method and the figures.

## Whole paths

```
lean-trace paths [--corner C ...] [--jobs N] [--out DIR] [--lib DIR]
python -m leantrace.bench paths
```

Five designs in tests/cases/paths/ (adder4, a 4-bit ripple-carry adder, mux4, a 4-to-1
multiplexer tree, fanout12, whose output net feeds twelve inv_1 inputs through 1 um of wire
each, and chain8_fanout4 and chain4_fanout12, chains of inv_1 with four and twelve inv_1 inputs
on each net) are mapped by Yosys with `abc -liberty` onto the written library of each corner,
every net is given a met1 tree whose trunk and branch lengths are drawn from 50 to 500 um with a
fixed seed (1 to 2 um for the chains, written by hand for fanout12) and written in the case, and
OpenSTA times the worst paths with the Liberty and the SPEF for both edges of the launching input
(100 ps input transition, 10 fF on every output of adder4 and mux4).
ngspice runs each path and edge on the kit's transistor netlists and the full RC ladders. The
paths bench prints `delay_error_pct`, the worst abs(OpenSTA - ngspice) / ngspice, which the row
path_delay_error of signoff/paths.limits.toml holds within 10% at the six hot corners through
`signoff run signoff/liberty.toml`. `lean-trace paths` writes reports/paths.md, with OpenSTA's
delay through the kit's own Liberty beside the project's at the kit corners. The method is in
[doc/paths.md](doc/paths.md).

## Results

The committed `reports/device_table.md` was made by `lean-trace devices --jobs 5` on
2026-12-24 on this project's 8-core machine, in 185 s with every deck simulated and every card
fitted afresh by the fit of issue 28. Every part meets both limits on the held-out quarter and on
the held-out curves, at the fit temperatures and at 0, 85 and 125 C, and `signoff/pending` leaves
no device out. Against the table of the earlier fit, every card column of the 60 rows at 1.0 um
agrees to its printed digits, and their worst-point errors moved by at most 0.84 points. At the
cells' widths, whose card columns the report does not print, the largest move is pfet_01v8_hvt at
3.5 um, ff, -40 C, from 1.92% to 3.54% (limit 5%).

| Device | W (um) | Worst current error, fit temperatures | Worst current error, 0, 85 and 125 C | Worst IOFF error |
|---|---|---|---|---|
| nfet_01v8 | 1.0 | 1.92% (ff, -40 C) | 1.91% (tt, 125 C) | 0.001 decade |
| nfet_01v8 | 0.42 | 2.31% (ff, -40 C) | 2.10% (ff, 0 C) | 0.001 decade |
| nfet_01v8 | 0.65 | 2.08% (ff, -40 C) | 2.26% (ss, 0 C) | 0.005 decade |
| nfet_01v8_lvt | 1.0 | 2.80% (ss, 150 C) | 2.82% (ss, 85 C) | 0.006 decade |
| pfet_01v8 | 1.0 | 1.46% (ff, -40 C) | 1.46% (ff, 85 C) | 0.001 decade |
| pfet_01v8_hvt | 1.0 | 1.67% (ff, 27 C) | 1.76% (ff, 0 C) | 0.001 decade |
| pfet_01v8_hvt | 0.42 | 1.23% (ss, 150 C) | 1.54% (ss, 0 C) | 0.001 decade |
| pfet_01v8_lvt | 1.0 | 1.99% (ff, -40 C) | 1.62% (ff, 0 C) | 0.020 decade |

The same command with `--held-out-seed 7` and with `--held-out-seed 20261222` was run with the
earlier fit (lmfit, before issue 28) and left no part past a limit, the worst current error 2.50%
and 2.96% and the worst IOFF error 0.004 and 0.008 decade. Those seeds were not run again with
this fit.

The alpha-power form (3.1) with the table's five parameters alone misses the same held-out
points by 130 to 690% near threshold and by 24 to 49% above 1.5 VTH0 (ss, 110 C); the report
gives it for every row.

The committed `reports/ring.md` was written by `lean-trace ring --jobs 6` on 2026-12-24 from the
ngspice decks that `lean-trace ring --jobs 5` had run the same day (336 rings of the full grid with
the deck that stops after 1.2 periods, 2165 s on five workers, no point rerun), with the cards of
issue 28's fit. Every point meets the 10% limit. The worst period error is 3.39% (ff, 1.95 V,
-40 C), and the prediction lies below ngspice at every point, by at most 3.4%. Against the grid of
the earlier fit the ss prediction's flattest supply moved from 1.850 to 1.847 V and its spread from
0.56 to 0.85%, the tt spread from 0.90 to 0.96%, and the worst period error of each process and
temperature by up to 0.41 points (ss at 0 C, 1.63 to 2.04%). The ring deck has since gained `.option klu`. Run both ways, three
decks of the grid (ff at 1.2 V and 150 C, ff at 1.95 V and -40 C, tt at 1.2 V and -40 C) printed
the same periods to six digits in 8 to 18% less time; the grid of 2026-12-24 ran with it.

| Process | Flattest supply, ngspice | Flattest supply, prediction |
|---|---|---|
| tt | 1.847 V (spread 0.96%) | 1.850 V (spread 0.96%) |
| ss | 1.831 V (spread 0.61%) | 1.847 V (spread 0.85%) |
| ff | 1.598 V (spread 3.34%) | 1.603 V (spread 3.38%) |

The closed forms (4.9) to (4.12) of Section 4.5.2, evaluated with the Table 3.3 parameters
extracted from the cards' own curves, miss the ring's mean stage delay by 50% at the median,
against the thesis's 4 to 5%, and (4.9) is at or past its pole at 17 of the 336 points. That
comparison gates nothing.

The committed `reports/wires.md` was made by `lean-trace wires --jobs 5` on 2026-12-24 in
372 s, with the cards of issue 28's fit and the driver model integrated by the project's TR-BDF2.
On the wire-only figure the pi-model path stays within
0.07 of the limit and D2M within 0.38 on every tree and length; Elmore passes 1.0 only at
2000 um (1.86 on line20 and 1.93 on line_buf8, both on the step), which is reported and not
gated.

With the five driver models driving the trees, the worst ratio over the 24 corners,
temperatures and lengths of the wires bench is 0.71 for the pi-model, for D2M and for Elmore and
0.70 for the pin delay (mux2_1, falling input of 50 ps, line20 at 100 um, ff, 150 C); the earlier
fit and LSODA gave 0.70 and 0.69. The same case into a lumped 10 fF gives 0.70, so that miss lies
in the driver model. The pi-model sink slew passes 1.0
at light loads, up to 2.34 (ss, 150 C, 100 um), and is reported only. Into lumped capacitors the
driver models stay within 0.70 at every corner and temperature. At tt and 27 C the nand3_2
pull-down stack draws 224.4 uA with every gate at 1.8 V and the output at 0.9 V, against 225.3 uA
in ngspice (`tests/test_stacks.py`, run on 2026-12-24).

The committed `reports/domino.md` was made by `lean-trace domino --jobs 5` on 2026-12-24, with
the cards of issue 28's fit; against the earlier fit seven printed figures moved in their last
digit and none further. (3.10)
sizes every keeper well below the kit's 0.42 um (0.0001 to
0.011 um), so every gate is built with a 0.42 um keeper. Section 3.7.3 defines the delay both to
the output's 50% crossing and, for (3.17), to the dynamic node at VDD/2. Set against ngspice's
time to the dynamic node, which is what (3.17) computes, the model's worst error is 8.9%, beside
the thesis's 6%. Against ngspice's output it misses by 51 to 63%, most of it the output
inverter's delay, which (3.17) leaves out. Divided by each set's own OR4 nfet_01v8 gate, as
Figure 3.20 plots them, the worst errors are 3.3% against the dynamic node and 17.1% against the
output. At both keeper conditions VDD - VDIN lies above the 1.0 um keeper card's VDSAT, so (3.9)
is used outside the linear-keeper assumption of Section 3.7.1 (doc/domino.md). The dynamic node
capacitance of (3.13) is within 2% of the whole node measured at once.

The committed `reports/keeper.md` was made by `lean-trace keeper --jobs 5` on 2026-12-24, with the
cards of issue 28's fit. (3.10) again puts every keeper far below 0.42 um at 10% of VDD, so every
gate is built at 0.42 um. The model's UGDN of the built gates is within 0.26% of ngspice at every
corner and temperature (limit 5%). At the stress noises, 34 of the 112 cases of the two ff
conditions have a bisected width between 0.42 and 4 um, and the model's width is within 1.92% of
ngspice's (limit 5%). With the keeper's gate taken at 0, as Section 3.7.1 does, the worst width
error would be 5.96% (4.92% with the earlier fit's cards: OR8 with nfet_01v8_lvt at 0.7 V, ff,
150 C, where the gate-at-0 width of 3.38 um reads the keeper cards at 3 and 3.5 um, whose fits
moved most), and with the linear closed form (3.9) 33.9%, because keepers of 0.75 um and
wider run past their VDSAT at the stress noises. At 150 C the sf corner needs the widest keeper,
13% wider than ff for OR32 with nfet_01v8_lvt pulldowns.


The committed Liberty under `lib/` was written on 2026-12-25 at commit 142b2fd from cached decks
(every deck run afresh by `lean-trace liberty --jobs 6` at 8e720ef, and the decks that hold the
capacitance points again by `lean-trace liberty --jobs 5` with this code, 480 s on this machine's
8 cores). Each pin capacitance is the charge from the start of an input edge until the cell's
output crosses 50%, over the input's swing by then. Against the files of 6528c79 the pin
capacitances, the header lines and, in the decks that hold the capacitance points, the last
digits of the tables changed (by a one-off comparison, at most 0.25 ps in any delay or slew of
the twelve corners, and at most 0.5% of any value above 1 ps): inv_1 A at ss_125C_1v60, for example, went from 1.898 to 2.062 fF rising and from 1.630
to 1.836 fF falling. `signoff run signoff/liberty.toml` on these files ended in SIGNOFF PASS, and
`reports/liberty.md` was written afterwards by `lean-trace liberty --jobs 4` from the cached
decks. Every
one of the 2128 arcs items is within 5% or 2 ps of signoff's ngspice, on and between grid points,
and pin capacitance (signoff's charge over the swing), leakage and energy are within its factor
of 1.35. Against the kit's own
tables the median error is 11.9% at tt_025C_1v80, 12.2% at tt_100C_1v80, 17.7% at ss_n40C_1v60,
21.4% at ss_100C_1v60, 11.6% at ff_n40C_1v95 and 11.2% at ff_100C_1v95 (limit 25%). The wire
study's driver models land within 12.4% of the written tables at the driver-only loads (mux2_1,
ss_n40C_1v60, falling input of 50 ps into 10 fF), which is reported only.

The committed `reports/paths.md` was made by `lean-trace paths --jobs 3` on 2026-12-25 on the
committed Liberty. Over 90 paths and edges a corner, the worst error is 6.94% at tt_125C_1v80,
6.59% at tt_150C_1v80, 6.17% at ff_125C_1v95 and 5.90% at ff_150C_1v95, on fanout12's falling
path from a to y, which OpenSTA times late, and 7.35% at ss_125C_1v60 and 7.58% at ss_150C_1v60,
on chain4_fanout12's rising path from a to y, which OpenSTA times early (limit 10%). `signoff run
signoff/liberty.toml` judged the same 7.58% at ss_150C_1v60. OpenSTA is faster than ngspice on 663 of the 1080 paths
and edges of the twelve corners. At the kit corners, which are reported only, the worst is 7.94%
(fanout12's falling path to y at ff_n40C_1v95; doc/paths.md).
