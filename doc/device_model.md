# Device model

Each instance (a device at one width and one process corner) has one card that serves every
temperature from -40 to 150 C. The card is a compact form of the BSIM4 equations that the kit's
models use, reduced to the terms that a single width and length need. Its parameters are straight
lines in temperature, so the temperature law of the low-energy deep-submicron CMOS thesis (Section
4.3, equations (4.6) and (4.7)) is part of the card rather than an interpolation between fits. All
voltages are magnitudes, so one card serves an nfet or a pfet, and UT is kT/q at the temperature
asked for.

The table's VTH0, alpha, ID0, lambda and IOFF are not card parameters. They are extracted from the
ngspice sweeps in the meaning that Section 3.6 gives them, and the CSV carries them beside the card.

## Equations

The threshold is (3.2) with a square-root body term, a linear body term, and DIBL that depends on
VSB and on VDS squared. The slope factor falls with body bias and moves with VDS:

    VTH = vt0 + gamma (sqrt(0.8 + VSB) - sqrt(0.8)) + k2 VSB - (eta + eta_body VSB) VDS - eta2 VDS^2
    n   = n0 + n_body (sqrt(0.8) / sqrt(0.8 + VSB) - 1) + n_drain VDS

The overdrive is BSIM4's Vgsteff, which is exponential in weak inversion and equal to VGS - VTH in
strong inversion, so one expression covers weak, moderate and strong inversion with no join:

    Veff = n UT ln(1 + e^(mstar (VGS - VTH) / (n UT))) / (mstar + n e^(log_cdep - (1 - mstar)(VGS - VTH - voff) / (n UT)))

The drain current follows BSIM4's Ids0 with the bulk-charge factor Abulk, vertical-field mobility
degradation, velocity saturation through esat_l (Esat times Leff) and a source-drain resistance
rds_beta (Rds times the prefactor) that falls with Veff:

    Abulk = 1 + sqrt(0.8) / sqrt(0.8 + VSB) (abulk0 + abulk_gate Veff) / (1 + abulk_body VSB)
    mob   = 1 + (ua + uc VSB) F + ub F^2,  F = Veff + 2 (VTH - vt0) + field0
    Idsat = e^log_beta Veff VDSeff (1 - Abulk VDSeff / (2 (Veff + 2 UT))) / (mob (1 + VDSeff / (esat_l mob)))
    Id    = Idsat / (1 + Rds Idsat / VDSeff) CLM DIBL

VDSAT is BSIM4's root of its quadratic in the series resistance and vdsat_lambda, and VDSeff is
BSIM4's smooth minimum of VDS and VDSAT with the width delta. Past saturation the current grows by
channel-length modulation, 1 + pclm ln(1 + (VDS - VDSeff) / (vclm (1 + vclm_gate Veff))), and by
the output-resistance DIBL term, 1 + pdibl (1 + pdibl_body VSB) (VDS - VDSeff) / (vdibl + Veff).

Quantities that must stay positive (n, Abulk, mob, the resistance and the output terms) pass through
a smooth floor, so the card gives a finite positive current at every bias and parameter value the
fit can reach.

## Temperature

Each parameter P of the card is P(T) = P + P_slope (T / 300 K - 1), except the prefactor, which
follows the mobility law (4.6) as log_beta - M ln(T / 300 K). The threshold's slope gives the kappa
of (4.7) as -vt0_slope / 300 K. The card refuses a temperature outside -40 to 150 C.

The kit's models cover -40 to 125 C, so the card's 150 C end is extrapolated, as are the kit's
own currents there.

## Sweeps

One deck a device, corner and temperature holds every sweep, so the models load once. Each
instance is read at its own source terminal with gmin at 1e-18 S.

| Sweep | Training values | Held-out curves |
|---|---|---|
| Id-Vg, VGS 0 to 1.95 V in 10 mV steps | VDS 0.05, 0.1, 0.2, 0.4, 0.9, 1.8 and 1.95 V | VDS 0.15, 0.3, 0.65 and 1.35 V |
| Id-Vd, VDS 0 to 1.95 V in 25 mV steps | VGS 0.45 to 1.95 V in 0.15 V steps | VGS 0.525 to 1.875 V in 0.15 V steps |
| Id-Vg with body bias | VSB 0.3 and 0.6 V at VDS 0.05, 0.2, 0.9 and 1.8 V | VSB 0.15 V at VDS 0.65 V, VSB 0.45 V at VDS 0.3 and 0.65 V |

The held-out curves lie midway between neighbouring training curves, where a card is least held
by its data. Each held-out Id-Vg curve takes a drain voltage between two training curves, each
held-out Id-Vd curve a gate voltage between two, and the body curves a source bias between the body
sweeps (and between zero and the first) at drain voltages that no training curve has. The fit never
reads them.

## Fit

| Step | Rule |
|---|---|
| held-out quarter | a quarter of the training curves' points, drawn with seed 1481, and always the ID0 and IOFF points |
| VTH0 | peak-gm extrapolation on the training points of the VDS = 0.05 V sweep, less 0.025 V |
| training set | every point of the training curves that is not held out, less the body-sweep points more than 0.15 V below VTH0, thinned to every second point in deck order |
| start | a card at the fit temperature nearest 27 C: least squares on log current, then the weighted stage below, 100 residual evaluations each at most |
| joint fit | from that card moved to 300 K with VTH0's slope, every fit temperature at once, the same two stages, 120 residual evaluations each at most |
| second start | a card that misses its own training points above VTH0 by more than 2.5% is fitted again from the fit temperature next nearest 27 C, and the better of the two is kept |
| weighted stage | log residuals above VTH0 - 0.05 V in units of 5% raised to the 8th power, and a plain residual at weight 0.3 below |

The body-sweep points far below threshold are left out of training because the source terminal
there also carries the reverse-biased source-bulk junction current (a flat floor near 1e-14 A,
with a sign change of the source current on the cold corners), which the channel model does not
describe. No judged point is among them. Thinning halves the fit's time, and the held-out figures
did not move on the dense probes that chose the model.

Every stage is the trust-region reflective method with the variables scaled by the Jacobian's
column norms, as scipy's `least_squares` runs it, and its Jacobian comes from forward differences
of each temperature's card. The 31 moved cards of a temperature are evaluated together, as one
array with a row a card, which gives the same numbers as moving one card at a time
(`tests/test_fit.py::test_batched_jacobian_equals_one_card_at_a_time`). Most stages end on
their evaluation bound, so the card is wherever the bounded search stops.

### The same card on every host

A search that stops on its bound carries every last-bit difference of its arithmetic into the
card, and the worst-point errors move in their second decimal. Two sources of such differences
were found on this project's machine (AMD EPYC with AVX-512), each from a one-off run of the
nfet_01v8 ff card of the earlier fit:

| Setting | Current error at -40 C, quarter / curves (%) |
|---|---|
| the machine's own (OPENBLAS_CORETYPE=Haswell, numpy's AVX-512 kernels) | 1.82 / 1.88 |
| numpy held to AVX2 (`NPY_DISABLE_CPU_FEATURES="X86_V4 AVX512_ICL"`) | 1.80 / 1.81 |
| OpenBLAS on its SkylakeX kernels (`OPENBLAS_CORETYPE=SkylakeX`) | 1.96 / 1.78 |

numpy evaluates exp, log, log1p, expm1, arcsin and power with kernels of its own where the host
has AVX-512, and with the C library's functions elsewhere, and the two differ in the last bit.
scipy's `least_squares` forms its steps with OpenBLAS and LAPACK, whose kernels follow the host.
The card's equations are therefore compiled with numba (`leantrace/devices/kernel.py`, no
fast-math), so every transcendental comes from the C library, and the least-squares method is
written out in `leantrace/devices/solver.py` with its QR factorisation, singular value
decomposition and products in compiled loops of fixed order. The measured currents are taken to
logarithms the same way, and so are the IOFF errors in decades. The lines of the temperature law
and of the Table 3.3 extraction (alpha by its least squares on logarithms, lambda by its line) are
summed with math.fsum in `leantrace/devices/lines.py` in place of numpy's polyfit and dot. The
8th power of the weighted stage is formed by products. On the same machine the CI sample was run
twice on the code of commit 7ddf7a6 on 2026-12-24: once by `.ci/run` on a clean clone with the machine's
settings, and once by a one-off command with numpy held to AVX2 and OpenBLAS on SkylakeX together
(`lean-trace devices`, `wires`, `domino` and `keeper --sample ci --jobs 2`, cards fitted afresh).
Its 51 cached cards came out equal to the last bit, its 17 device CSVs byte for byte, and its
device table, wires, domino and keeper reports line for line but for the line that names the
command and the date. `tests/test_card_kernel.py` fits a card twice, once with
numpy's AVX-512 kernels barred, and requires the same bits. The C library itself picks an FMA
variant of exp and log on hosts that have FMA, which every x86-64 host with AVX2 has.

The solver gives scipy's solutions on the test problems of `tests/test_solver.py` to 1e-6, and on
the pfet_01v8 tt card at 27 C its costs after 50, 100 and 200 evaluations were those of scipy to
four digits. A card took 12 to 33 s in `lean-trace devices --jobs 6` on 2026-12-24 (six workers on
the 8-core machine), against 30 to 50 s before.

A card is cached in build/cards/ under the SHA-256 of the fit code, the seed and the numbers of
every sweep table it reads, so each benchmark of one `signoff run` reads a card that was fitted
once. A garbled entry is refused with its file named and fitted again.

## Figures

| Figure | Definition | Limit |
|---|---|---|
| current error | worst relative error at the held-out quarter's points and on the held-out curves with VGS above VTH0 | 5% |
| IOFF error | worst abs(log10(I card / I ngspice)) at VGS = 0 and VDS = 1.8 V, and at VGS = 0 on the held-out Id-Vg curves without body bias | 0.15 decade |

Each figure is the worse of its two parts, the quarter and the curves, and the report gives both.
The same figures at 0, 85 and 125 C, which no fit sees, judge the card's temperature law.

`lean-trace devices --held-out-seed N` draws the quarter with another seed. The cards are fitted
again for that training set, the report names the seed, and nothing is gated. Its results go to
results/seed-N/ unless `--out` is given.

## Table 3.3 parameters

| Parameter | Extraction |
|---|---|
| VTH0 | the fit's VTH0 above |
| ID0 | the ngspice current at VGS = VDS = 1.8 V |
| alpha | least squares of ln(ID / ID0) on ln((VGS - VTH0) / (1.8 V - VTH0)) on the Id-Vg curve at VDS = 1.8 V, for VGS from 1.5 VTH0 (where Section 3.6 starts to use (3.1)) to 1.8 V |
| lambda | a line ID = IDSAT (1 + lambda VDS) through the Id-Vd curve at VGS = 1.8 V from 1.2 to 1.8 V |
| IOFF | the ngspice current at VGS = 0 and VDS = 1.8 V |
| VD0 | 2 IDSAT over the linear slope at the origin of the same Id-Vd curve, the parabola of (3.1) |

The ring's closed forms of Section 4.5.2 take the same extraction from a card's own curves at the
ring's supply and temperature. IOFF is the channel's subthreshold leakage at the source terminal.
Junction leakage and GIDL are not part of it.

The report puts two more columns beside each row: the worst error of (3.1) with the table's
parameters alone on the same held-out points, once over every point above VTH0 and once over those
above 1.5 VTH0 without body bias, where Section 3.6 uses (3.1). (3.1) needs a saturation voltage,
which is taken as VD0 ((VGS - VTH0) / (1.8 V - VTH0))^(alpha / 2), the alpha-power law's own
scaling, and it has no DIBL, body term or subthreshold current. These columns show what the
thesis's form reaches on sky130 and gate nothing. The report also sets the ss, 110 C rows beside
Table 3.3 (slow split, 110 C), and lists every card column that ended on a bound of the fit.
