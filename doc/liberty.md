# Liberty at hot corners

`lean-trace liberty` writes NLDM Liberty for the use-case cells at the twelve corners of
`signoff/liberty.limits.toml`, one file a corner under `lib/CORNER/`, with `side_states.json` beside it (the side state slowest
at most grid points of every arc and output edge). The kit ships
sky130_fd_sc_hd Liberty up to 100 C. The six kit corners (tt_025C_1v80, tt_100C_1v80,
ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95) let `signoff` hold the written tables
against the kit's, and the six hot ones (tt, ss and ff at 125 and 150 C, at 1.80, 1.60 and
1.95 V) are judged by `signoff`'s own ngspice runs alone.

```
lean-trace liberty [--corner C ...] [--cell C ...] [--jobs N] [--out DIR] [--no-route]
signoff run signoff/liberty.toml
```

Every value comes from ngspice runs of the kit's cell netlists with the combined device models,
which is the netlist that `signoff` simulates again. No table value is read from the kit's
Liberty.

## Cells and arcs

| Cell | Function | Arcs |
|---|---|---|
| sky130_fd_sc_hd__inv_1, __inv_2 | Y = !A | A, negative |
| sky130_fd_sc_hd__nor2_1 | Y = !A & !B | A and B, negative |
| sky130_fd_sc_hd__clkbuf_4, __buf_8 | X = A | A, positive |
| sky130_fd_sc_hd__nand3_2 | Y = !A \| !B \| !C | A, B and C, negative |
| sky130_fd_sc_hd__a21oi_1 | Y = !(A1 & A2) & !B1 | A1, A2 and B1, negative; B1 has three side states |
| sky130_fd_sc_hd__mux2_1 | X = A0 & !S \| A1 & S | A0 and A1, positive, two side states each; S positive and S negative |

The arcs come from the function: an input has an arc in each sense that some state of the other
inputs gives, as the kit's own Liberty writes them (mux2_1's S has a positive and a negative
timing group). An arc with several side states is characterised at all of them, and each table
entry takes the slowest state at that grid point, so no `when` is written on a timing group.
reports/liberty.md names the state slowest at most points.

## Tables

The decks of a cell and corner hold every grid point of every arc and side state as a circuit
of its own, with its own supply, input ramp and load. Each circuit sees a rising input edge and a
falling one. The input is a straight ramp whose 20 to 80% time is the input transition, as the
kit header's thresholds give it (delay at 50%, transition from 20 to 80%, derate 1).

| Group | Measured as |
|---|---|
| cell_rise, cell_fall | input at 50% to output at 50% |
| rise_transition, fall_transition | output from 20 to 80%, or 80 to 20% |
| internal_power | energy from the cell's supply over the edge, less its leakage over the same time and, for a rising output, the load's C V^2 |
| pin capacitance | charge from the input source from the start of each edge until the cell's output crosses 50%, over the input's swing by then, at the smallest load and the grid's input transition nearest 282.3 ps (223.6 ps on the ss grids and buf_8's, 282.3 ps elsewhere) |
| leakage_power | the supply current at every input state, with gmin at 1e-15 S so that gmin does not swamp it |

The pin capacitance is the load that a driver sees over the time that sets both its own delay
and the delay of the cell that it drives. OpenSTA reads one capacitance an edge into both the
delay and the transition table of the driving arc. The charge up to the input's own 50% crossing
gives the driver's delay into real inputs, but it leaves out the Miller charge that comes while
the cell switches; that charge slows the net where the cell reads it, so with it alone the
net's transition comes out short and the next stage early. Charge that comes after the
cell's output has crossed 50% moves neither delay, and with the whole swing a net of many inputs
comes out slow. The charge until the output's crossing lies between the two: for inv_1 A at
ss_125C_1v60 the committed file gives 2.06 fF rising and 1.84 fF falling, where the files written
at commit 6528c79 gave 1.90 and 1.63 fF up to the input's 50%, and those of 91193f6 2.03 fF for
both edges over the whole swing. The deck integrates the input source's current on a
1 fF capacitor through a current-controlled source, so that `.measure ... when` finds the charge
and the input's level at the output's crossing. The charge grows with a slower input, and the
Liberty gives it at an input about as slow as a net of many inputs sees. The chain and fanout
designs of doc/paths.md hold it to whole paths.

The grid is the kit's index values of the cell (the kit corner of the same process at 100 C
where the kit ships none) with the geometric middle of every interval added, and the last
interval of the input transition halved once more, 14 by 13 in all. On the kit's 7 by 7 grid with
middles only in the last two intervals, bilinear lookup missed fresh ngspice runs by up to 8.5%
between points (inv_1 at ss_125C_1v60, 2377 ps and 1.0 fF), in intervals at both ends of each
axis. With every interval halved, buf_8's delay still missed by 4.5 ps between 2979 and 5000 ps
at ff_100C_1v95, where a strong cell's delay bends through zero after a slow input, so the last
interval gains one more point. Each circuit must settle within 10% of its rail before the
next edge, or the deck fails. A slow input into a light load gives a negative delay, which NLDM
allows.

The files set no max_capacitance or max_transition, so OpenSTA does not flag a load or input
transition past the top of a table. It extrapolates there, and no check judges those values.

### Decks and integration

A cell's input transitions are split into as few decks of neighbouring values as keep each deck
within 800 transistors (inv_1 takes one deck a corner, mux2_1 and nand3_2 fourteen). The time a
step takes in ngspice grows faster than the circuit: mux2_1's 486 circuits in one deck took
735 s, against 317 s as nine decks of 54 (both under the tick source of the table below).

Every timing deck integrates with `.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`
and a largest step of 20 ps. The truncation bound sets the step through each edge, and the 20 ps
bound keeps the energy and charge integrals true over the quiet stretches, which they read from
the saved points. The two choices that came before each missed:

| Integration | Miss |
|---|---|
| default (trapezoidal), largest step 20 ps | fast output transitions up to 50% long (inv_1 at tt_025C_1v80, 53 ps and 0.5 fF: 17.64 ps against 11.58 ps in signoff's run) |
| the same with a breakpoint every 2 ps over the first nanosecond of each edge | the same fault after a slow input, whose output moves after that nanosecond (mux2_1 at tt_150C_1v80, 1500 ps: transitions up to 21% long against a run with 1 ps steps) |
| gear at trtol 0.15, largest step 200 ps | inv_2's internal energy at 10 ps and 0.5 fF a third high, which signoff's energy check caught (10.13 against 5.73 fJ) |

Against runs with 1 ps steps under the default integration, the present decks agree within 0.3%
in delay and slew for mux2_1 at tt_150C_1v80 (10 and 1500 ps, every load), within 0.6% in delay
and slew and 1.3% in energy for inv_2 at the same corner (the deck of every input transition).
These probes are one-off decks outside the package, and the test
`tests/test_liberty_cells.py::test_one_delay_against_a_second_ngspice_run` holds two inv_1
points (23 ps into 2.2 fF, and 1500 ps into 0.5 fF) to a deck of their own with 1 ps steps, within
1% in delay and slew. One corner of eight cells takes about 15 core-minutes (tt_150C_1v80: 906 s of decks, eight at once).

## Sign-off

`signoff/liberty.toml` gives each corner its `lib` and lists the cells, and `signoff` judges the
files as kind `models`: OpenSTA and Yosys read them with no warning, the logic matches the
transistors, every delay and slew table agrees with fresh ngspice runs within 5% or 2 ps on and
between grid points, pin capacitance, leakage and energy agree within a factor of 1.35, and at the
kit corners the median error against the kit's tables is at most 25%. A cell or corner whose
tables miss is left out of the written library and listed in `signoff/pending` as
`liberty:liberty:CELL/CORNER/present` with its measured error. No cell or corner is left out.

`make test` characterises tt_150C_1v80 afresh into build/ci/lib beside pytest, and the
`[[rebuilt]]` entry holds it to the committed file (1% or 0.5 ps). On two cores the corner took
17 min 16 s beside the device sample in the CI run of 9b5cb43, and `signoff run
signoff/liberty.toml` 7 min 39 s with the paths bench. The fault liberty-rise-fall-swap
writes each delay table under the other edge's name and must fail the arcs check.

## The second route

The wire study's driver models (inv_2, clkbuf_4, nand3_2, a21oi_1 and mux2_1, built from the
device cards) drive lumped loads of 10, 30, 90 and 180 fF from 50 and 400 ps ramps, at the
driver's own side state, and their delays are set against the written tables by bilinear lookup.
The figure is reported in reports/liberty.md and gates nothing.

## Results

The committed files were written on 2026-12-25 at commit 142b2fd from cached decks:
`lean-trace liberty --jobs 6` at 8e720ef had run every deck afresh, and `lean-trace liberty
--jobs 5` with this code had run again the decks that hold the capacitance points (480 s on this
machine's 8 cores). `signoff run signoff/liberty.toml` on the files that `lean-trace liberty
--jobs 8` then wrote ended in SIGNOFF PASS (3 min 56 s), with all 180 pin capacitance items among
the arcs items:

| Check | Items |
|---|---|
| logic | 96 of 96 |
| liberty | 336 of 336 |
| arcs | 2128 of 2128 |
| reference | 6 of 6 |
| rebuilt (tt_150C_1v80) | 1 of 1 |
| spec (path_delay_error, the paths bench, doc/paths.md) | 1 of 1, worst 7.58% |
| faults (liberty-rise-fall-swap caught) | 1 of 1 |

| Kit corner | Median error against the kit's tables |
|---|---:|
| tt_025C_1v80 | 11.9% |
| tt_100C_1v80 | 12.2% |
| ss_n40C_1v60 | 17.7% |
| ss_100C_1v60 | 21.4% |
| ff_n40C_1v95 | 11.6% |
| ff_100C_1v95 | 11.2% |

The bound is 25%. ss_100C_1v60 sits closest to it because the kit's ss tables are slower than
the combined ss models. reports/liberty.md gives the items corner by corner, the slowest side
states and the second route (worst 12.4%, mux2_1 at ss_n40C_1v60, falling input of 50 ps into
10 fF). The report was written by `lean-trace liberty --jobs 4` after `signoff`, from the cached
decks, which changed only the files' header lines.

Each file is about 285 kB, larger than the 60 to 100 kB that a 7 by 7 grid gives, because the
14 by 13 grid holds about 3.7 times the entries.
