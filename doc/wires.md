# Driver models

A driver model is the cell's own transistors, each carried by its device card, with the charge of
each moving node measured in ngspice. This page gives the equations that `leantrace/drivers/drive.py`
integrates and the measurements that feed them.

## Network

The kit netlist of the cell is read from `$PDK_ROOT` (never from the copy under `build/cells/`
that the reference decks inline). The side inputs are tied as the study's table gives them, and a
switch-level evaluation from the rails and the ties finds the levels that the ties alone decide.
A device whose gate is so decided and which is off is dropped. A node moves when it shares a
channel path with a device whose gate moves, starting from the driven input, and its depth is the
number of gates between the input and that path. Parallel fingers of one device, width and
connection are added.

| Driver | Moving nodes (depth) | Held by the ties |
|---|---|---|
| inv_2 | Y (1) | none |
| clkbuf_4 | a_27_47# (1), X (2) | none |
| nand3_2 | Y, a_27_47#, a_277_47# (1) | B = C = 1; the B and C pfets are off |
| a21oi_1 | Y, a_113_297#, a_199_47# (1) | A2 = 1, B1 = 0; the A2 pfet and the B1 nfet are off |
| mux2_1 | a_76_199#, a_218_374#, a_439_47#, a_535_374# (1), X (2) | S = 0, A1 = 0, a_505_21# = 1 |

Every moving node is a state of the model, so the internal nodes of a series stack carry their own
charge, and the current through a stack is the one that the node equations give, equal in every
device once the internal nodes have settled. Each device takes VGS, VDS and VSB from its own
terminals, so an upper device of a stack carries the body term of its lifted source.

mux2_1 is modelled as the netlist has it. The select inverter (a_505_21#) is held at 1 by S = 0.
The A0 path to the mux node a_76_199# is the pfet stack from VPWR through the S pfet
(a_218_374#) and the nfet stack to VGND through the a_505_21# nfet (a_439_47#). The A1 pfet is on
with A1 = 0 and hangs a_535_374# off the mux node, whose other device is off, so that node moves
with the mux node and adds its charge. The A1 and S nfets are off and are dropped. The output stage
is the inverter from a_76_199# to X.

## Device currents

Each device's current is read from a table of its card at the model's process and temperature:
a cubic spline in VGS and VDS on a 20 mV grid, 0.3 V beyond the rails, at body biases 0.1 V
apart, and straight between body biases. The current flows from the device's higher end to its
lower end, the lower end being an nfet's source and the higher a pfet's. A width with no card is
an error that names the width.

The integrator reads each device once a step, so the spline is not evaluated through scipy at
run time. Each knot cell that a run reaches is turned once into its bicubic polynomial, and the
right-hand side, with a small Gaussian elimination for the node charges, is compiled with numba
(`leantrace/drivers/kernel.py`). The compiled functions take the same floating-point operations in
the same order as the Python they replaced, without fast-math, and give the same numbers to the
last bit: `tests/test_kernel.py` keeps that Python as its reference and holds the table reads,
node currents and right-hand side of mux2_1 on unequal test tables against it. A device table
read on its own (`DeviceTable.__call__`) goes through the same compiled read. Every waveform of
the wires bench at tt 150 C 1000 um and ss 27 C 100 um (180 integrations each, cached reference
decks) hashed the same before and after the change, in a one-off script run on the code of
commit c2e7606's parent and of c2e7606; the tt point hashed the same again after the table read
moved into the kernel. The bench's time at the first of these points fell from 14.8 s to 7.1 s of one core
(8 to 10 s more the first time, while numba compiles into `leantrace/drivers/__pycache__`).
The polynomials give the spline's values to 1e-12
(`tests/test_drive.py::test_cell_polynomials_match_their_splines`). Against the earlier evaluation
through scipy and numpy, the bench's printed ratios at the 24 wires points moved by at most
0.0008, about 0.02 ps on a 522 ps delay and within the integrator's tolerance. That comparison
ran the wires bench at every point on the reference decks cached by the CI run of commit 1e0e6fc,
with a script outside the project, on 2026-12-23. The same LSODA earlier ran through
`scipy.integrate.solve_ivp`, which returns to Python after every step and builds an interpolant
for each. The two calls do not take exactly the same steps. On the 690 figures of the five
drivers at tt, 27 C and 1000 um the delays moved by at most 0.043 ps and the slews by at most 0.22 ps (a21oi_1, falling
input, line_buf8, a 1917 ps slew), and the model's time fell from 8.5 to 5.1 s. Between the
CI runs of commits 1e0e6fc and a75ff74, which hold both changes, every ratio that the wires bench
printed at the 24 points moved by at most 0.0025, and the worst pi-model and D2M ratio went from
0.7089 to 0.7088.

## Node charges

For the moving nodes and the input A, the node equations are

    sum over j of C[k, j](Vj) dVj/dt = I_k(V) - C_A[k](VA) dVA/dt

where C[k, k] is the charge that node k takes per volt of its own swing, C[k, j] the charge it
takes per volt of node j's swing, and C_A[k] per volt of the input's. At the output the near
capacitance of the load is added to C[k, k], and the far capacitance hangs behind the pi-model's
resistance as one more node.

The charges are measured in `leantrace/decks/driver_caps.sp`. A probe copy of the cell names its
internal moving nodes as ports. For each edge of the input and each moving node, one copy forces
that node with a 120 ps ramp up and back down, and holds every other one with a source: the input
and the nodes no deeper than the moving node at their levels after the edge, the deeper nodes at
their levels before it. Each source's charge is integrated over each sixth of the ramp. The
charge of the up ramp less that of the down ramp, over twice the part's voltage, gives the charge
per volt in that part of the swing, and the channel currents cancel because the forced node spends
as long at each voltage on either ramp. The model reads each column of C at its own node's
voltage, straight between the centres of the six parts and flat beyond the end ones.

Because each column of C is taken with its own node forced, charge that MOS devices do not share
reciprocally, such as the channel charge drawn from the output as the input turns a device on,
enters the equation of the node that supplies it.

## Integration and figures

The equations are integrated by TR-BDF2 (`leantrace/drivers/integrate.py`, relative tolerance
1e-6), with a step of at most a twentieth of the input ramp during the ramp and a hundredth of the
span after it. Against a tolerance of 1e-8 with a two-thousandth, the pin delay of nand3_2 into
30 fF moves by less than 0.01 ps (`tests/test_stacks.py::test_tolerance_moves_no_delay`). A run that passes 400,000 evaluations fails with the cell, edge
and load named. The span grows by doubling, at most five times, until the pin has settled within
0.2% of the rail and ten m1 of the slowest sink have passed. The start of each edge is the DC
state: each node relaxes from its switch-level level through 100 ns with 1 fF to ground, so a node
held only by leakage keeps its level.

### The same waveform on every host

The equations were integrated with LSODA through `scipy.integrate.odeint` at a relative tolerance
of 1e-5 until issue 28. LSODA solves its Newton systems through BLAS routines, and OpenBLAS picks
their kernel by the host's processor. Run with `OPENBLAS_CORETYPE=SkylakeX` in a one-off command
against the machine's own kernel, the 138 figures of a21oi_1 at tt, 25 C and 300 um differed in
125; most moved in the last bits, but where the step sequences parted they moved by up to 5e-5 of
the figure (a pi-model sink slew of 677.28 ps by 0.036 ps), enough to change a printed digit. The
CI samples of the wires report run under the two kernel settings differed in two printed slews.
The pi-model's two poles came from LAPACK's eigenvalues and the sink's exponentials and logarithms
from numpy's, whose vector kernels follow the host (`NPY_DISABLE_CPU_FEATURES` moved six of the
138 figures in the last bits), and the bicubic polynomial of each table cell from a BLAS product.

Now each step is taken with Python floats and numpy's elementwise arithmetic, its norms are summed
with math.fsum, and its Newton systems are solved by the fixed-order elimination of
`kernel.solve`. TR-BDF2 is a trapezoidal stage to t + (2 - sqrt 2) h followed by a BDF2 stage to
t + h; it is L-stable, so the cell's fast internal nodes do not hold the step down. The error of
each step is the embedded third-order estimate of Hosea and Shampine, filtered through the Newton
matrix; the Jacobian is taken by forward differences and taken again after a step whose Newton
iteration was slow or that was tried again. Between steps the waveform is the cubic Hermite
polynomial through both ends and their rates. The pi-model's poles are the roots of its quadratic
in closed form, each cell polynomial is summed with math.fsum, and the exponentials and
logarithms come from the C library. `tests/test_integrate.py` holds the integrator against closed
forms and against odeint on the stiff Robertson problem, and runs the mux2_1 test model into a
pi-model, its two-pole and lognormal sinks and the pi-model pin response with and without numpy's
AVX-512 kernels, with every bit equal; the same test fails if the sink's `math.exp` and the
lognormal's logarithms go back to numpy's.

A stage's Newton iteration ends when the estimated distance to its root, from the rate at which
the updates shrink, is within 1% of the step's error tolerance (`NEWTON_TOLERANCE`), so the
iteration adds at most a hundredth to the error that the step control holds. scipy's Radau and
BDF stop at the smaller of 3% and the square root of the relative tolerance: 0.1% at the driver's
1e-6, tighter than this rule, and 3% at the coarse pass's 1e-3. No run was made with another
value; the resistor-driver test against its closed form (within 0.05 ps) is the measure of the
whole. One weakness is
known and not mended yet: where a stage's iteration fails and the Jacobian is taken again at the
step's start, the forward differences are taken against the rate that the last step derived from
its stage equation, not against a fresh evaluation; after an accepted step the Jacobian is taken
against a fresh evaluation. In the wires figures of the five drivers at ss, 150 C and tt, 25 C at
1000 um (a one-off count on 2026-12-24) that path ran about 600 times in some 9,900 Jacobians.
Mending it moves the wires figures in their last digits, so it waits for a change that writes the
wires reports again.

TR-BDF2 is second order where LSODA reaches fifth, so its error builds faster over the steps: at
the old tolerance of 1e-5 the resistor driver into 99 fF missed the closed form by 0.126 ps
(`tests/test_drive.py::test_lumped_load_against_the_closed_form`, limit 0.05 ps), and at 1e-6 it
is within 0.03 ps. On the 138 figures of a21oi_1 at tt, 25 C and 300 um the new integrator moved
the figures from LSODA's by at most 0.074 ps and 0.011 ps at the median. The one-off run that
compared them and timed the model side (one core, references cached: 1.4 s of models and 4.4 s of
figures at ss, 150 C and 1000 um for the five drivers, against 1.3 s and 2.0 s with LSODA) was a
script outside the project, on 2026-12-24.

The pin waveform is sampled on a uniform grid and carried to each sink as the wire study does:
through the two-pole transfer for the pi-model, or convolved with the lognormal whose median is
D2M and whose mean is m1. Each sink pin carries the charge per volt that the sink cell takes up to
its input delay threshold (`leantrace/drivers/pins.py`, with the cell's output free), measured under
input ramps of 50, 100, 250, 500 and 1000 ps and read straight in the logarithm of the ramp. A
slower ramp lets more of the sink's Miller charge in before the threshold. The first pass takes
the 100 ps value, and the second the ramp that the first pass's pi-model sink slew gives. The
first pass serves only its slews, so it leaves D2M out.

The drive currents that the nand3-rise-fall fault swaps are the current into the output held at
the rail it leaves, with the input at the level that drives the edge and the other nodes relaxed.
At tt and 27 C nand3_2 gives 269.0 uA rising and 244.5 uA falling (`tests/test_stacks.py`).
