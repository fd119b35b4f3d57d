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
and ff at 150 C for the customer's hot parts, with a DC noise of 10% of VDD on every input. The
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
- The keeper's current is that of the 1.0 um pfet_01v8_hvt card, per micron, times the keeper
  width. The current per micron of sky130's pfet_01v8_hvt depends on the width's model bin (finding
  O of the design review gives 147 uA at 0.42 um, 110 uA at 1.0 um and 88 uA at 4.0 um at ff,
  150 C and |VDS| = 0.9 V), so this reading carries an error that grows with the keeper's distance
  from 1.0 um.
- Section 3.7.1 takes the keeper as linear, because its saturation voltage exceeds VDD - VDIN. On
  sky130 it does not: `lean-trace domino` (reports/domino.md) gives VDD - VDIN of 0.783 V at ff and
  110 C and 0.739 V at ff and 150 C, above the 1.0 um card's VDSAT of 0.690 and 0.677 V. (3.9) is
  still evaluated as printed, so at both keeper conditions it is used outside its own assumption,
  and the report flags it.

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
