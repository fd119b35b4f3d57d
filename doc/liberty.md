# Liberty at hot corners

Not signed off yet. The characteriser, the writer and the configuration are built, and no corner
is committed under lib/. The locked pending list has no row for Liberty that is not built, so
the gap is written here and in the README until `signoff run signoff/liberty.toml` passes on all
twelve corners and CI rebuilds one of them within its budget.

`lean-trace liberty` writes NLDM Liberty for the use-case cells at the twelve corners of
`signoff/liberty.limits.toml`, one file a corner under `lib/CORNER/`. The kit ships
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

One deck a cell and corner holds every grid point of every arc and side state as a circuit of
its own, with its own supply, input ramp and load. Each circuit sees a rising input edge and a
falling one. The input is a straight ramp whose 20 to 80% time is the input transition, as the
kit header's thresholds give it (delay at 50%, transition from 20 to 80%, derate 1).

| Group | Measured as |
|---|---|
| cell_rise, cell_fall | input at 50% to output at 50% |
| rise_transition, fall_transition | output from 20 to 80%, or 80 to 20% |
| internal_power | energy from the cell's supply over the edge, less its leakage over the same time and, for a rising output, the load's C V^2 |
| pin capacitance | charge from the input source over the swing, on each edge, at the pin's fourth input transition and smallest load |
| leakage_power | the supply current at every input state, with gmin at 1e-15 S so that gmin does not swamp it |

The grid is the kit's index values of the cell (the kit corner of the same process at 100 C
where the kit ships none) with the geometric middle of the last two intervals of each axis added,
9 by 9 in all. Each circuit must settle within 10% of its rail before the next edge, or the deck
fails. A slow input into a light load gives a negative delay, which NLDM allows.

## Sign-off

`signoff/liberty.toml` gives each corner its `lib` and lists the cells, and `signoff` judges the
files as kind `models`: OpenSTA and Yosys read them with no warning, the logic matches the
transistors, every delay and slew table agrees with fresh ngspice runs within 5% or 2 ps on and
between grid points, pin capacitance, leakage and energy agree within a factor of 1.35, and at the
kit corners the median error against the kit's tables is at most 25%. A cell or corner whose
tables miss is left out of the written library and listed in `signoff/pending` as
`liberty:liberty:CELL/CORNER/present` with its measured error.

CI characterises tt_150C_1v80 afresh into build/ci/lib, and the `[[rebuilt]]` entry holds it to
the committed file. The fault liberty-rise-fall-swap writes each delay table under the other
edge's name and must fail the arcs check.

## The second route

The wire study's driver models (inv_2, clkbuf_4, nand3_2, a21oi_1 and mux2_1, built from the
device cards) drive lumped loads of 10, 30, 90 and 180 fF from 50 and 400 ps ramps, at the
driver's own side state, and their delays are set against the written tables by bilinear lookup.
The figure is reported in reports/liberty.md and gates nothing.

## First sign-off run

The first full run wrote all twelve corners with a 20 ps maximum time step and no tick source.
`signoff run signoff/liberty.toml` on those files passed the logic (96 items), the Liberty reading
(336 items) and the kit reference at the six kit corners, and the rebuilt tt_150C_1v80 matched.
It failed 266 of 2884 arcs items, most of them transitions at the smallest load and fast inputs
(inv_1 at tt_025C_1v80, 53 ps and 0.5 fF: 17.64 ps in the table against 11.58 ps in signoff's
ngspice run). A 2 ps step over the whole run gives 11.61 ps there, and the tick source gives 11.53
ps at a fifth of the cost.

A second full run with the tick source (`lean-trace liberty --jobs 5 --no-route`, 2026-12-24,
97 core-minutes of decks) was judged by `signoff run signoff/liberty.toml` on the files as
written, which are not committed. The logic, the Liberty reading, the rebuilt tt_150C_1v80 and the
fault liberty-rise-fall-swap passed. The kit medians were 10.8% (tt_025C_1v80), 10.9%
(tt_100C_1v80), 16.0% (ss_n40C_1v60), 20.0% (ss_100C_1v60), 11.7% (ff_n40C_1v95) and 11.6%
(ff_100C_1v95), against 25%. Six of 2176 arcs items failed, each between grid points in the top
interval of the input transition or a heavy load: inv_1 at ss_125C_1v60 (-8.5%), inv_2 at
ss_150C_1v60 (-5.2%), a21oi_1 B1 at ss_125C_1v60 (-5.7%), mux2_1 S at tt_150C_1v80 (slew +5.4%),
buf_8 at ss_n40C_1v60 (slew +6.1%) and at ff_100C_1v95 (-7.8%). The index needs more points there.
signoff also asked for the row `liberty:liberty:*` to go, since nothing was left out under it.

Each timing deck holds hundreds of circuits, and mux2_1's 486 take 3.9 GB in ngspice, so no more
than five decks run at once on a 23 GB machine. With the tick source the mux2_1 and buf_8 decks
take about 4 to 6 minutes of one core each at one corner.
