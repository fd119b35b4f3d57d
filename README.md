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
over supply and temperature, and finds the supply where its frequency is flattest. The wire
models are not built yet and stand as a `not-built:` row in `signoff/pending`.

## Set-up and use

You need a Debian machine with ngspice 45, OpenSTA (`sta`), Yosys, the `signoff` command and
the sky130A kit in `$PDK_ROOT`, and Python 3.11 with access to PyPI. Two commands do all the
set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make run` | creates `.venv`, installs the package, writes the full device table and runs the full ring grid |
| `make test` | creates `.venv` if needed and runs the CI steps: pytest, the CLI on the CI sample, the consistency check and `signoff run signoff/lean-trace.toml` |

`.ci/run` runs `make test` after installing any missing Debian packages, and prints the
pending list and its own duration.

### Sign-off

`signoff` is a tool this project needs. It is installed on the machine, and the project
configures it in `signoff/lean-trace.toml`. Its last line is the verdict, and only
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
the use-case cells contain (0.42 and 0.65 um nfet, 0.42 um pfet), which are fitted alike and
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
ring with alternating `.ic` levels and measures the period between two rising VDD/2 crossings
of the nor2_1 output after 0.3 of a period. Its stop time is 1.6 periods of the prediction,
rounded up to a 5% step so that a small change of the prediction keeps the cached run. A
failed measurement reruns with one more period, at most twice.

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

## Results

The committed `reports/device_table.md` was made by `lean-trace devices` on 8 workers on
2026-12-22 on this project's 8-core machine. With an empty cache the same
command ran its 70 decks (60 table conditions and 10 held-out temperatures), 96 fits and 16
law judgements in 58 s on 8 workers, and gave the same table rows. With the decks cached it
takes about 20 s.

| Device | Worst current error, rows written | Worst IOFF error, rows written | Rows left out |
|---|---|---|---|
| nfet_01v8 | 4.39% (ff, -40 C) | 0.075 decade (ff, -40 C) | none |
| nfet_01v8_lvt | 3.68% (ff, -40 C) | 0.010 decade (ff, 110 C) | none |
| pfet_01v8 | 4.93% (ss, 27 C) | 0.087 decade (tt, 27 C) | tt, ss and ff at -40 C (5.30 to 6.11%) |
| pfet_01v8_hvt | 4.49% (ss, -40 C) | 0.145 decade (ff, -40 C) | none |
| pfet_01v8_lvt | 4.97% (tt, -40 C) | 0.149 decade (tt, -40 C) | ff at -40 C (5.68%, 0.170 decade) |

Four of the 60 table rows miss a limit, all at -40 C, and 3 of the 36 fits at the cells'
widths miss the current limit by 0.11 to 0.56 points (nfet_01v8 at 0.42 and 0.65 um at ff).
They are left out of the CSVs and stand in `signoff/pending` with their errors. The misses
sit in moderate inversion just above VTH0 at VDS = 0.05 V, and on the VSB = 0.6 V sweep at
VGS = 1.95 V and VDS = 0.05 V.

The current limit is tight for this model. Across the table the worst held-out error lies
between 3.1% and 5%, so a fit change that moves one corner by a point can push it past 5%.
The package pins numpy, scipy and lmfit so that a fit reruns to the same digits.

The temperature law does much worse than the fits at the temperatures it never saw. Between
the fit temperatures it moves the two neighbouring fits to the VTH0 of (4.7) and the ID0 of
(4.6) and blends them in log current. At 70 and 125 C (tt) its worst current error on the
held-out bias points is 19.2% (pfet_01v8_hvt at 0.42 um, 70 C) and 15.1% at the table width
(nfet_01v8, 70 C). At 70 C the straight VTH0 line of (4.7) lies 2.4 to 7.4 mV above the VTH0
extracted there, and near threshold 2 mV moves the current by about 5%. The report gives the
figure for every device and width.

`lean-trace ring --jobs 8` ran the 336 rings of the full grid on 2026-12-22 in 31 minutes on
8 workers (about 50 s of one core a ring), finishing at 18:30 UTC, and no point needed a rerun.
The committed `reports/ring.md` was written at 19:35 UTC by the same command, which read those
rings from the cache and took 37 s. Every point meets the 10% limit. The worst period error is
5.69% (ss, 1.2 V, 0 C), and the prediction lies between 5.7% below and 0.2% above ngspice across the grid.

| Process | Flattest supply, ngspice | Flattest supply, prediction |
|---|---|---|
| tt | 1.847 V (spread 0.96%) | 1.860 V (spread 1.94%) |
| ss | 1.831 V (spread 0.61%) | 1.854 V (spread 0.85%) |
| ff | 1.598 V (spread 3.34%) | 1.616 V (spread 3.53%) |

The closed forms (4.9) to (4.12) of Section 4.5.2, evaluated on the same cards, miss the
ring's mean stage delay by 44% at the median, against the thesis's 4 to 5%, and (4.9) is at or
past its pole at 48 of the 336 points. That comparison gates nothing.
