# Driver models

A driver model is the cell's own transistors, each carried by its device card, with the charge of
each internal node measured in ngspice. This page gives the equations that `leantrace/wires/drive.py`
integrates and the measurements that feed them.

## Stages

The kit netlist of the cell is read from `$PDK_ROOT` (never from the copy under `build/cells/`
that the reference decks inline). From the driven input, each stage is the set of devices gated
by one node, and its output is the one node they drive that is not a rail. Every device of a
stage must lie between that output and a rail, with its body on the same rail. Parallel fingers
of one device and width are added.

| Driver | Stage | Gate | Output | Pull-down | Pull-up |
|---|---|---|---|---|---|
| inv_2 | 1 | A | Y | 2 x nfet_01v8, 0.65 um | 2 x pfet_01v8_hvt, 1.0 um |
| clkbuf_4 | 1 | A | a_27_47# | 1 x nfet_01v8, 0.42 um | 1 x pfet_01v8_hvt, 1.0 um |
| clkbuf_4 | 2 | a_27_47# | X | 4 x nfet_01v8, 0.42 um | 4 x pfet_01v8_hvt, 1.0 um |

The series stacks and the pass devices of nand3_2, a21oi_1 and mux2_1 are refused with the
devices named. They are not built yet.

Each stage's current into its output is I(Vg, Vo) = I_up(Vg, Vo) - I_down(Vg, Vo), read from
a cubic spline on a 121 by 121 grid of gate and output voltage, 10% beyond each rail. The grid
points are the cards' currents at the stage's process and temperature.

## Node charges

For every stage node k and the input A, the node equations are

    sum over j of C[k, j](Vj) dVj/dt = I_k(V) - C_A[k](VA) dVA/dt

where C[k, k] is the charge that node k takes per volt of its own swing, C[k, j] the charge it
takes per volt of node j's swing, and C_A[k] per volt of the input's. At the output the near
capacitance of the load is added to C[k, k], and the far capacitance hangs behind the pi-model's
resistance as one more node.

The charges are measured in `leantrace/decks/driver_caps.sp`. A probe copy of the cell names its
internal nodes as ports. For each edge of the input and each node that moves during it, one copy
forces that node with a 120 ps ramp up and back down, and holds every other node with a source:
the input and the stages ahead of the moving node at their levels after the edge, the stages
behind it at their levels before the edge. Each source's charge is integrated over each sixth of
the ramp. The charge of the up ramp less that of the down ramp, over twice the part's voltage,
gives the charge per volt in that part of the swing, and the channel currents cancel because the
forced node spends as long at each voltage on either ramp. The model interpolates between the
six parts.

Because each column of C is taken with its own node forced, charge that MOS devices do not share
reciprocally, such as the channel charge drawn from the output as the input turns a device on,
enters the equation of the node that supplies it.

## Integration and figures

The equations are integrated with `scipy.integrate.solve_ivp` (LSODA, relative tolerance 1e-8),
with a step of at most a twentieth of the input ramp during the ramp and a two-thousandth of the
span after it. A run that passes 400,000 evaluations fails with the cell, edge and load named.
The span grows by doubling, at most five times, until the pin has settled within 0.2% of the rail
and ten m1 of the slowest sink have passed.

The pin waveform is sampled on a uniform grid and carried to each sink as the wire study does:
through the two-pole transfer for the pi-model, or convolved with the lognormal whose median is
D2M and whose mean is m1. Each sink pin of the tree carries the charge per volt that the sink
cell takes up to its input delay threshold (`leantrace/wires/pins.py`), with the cell's output
free.
