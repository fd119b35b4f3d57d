# Whole timed paths

The written Liberty and the wire SPEF are held to whole paths. Five small designs are mapped by
Yosys onto the written library of a corner, every net is given a met1 tree, OpenSTA times the
worst paths, and ngspice runs the same paths on the kit's transistor netlists and the full RC
ladders. The error of a path is abs(OpenSTA - ngspice) / ngspice.

```
lean-trace paths [--corner C ...] [--jobs N] [--out DIR] [--lib DIR]
python -m leantrace.bench paths
```

`lean-trace paths` runs every corner of `signoff/liberty.limits.toml` by default and writes
reports/paths.md (or DIR/paths.md). It reads lib/CORNER/ (or DIR/CORNER/ with `--lib`), which must
hold the corner's Liberty file and its side_states.json. It exits with 1 when a path misses the
limit at a judged corner, after the report is written. The bench is the one that `signoff` calls
once a corner.

## Designs and mapping

| Design | Source | Function | Cells after mapping | Nets |
|---|---|---|---|---|
| adder4 | tests/cases/paths/adder4.v | 4-bit ripple-carry adder (a, b, cin to sum, cout) | 18 inv_1, 26 nor2_1, 2 a21oi_1 | 55 |
| mux4 | tests/cases/paths/mux4.v | 4-to-1 multiplexer as a tree of 2-to-1 multiplexers (d, s to y) | 3 mux2_1 | 9 |
| fanout12 | tests/cases/paths/fanout12.v | inv_1 into a21oi_1 A1 (A2 tied high, B1 low), whose output y also feeds twelve inv_1, each driving one more inv_1 to an output z | 25 inv_1, 1 a21oi_1 | 27 |
| chain8_fanout4 | tests/cases/paths/chain8_fanout4.v | eight inv_1 in a chain from a; each chain net feeds the next stage and three side inv_1, each driving one more inv_1 whose output is open; the last chain net is the output y, and its next stage drives the output w | 57 inv_1 | 34 |
| chain4_fanout12 | tests/cases/paths/chain4_fanout12.v | the same with four stages and eleven side inverters on each chain net | 93 inv_1 | 50 |

fanout12 and the chains are written in kit cells, which the mapping keeps. fanout12 ends a path
at a net whose load is mostly cell inputs, where the pin capacitance of the Liberty decides the
delay. In the chains every net is loaded mostly by cell inputs, so the pin capacitance sets both
the delay of each stage and the transition that the next stage reads. `python -m
leantrace.paths.chains` writes the two chains. Their side inverters' second inverters are marked
`(* keep *)`, since no output reads them, and Yosys writes their outputs open. The netlist reader
takes an open output pin, but no other open pin, and takes an input tied to 1'b0 or 1'b1, which
OpenSTA treats as a constant, so that no arc from fanout12's A2 or B1 is timed.

The Yosys script is leantrace/paths/map.ys: `read_liberty -lib`, `synth -flatten`,
`abc -liberty` onto the corner's written Liberty, `opt_clean -purge` and `write_verilog`. Any
warning Yosys prints fails the mapping, except abc's "The network is combinational", which
abc's own script prints for every design without flip-flops. The mapped netlist must use only
cells of the library, and a cell the library does not hold fails both the netlist reader and
OpenSTA (which warns that it makes a black box).

abc maps for delay, so the netlist could change with the corner. On the lib/ files written by
`lean-trace liberty` at commit 142b2fd, as on those of 6528c79 and 91193f6 before them, Yosys gave
the same netlist for each design at all twelve corners. Each
corner is therefore mapped afresh, and its netlist must match the wire case, which was drawn from
the mapping onto tt_150C_1v80. A corner whose mapping differs fails with the nets that differ,
and the case must then be generated again.

## Wires

Every net has a met1 tree from its driver: a trunk, and then a branch to each sink. In adder4 and
mux4 the trunk and each branch have a length drawn uniformly from 50 to 500 um (seed 21, nets in
name order, rounded to 0.1 um), and the lengths are written in tests/cases/paths/DESIGN_wires.toml.
You can write these cases again with `python -m leantrace.paths.wires`, which maps onto
lib/tt_150C_1v80 by default. The chains' cases are drawn the same way from 1 to 2 um. The case of
fanout12 is written by hand: a trunk of 1 um and 1 um to each pin, 15 um and 1.3 fF on net y, and
5 um and 5 um on the nets of the outputs z. Each case is held to its design's range of lengths (1
to 10 um for fanout12).

The resistance and capacitance per micron come from the kit's technology LEF (0.893 ohm/um and
0.0848 fF/um). The wire study's tree builder (`trees.grow`) cuts each trunk and branch into equal
pi segments of at most 25 um. Input ports drive their own nets, and output ports are sinks that
carry the output load. One SPEF file a design holds every net (`spef.text_nets`), and OpenSTA must
find no unannotated driver in it but the open outputs, which drive no net.

The loads are heavy for the minimum-size cells of the adder, whose nets carry 13 to 109 fF of
wire. Counted by a one-off script in the OpenSTA logs of the run under Results, 68 of the 382
stages of adder4 and mux4 timed at tt_100C_1v80, tt_125C_1v80 and tt_150C_1v80 drive more than
the top load of their table (89.7 fF for nor2_1, 76.9 fF for a21oi_1), and 43 see an input
transition past the top of 1.5 ns (70 and 52 of 380 at tt_025C_1v80). At ff_100C_1v95,
ff_125C_1v95 and ff_150C_1v95, 17 of 380 stages see an input transition past 1.5 ns (36 of 382
at ff_n40C_1v95). OpenSTA extrapolates at those points. The ss tables reach 5 ns and 156 fF and cover every stage, and every stage of
fanout12 and the chains lies inside its table at every corner.

## OpenSTA

| Setting | Value | Reason |
|---|---|---|
| input transition | 100 ps on every input | a plain on-chip edge that lies inside every table |
| output load | 10 fF on every output of adder4 and mux4, none on those of fanout12 and the chains | about four inv_1 inputs; the nets of fanout12 and the chains are loaded by their cells alone |
| input delay | 0 on every input, no clock | the paths are timed unconstrained |
| report | `report_checks -unconstrained -fields {capacitance slew input_pin} -format full -digits 6` | input_pin must be listed, or OpenSTA 3.1.0 leaves the input pins out of the path |

Each run begins with leantrace/paths/design.tcl, which reads the Liberty, the netlist and the SPEF
and sets the ports as in the table. The first run (leantrace/paths/find.tcl) finds the worst path
to each output, and from each input to the outputs, for each edge of the launching input. The second (time.tcl)
times every distinct path of these for both edges, with `-through` at each of its pins, and must
give back each delay the first run found. At the kit corners a third run times the same paths with
the kit's own Liberty, which is reported only. A run fails on any line with Warning or Error, on a
line the parser does not know, on units other than ns and pF, on a net without parasitics and on a
missing section.

| Design | Paths | Paths and edges |
|---|---:|---:|
| adder4 | 22 | 44 |
| mux4 | 6 | 12 |
| fanout12 | 13 | 26 |
| chain8_fanout4 | 2 | 4 |
| chain4_fanout12 | 2 | 4 |

The counts were the same at every corner of the run below, and which paths they are can differ
between corners.

## ngspice reference

Each path and edge is one circuit. It holds the kit netlist of every cell on the path, and the
side inputs of each cell are tied to the rails at the state that lib/CORNER/side_states.json gives
for its arc and output edge (the state slowest at most grid points of that table). Every net on
the path is its full ladder, with the same segments as the SPEF. A sink off the path is a kit cell
of its own, its other inputs tied at its pin's side state (the positive arc for mux2_1 S). It
drives the full ladder of its own net, whose sinks are kit cells with free outputs and output
ports; an output the design leaves open stays free. The load on an off-path cell's output decides how soon its Miller charge reaches the path
net: with free outputs on fanout12's twelve inverters, ngspice made the rising y 7% slower than
with each inverter's own net (lean-trace paths at ss_125C_1v60, 2026-12-25). An input that the
design ties to a constant must be at that level in the side state, or the circuit is refused.
Output ports carry the design's output load. The launching input is an ideal ramp from rail to
rail in 167 ps, whose 20 to 80% time is the 100 ps that OpenSTA was given.

The delay runs from the launching input's 50% crossing to the endpoint's 50% crossing, and the
arrival and 20 to 80% slew are measured at every pin as well. The thresholds are those of the
Liberty header, and a Liberty with other thresholds is refused. The decks integrate with
`.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15` and a largest step of 20 ps, as
the characterisation does, and circuits of like length are packed into decks of at most 400
transistors. A run lasts the ramp, one and a half of OpenSTA's delays and 1 ns, and the endpoint
must then lie within 10% of its rail. A path that ngspice finds much slower than OpenSTA fails
its measurement and the run.

## Figure and limit

The bench prints `delay_error_pct`, the worst error over the paths and both edges of every
design, which `signoff` reads as paths.delay_error_pct. The row path_delay_error of
signoff/paths.limits.toml, which signoff/liberty.toml includes, holds it within 10% at the six
hot corners, and signoff/liberty.toml lists the bench. A path that misses is never left out.

## Results

These figures are from `lean-trace paths --jobs 3`, run on 2026-12-25 at 14:00 UTC on the lib/
files written by `lean-trace liberty` at commit 142b2fd. Every error is the worst of 90 paths and
edges.

| Corner | Worst error (%) | Path | Edge | OpenSTA (ps) | ngspice (ps) |
|---|---:|---|---|---:|---:|
| tt_125C_1v80 | 6.94 | fanout12 a to y | fall | 256.6 | 239.9 |
| tt_150C_1v80 | 6.59 | fanout12 a to y | fall | 263.2 | 247.0 |
| ss_125C_1v60 | 7.35 | chain4_fanout12 a to y | rise | 1172.2 | 1265.3 |
| ss_150C_1v60 | 7.58 | chain4_fanout12 a to y | rise | 1159.9 | 1255.0 |
| ff_125C_1v95 | 6.17 | fanout12 a to y | fall | 207.5 | 195.5 |
| ff_150C_1v95 | 5.90 | fanout12 a to y | fall | 214.4 | 202.4 |

| Corner | adder4 (%) | mux4 (%) | fanout12 (%) | fanout12 to z (%) | chain8_fanout4 (%) | chain4_fanout12 (%) |
|---|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 2.73 | 1.72 | 7.62 | 3.42 | 0.53 | 3.31 |
| tt_100C_1v80 | 3.71 | 1.47 | 7.24 | 3.74 | 1.64 | 4.46 |
| ss_n40C_1v60 | 1.89 | 2.60 | 3.79 | 3.27 | 4.19 | 5.81 |
| ss_100C_1v60 | 4.46 | 2.57 | 6.06 | 1.48 | 4.93 | 7.14 |
| ff_n40C_1v95 | 1.45 | 1.26 | 7.94 | 4.18 | 2.20 | 1.68 |
| ff_100C_1v95 | 2.58 | 1.01 | 6.48 | 3.97 | 1.23 | 2.54 |
| tt_125C_1v80 | 4.02 | 1.40 | 6.94 | 3.72 | 1.92 | 4.78 |
| tt_150C_1v80 | 4.30 | 1.32 | 6.59 | 3.66 | 2.15 | 5.05 |
| ss_125C_1v60 | 4.85 | 2.45 | 6.16 | 1.92 | 5.13 | 7.35 |
| ss_150C_1v60 | 5.20 | 2.30 | 6.11 | 2.25 | 5.33 | 7.58 |
| ff_125C_1v95 | 2.65 | 0.94 | 6.17 | 3.85 | 1.20 | 2.56 |
| ff_150C_1v95 | 2.66 | 0.87 | 5.90 | 3.72 | 1.22 | 2.56 |

The first six rows are the kit corners, which are reported only. The chains are timed early at
every corner but ff, and most at ss, where the rising chain nets are slowest: at ss_150C_1v60
chain4_fanout12's rising nets have a 20 to 80% slew of 413 and 421 ps in ngspice and 364 and
367 ps in OpenSTA, and its falling ones 179 and 255 ps against 172 and 200 ps. fanout12's falling path from a to y is timed late at every corner but ss_n40C_1v60, by
5.9 to 7.9%. Its paths to z are within 4.2%. OpenSTA with the kit's own Liberty on the same
netlists and SPEF lies far from ngspice of the combined models, as the kit's tables do at those
corners. Against ngspice, its median over the adder's paths is -13.8% at tt_025C_1v80, +3.3% at
ss_100C_1v60 and -26.2% at ff_100C_1v95, and mux4's paths reach +59% at ss_100C_1v60.

OpenSTA reads most paths fast (663 of the 1080 paths and edges over the twelve corners). The worst
adder path at every hot corner launches on a falling edge and holds five falling stages after slow
rising inputs, which ngspice finds later than the tables. The cause was not isolated. The shape of
a slow input edge, which the tables characterise as a straight ramp, is the likely part.

`signoff run signoff/liberty.toml` on the committed Liberty judged the row at 7.58%
(ss_150C_1v60) and ended in SIGNOFF PASS (2026-12-25).

`lean-trace paths --jobs 3` at the twelve corners took 1311 s on 2026-12-25, beside other runs.
tests/test_paths.py runs in about 10 s.
