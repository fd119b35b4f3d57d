# Ring period and the flattest supply

This report was made by `lean-trace ring --jobs 6` on 2026-12-24 20:55 UTC (ngspice-45 models-sha256 184086ae002ddc80 spiceinit-sha256 861ca1700d18874d). The ring is the 123-stage process-identifier ring: 122 FO4 stages of sky130_fd_sc_hd__inv_1 and one sky130_fd_sc_hd__nor2_1 enable stage, every instance written out. Each point is one ngspice run of the ring beside a prediction from the device cards, made by integrating one loaded stage in time. No prediction is calibrated on a ring run, so every point is unseen.

The worst period error is 3.39% (ff/1.95/-40, predicted 15.71 ns, ngspice 16.26 ns) over 336 points. The limit is 10% at every point.

## Flattest supply

For each supply the spread is (max f - min f) / mean f over the temperatures of the run. The flattest supply is the minimum of a cubic through the spreads. It is found from ngspice and from the prediction and printed side by side, and it is not gated.

| Process | From ngspice | From the prediction |
|---|---|---|
| ff | flattest supply 1.598 V (spread 3.34%) | flattest supply 1.603 V (spread 3.38%) |
| ss | flattest supply 1.831 V (spread 0.61%) | flattest supply 1.847 V (spread 0.85%) |
| tt | flattest supply 1.847 V (spread 0.96%) | flattest supply 1.850 V (spread 0.96%) |

## Ring points on left-out cards

No part of the ring's cards (nfet_01v8 at 0.65 um, pfet_01v8_hvt at 1.0 um) is left out or listed in signoff/pending.

## Periods

| Process | Temp (C) | Worst error (%) | At VDD (V) | Period at 1.8 V, ngspice (ns) | Predicted (ns) |
|---|---|---|---|---|---|
| ff | -40 | 3.39 | 1.95 | 18.27 | 17.80 |
| ff | 0 | 2.93 | 1.95 | 18.26 | 17.82 |
| ff | 27 | 2.78 | 1.95 | 18.34 | 17.89 |
| ff | 70 | 2.66 | 1.95 | 18.63 | 18.18 |
| ff | 110 | 2.58 | 1.95 | 19.09 | 18.64 |
| ff | 125 | 2.55 | 1.95 | 19.33 | 18.87 |
| ff | 150 | 2.47 | 1.95 | 19.81 | 19.35 |
| ss | -40 | 1.71 | 1.2 | 24.66 | 24.45 |
| ss | 0 | 2.04 | 1.95 | 24.57 | 24.16 |
| ss | 27 | 1.77 | 1.95 | 24.51 | 24.15 |
| ss | 70 | 1.78 | 1.95 | 24.45 | 24.07 |
| ss | 110 | 1.74 | 1.95 | 24.41 | 24.01 |
| ss | 125 | 1.71 | 1.9 | 24.40 | 24.00 |
| ss | 150 | 1.57 | 1.9 | 24.40 | 24.02 |
| tt | -40 | 2.34 | 1.95 | 20.83 | 20.50 |
| tt | 0 | 2.23 | 1.95 | 20.63 | 20.28 |
| tt | 27 | 2.16 | 1.95 | 20.56 | 20.20 |
| tt | 70 | 2.01 | 1.95 | 20.50 | 20.14 |
| tt | 110 | 1.93 | 1.95 | 20.52 | 20.15 |
| tt | 125 | 1.91 | 1.95 | 20.54 | 20.16 |
| tt | 150 | 1.93 | 1.95 | 20.59 | 20.20 |

## Notes

Points at 150 C lie outside the kit's -40 to 125 C and are extrapolated by its models.

The closed forms (4.9) to (4.12) of Section 4.5.2 give the FO4 stage delay from the same cards and capacitances. Against the ring's mean stage delay in ngspice (the period over 246 edges) their error is 49.8% at the median and 1782.1% at worst (tt/1.25/0), over 319 points. The thesis claims 4 to 5% for its own process. This comparison is printed and gates nothing.

At 17 points the closed form (4.9) is at or past its pole, where the normalised saturation voltage is 1/4 or less, so no delay is given there (first: ff/1.2/-40, pole of (4.9): normalised VDSAT of the pfet device is 0.197, at or below 1/4). The prediction above integrates the stage in time and has no pole.
