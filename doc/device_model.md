# Device model

The model is the alpha-power law of the low-energy deep-submicron CMOS thesis (Section 3.6,
equation (3.1)) with the threshold of (3.2) and a weak-inversion branch built on the model
behind (3.6). All voltages are magnitudes, so one card serves an nfet or a pfet. UT is kT/q
at the condition's temperature. Each instance (device, corner, temperature and width) has a
card of its own, written as one CSV row.

## Equations

The threshold carries DIBL, its body dependence and a square-root body term:

    VTH = VTH0 - (eta + eta_body VSB) VDS - eta2 VDS^2 + gamma (sqrt(0.4 + VSB) - sqrt(0.4))

Above the join, the current follows (3.1) on a smooth overdrive. The overdrive has the form of
BSIM4's Vgsteff, which is exponential far below threshold and equal to VGS - VTH - voff far
above it, with n(VSB) = n / (1 + n_body VSB):

    x      = (VGS - VTH - voff) / (alpha n(VSB) UT)
    Veff   = alpha n(VSB) UT ln(1 + e^(mstar x)) / (mstar + e^(log_cdep - (1 - mstar) x))
    VDSAT  = vdsat_k Veff^vdsat_m + vdsat_floor UT
    VDSeff = VDSAT - (a + sqrt(a^2 + 4 smoothing VDSAT)) / 2,  a = VDSAT - VDS - smoothing
    I_up   = B Veff^alpha / (1 + theta Veff + theta2 Veff^2) [1 - (1 - VDSeff/VDSAT)^shape] (1 + lambda VDS)

With shape = 2 the drain factor is the parabola of (3.1). B is solved so that the model equals
ID0 exactly at VGS = VDS = 1.8 V and VSB = 0. The second-order mobility term theta2 (the UB
of BSIM4) was added because pfet_01v8_lvt at L = 0.35 um bends at high VGS in the linear
region, and without it 7 of its 12 table rows missed the current limit (3 with it).

Below the join, weak inversion follows the forward-minus-reverse form, with its own slope
factor n_low(VSB) = n_low / (1 + n_body VSB) and offset voff_low (the Voff of (3.3)):

    I_low = Is [F((VGS - VTH - voff_low) / (n_low UT)) - F((VGS - VTH - voff_low - n_low VDS) / (n_low UT))]
    F(x)  = ln^2(1 + e^(x/2))

The two branches are blended in log current by a smoothstep in VGS - VTH0 from -0.25 to
-0.05 V, so current and its first derivatives in VGS and VDS are continuous. The join lies
wholly below VTH0, because a blend window above VTH0 left 3 to 8% of ripple on the judged
points. Every point judged by the current limit therefore lies on the upper branch, and IOFF
lies on the lower one.

## Fit

| Step | Rule |
|---|---|
| held-out points | a quarter of the points, drawn with seed 1481 from all but the ID0 point, and the IOFF point |
| VTH0 | peak-gm extrapolation on the training points of the VDS = 0.05 V sweep, less 0.025 V; held fixed |
| ID0 | the measured current at VGS = VDS = 1.8 V, VSB = 0 |
| training set | every point not held out, less the body-sweep points more than 0.15 V below VTH0 |
| first stage | lmfit least squares on log current, at most 6000 evaluations |
| second stage | the same on residuals in units of 5% raised to the 8th power above VTH0 - 0.05 V, and a plain residual at weight 0.3 below |

The body-sweep points far below threshold are left out of training because the source
terminal there also carries the reverse-biased source-bulk junction current (a flat floor
near 1e-14 A, with a sign change of the source current on the cold corners), which the
channel model does not describe. No judged point is among them.

The fitted parameters trade against each other (alpha against theta, mstar and log_cdep in
particular), so alpha is the exponent of this card and not a unique device constant. It
ranges from 0.8 to 2.1 over the table, where the thesis's Table 3.3 gives 1.13 to 1.19.

## Temperature law

VTH0 follows (4.7), a straight line in temperature, and ID0 the mobility law (4.6), a power of
absolute temperature, each fitted to the four fits of a device, corner and width. At any other
temperature from -40 to 150 C the two neighbouring fits are moved to the law's VTH0 and ID0 and
blended in log current, linearly in temperature:

    ln I(T) = (1 - w) ln I_below(T) + w ln I_above(T),  w = (T - T_below) / (T_above - T_below)

The fitted parameters trade against each other from one temperature to the next (alpha, theta
and theta2 most of all), so interpolating each parameter on its own gave cards far from both
neighbours. That version missed the ring period by up to 26% at ff, 1.2 V and 0 C, where the
blend misses it by 4%. A temperature outside -40 to 150 C is refused.
