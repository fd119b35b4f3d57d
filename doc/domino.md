# Domino gates

lean-trace recomputes, on sky130, the delay model of conventional wide fan-in domino gates in
Section 3.7 of the reference thesis (Low-energy deep-submicron CMOS design) and sets its error
against ngspice beside the thesis's 6% of Section 3.9. The gates are drawn as in its Figures 3.15
and 3.17: a footless OR with N pulldowns in parallel on the dynamic node, a clocked precharge, a
keeper with its feedback inverter, and an output inverter.

## Sizes

The model and ngspice use the same sizes, given here once. Every length is 0.15 um.

| Device | Kind | Width (um) |
|---|---|---|
| pulldown, one per input | nfet_01v8_lvt or nfet_01v8 | 1.0 |
| precharge, gated by CLK | pfet_01v8_hvt | 1.0 |
| keeper, gated by the feedback inverter | pfet_01v8_hvt | from (3.10), at least 0.42 |
| feedback inverter | nfet_01v8 and pfet_01v8_hvt | 1.0 and 0.42 |
| output inverter | nfet_01v8 and pfet_01v8_hvt | 0.42 and two fingers of 1.0 |
| output load | capacitor | 10 fF |

The feedback inverter is skewed low, so a droop of the dynamic node leaves the keeper on. The
output inverter has two pfet fingers for the rising output of the OR. Its pfet is a high-threshold
device, so it still switches a little below half the supply. The fan-ins are 4, 8, 16 and 32.
Like the kit's own cell netlists, the instances carry no drain or source areas, so the junction
part of each diffusion capacitance is absent in ngspice and in the model alike.

## Keeper

The keeper width comes from (3.9) and (3.10) at the worst leakage: ff at 110 C, as in the thesis,
and ff at 150 C for the customer's hot parts, with a DC noise of 10% of VDD on every input. Every
gate runs at 1.8 V at every process, ss and ff included, so these corners are not the Liberty's
ss at 1.6 V and ff at 1.95 V. The
drooped dynamic node VDIN is read from the output inverter's DC transfer curve in ngspice, as the
input at which its output first reaches 10% of VDD. Each pulldown's leakage is its device card's
current at VGS = 0.18 V and VDS = VDIN. The keeper's (3.9) current takes VTH0, alpha, ID0, lambda
and VDSAT (the VD0 of the device table) from the pfet_01v8_hvt card at 1.0 um, per micron, with
A = 1.9. Where (3.10) gives a keeper narrower than the kit's 0.42 um, the gate is built at 0.42 um,
and the report gives both. Judging the keeper width itself against ngspice is not done here.

### Readings the thesis does not print

Three steps of the keeper model rest on readings of Section 3.7.1 that the thesis does not spell
out:

- In (3.9), ID0 is taken as ID0 / (1 + lambda VDD). The table's ID0 is the current at
  VGS = VDS = VDD, so it already holds the channel-length factor at VDD, and (3.9) multiplies by
  its own factor 1 + lambda (VDD - VDIN).
- The delay study takes the keeper's current from the 1.0 um pfet_01v8_hvt card, per micron,
  times the keeper width. The current per micron of sky130's pfet_01v8_hvt depends on the width's
  model bin (finding O of the design review gives 147 uA at 0.42 um, 110 uA at 1.0 um and 88 uA
  at 4.0 um at ff, 150 C and |VDS| = 0.9 V), so this reading carries an error that grows with the
  keeper's distance from 1.0 um. Keeper sizing, below, uses the card of the keeper's own bin.
- Section 3.7.1 takes the keeper as linear, because its saturation voltage exceeds VDD - VDIN. On
  sky130 it does not: `lean-trace domino` (reports/domino.md) gives VDD - VDIN of 0.783 V at ff and
  110 C and 0.739 V at ff and 150 C, above the 1.0 um card's VDSAT of 0.690 and 0.676 V. (3.9) is
  still evaluated as printed, so at both keeper conditions it is used outside its own assumption,
  and the report flags it.

## Keeper sizing

`lean-trace keeper` sizes the keeper of every gate by the noise criterion of Section 3.7.1 and
judges the model against ngspice. It writes reports/keeper.md. The keeper is sized at ff at 110 C
and at 150 C with 10% of VDD on every input, and each gate is built at the larger of the (3.10)
width and 0.42 um.

The model reads four things:

| Quantity | Source |
|---|---|
| VDIN, the dynamic node at which the output noise equals the input noise | the output inverter's DC transfer in ngspice, at each corner and temperature |
| Pulldown leakage | the 1.0 um card of the pulldown, its gate at the noise and its drain at VDIN |
| Keeper current per micron | the pfet_01v8_hvt cards of the keeper's own kit bin, linear in width between the fitted widths of that bin |
| Keeper gate | the feedback inverter's output at VDIN, from its DC transfer in the same deck as the output inverter's |

The pfet_01v8_hvt device deck holds instances at 0.42, 0.549, 0.55, 0.75, 0.999, 1.0, 2.0,
2.999, 3.0, 3.5 and 4.0 um. Each kit bin from 0.42 to 4 um is fitted at its lower edge and just
under its upper edge, because the bins do not meet. At ff and 150 C the current per micron at
|VDS| = 0.99 V steps from 106.4 uA at 0.999 um to 109.0 uA at 1.0 um, and it bends inside a bin
(137.2 uA at 0.55 um, 125.3 at 0.75 and 106.4 at 0.999 um). (3.10) is solved on width, one
interval between fitted widths at a time from the narrowest, so the narrowest width that holds
the noise is taken where the kit's step gives two.

Section 3.7.1 takes the keeper's VGS at VDD and the keeper as linear. Neither is used for the
judged figures. In the judged cases of reports/keeper.md the feedback node stands at 19 to 26 mV,
and taking it at 0 would put the worst width error at 4.92% instead of 1.89%. Keepers of 0.75 um
and wider have a VDSAT of 0.67 to 0.79 V, below the 0.80 to 0.86 V across them, so the linear
closed form (3.9) is 13.7 to 33.9% off there, against 1.6 to 8.3% where the keeper is linear. The
report gives both widths beside the judged one and flags every keeper whose VDD - VDIN exceeds
its VDSAT.

### The ngspice reference

Each condition is one deck with a circuit for every gate. The gate with its keeper is a latch, so
each circuit starts from `.nodeset` on the dynamic node at VDD and on the output and keeper gate
at 0, and a circuit whose first point has the dynamic node at or below 90% of VDD, or the output
at or above 10%, fails the run with the gate named.

Each sweep is a transient ramp of the input over 1 ms, slow enough to stand for a DC sweep. A
single `.dc` sweep of many gates is disturbed, because each gate's fold sends ngspice into gmin
stepping, and that knocks other gates near their own fold into the discharged state. Over a ramp
each time point starts from the one before.

| Figure | Sweep | Reading |
|---|---|---|
| UGDN | every input of every gate on one ramp from 0 to 0.9 V, 1 mV a time step | the last crossing of output and input; a gate with none fails the run |
| Keeper width | each gate at each noise from 0.40 to 0.70 V in 0.05 V steps, its own input ramped from 0 to the noise in 20 time steps | both ends of the range first (0.42 and 4 um), then a 10-step bisection in the log of the width, with `alterparam` and `reset`, of the cases that hold at 4 um and fail at 0.42 um |

A width passes when the output stays at or below the input noise over the whole ramp. A case that
holds at 0.42 um or fails at 4 um is reported as out of range and is not judged, and a condition
with no case in range fails. The bisection ends within 0.22% of the width, and its middle is taken.

### Which corner needs the widest keeper

The report ranks ff, sf and fs at 150 C by N Isub / Ik on ngspice operating points, at each
corner's own VDIN, with the keeper at 0.42 um. The ranking is printed and not judged. In
reports/keeper.md sf needs a keeper 13% wider than ff for OR32 with nfet_01v8_lvt pulldowns,
because its slow pfet gives less keeper current.

## Delay

The delay is judged at ss at 110 C (the thesis's slow split) and at 150 C, with the keeper sized
for the same temperature. One pulldown switches, with a 100 ps input ramp, and the others stay low.

The dynamic node capacitance follows (3.13): N CN + Ckeeper + CCLK + Cgout + Cgfb. The device cards
hold currents only, so every part is measured in ngspice as charge per volt of swing: the drain of
one pulldown and of the keeper and precharge devices with their gates held, and the inputs of the
two inverters with their outputs free. The whole dynamic node is measured once more on the full
gate, and the report gives both.

(3.14) is solved in its three stages. Stage 1 lasts from the input's 50% crossing to its end
(tau_r / 2), with the pulldown's (VGS - VTH0)^alpha expanded in time as Appendix A does and (3.14)
integrated numerically. The printed Appendix A gives the constant term without its power alpha and
a slope with a factor 1/2 that the expansion does not give, so the model uses the expansion as
derived. Stage 2, with the keeper linear, integrates (6.6) numerically until the keeper saturates
at VD = VDD - VDSATk, and stage 3 is the closed form of (6.8) down to VDD/2 (the printed (6.8)
ends at VDD, where (3.16) ends at VDD/2). The pulldown's current is (3.1) with the table's
parameters of its card at 1.0 um. Where a stage's keeper current meets the pulldown's, the report
says so and gives no delay.

ngspice runs the same gate from the precharge into evaluation and measures two delays from the
input's 50% crossing, with the thresholds of the kit's Liberty header: to the dynamic node at
VDD/2 and to the output's 50% crossing. Section 3.7.3 defines the delay both ways. Its text takes
the time from the input at 50% of VDD until the output reaches 50% of VDD, and (3.17) gives the
time for the dynamic node to fall from VDD to VDD/2. The model computes the second, so the report's
headline error sets it against ngspice's time to the dynamic node, and gives the error against the
output beside it. The two ngspice delays differ by the output inverter's delay, which (3.17) leaves
out.

Figure 3.20 plots the delays divided by that of the high-threshold 4-input gate. The report does
the same in a table of its own: the model's delays are divided by the model's OR4 nfet_01v8 gate,
and each set of ngspice delays by ngspice's, at the same keeper and delay conditions.
