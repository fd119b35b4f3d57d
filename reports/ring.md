# Ring period and the flattest supply

This report was made by `lean-trace ring --jobs 8` on 2026-12-22 19:35 UTC (ngspice-45 models-sha256 184086ae002ddc80 spiceinit-sha256 861ca1700d18874d). The ring is the 123-stage process-identifier ring: 122 FO4 stages of sky130_fd_sc_hd__inv_1 and one sky130_fd_sc_hd__nor2_1 enable stage, every instance written out. Each point is one ngspice run of the ring beside a prediction from the device fits, made by integrating one loaded stage in time. No prediction is calibrated on a ring run, so every point is unseen.

The worst period error is 5.69% (ss/1.2/0, predicted 110.84 ns, ngspice 117.52 ns) over 336 points. The limit is 10% at every point.

## Flattest supply

For each supply the spread is (max f - min f) / mean f over the temperatures of the run. The flattest supply is the minimum of a cubic through the spreads. It is found from ngspice and from the prediction and printed side by side, and it is not gated.

| Process | From ngspice | From the prediction |
|---|---|---|
| ff | flattest supply 1.598 V (spread 3.34%) | flattest supply 1.616 V (spread 3.53%) |
| ss | flattest supply 1.831 V (spread 0.61%) | flattest supply 1.854 V (spread 0.85%) |
| tt | flattest supply 1.847 V (spread 0.96%) | flattest supply 1.860 V (spread 1.94%) |

## Periods

| Process | Temp (C) | Worst error (%) | At VDD (V) | Period at 1.8 V, ngspice (ns) | Predicted (ns) |
|---|---|---|---|---|---|
| ff | -40 | 2.05 | 1.95 | 18.27 | 17.99 |
| ff | 0 | 4.18 | 1.2 | 18.26 | 18.04 |
| ff | 27 | 3.42 | 1.2 | 18.34 | 17.94 |
| ff | 70 | 0.66 | 1.2 | 18.63 | 18.61 |
| ff | 110 | 3.70 | 1.2 | 19.09 | 18.57 |
| ff | 125 | 3.60 | 1.2 | 19.33 | 18.84 |
| ff | 150 | 3.70 | 1.2 | 19.81 | 19.29 |
| ss | -40 | 1.57 | 1.95 | 24.66 | 24.51 |
| ss | 0 | 5.69 | 1.2 | 24.57 | 24.23 |
| ss | 27 | 2.69 | 1.95 | 24.51 | 24.16 |
| ss | 70 | 2.68 | 1.95 | 24.45 | 23.99 |
| ss | 110 | 2.62 | 1.25 | 24.41 | 23.96 |
| ss | 125 | 2.63 | 1.25 | 24.40 | 23.95 |
| ss | 150 | 2.52 | 1.2 | 24.40 | 23.96 |
| tt | -40 | 1.70 | 1.95 | 20.83 | 20.69 |
| tt | 0 | 2.75 | 1.25 | 20.63 | 20.37 |
| tt | 27 | 3.10 | 1.25 | 20.56 | 20.16 |
| tt | 70 | 2.26 | 1.95 | 20.50 | 20.17 |
| tt | 110 | 3.06 | 1.2 | 20.52 | 20.07 |
| tt | 125 | 3.04 | 1.25 | 20.54 | 20.13 |
| tt | 150 | 2.86 | 1.2 | 20.59 | 20.25 |

## Notes

Points at 150 C lie outside the kit's -40 to 125 C and are extrapolated by its models.

The closed forms (4.9) to (4.12) of Section 4.5.2 give the FO4 stage delay from the same cards and capacitances. Against the ring's mean stage delay in ngspice (the period over 246 edges) their error is 43.8% at the median and 929.3% at worst (ss/1.55/-40), over 288 points. The thesis claims 4 to 5% for its own process. This comparison is printed and gates nothing.

At 48 points the closed form (4.9) is at or past its pole, where the normalised saturation voltage is 1/4 or less, so no delay is given there (first: ff/1.2/-40, pole of (4.9): normalised VDSAT of the pfet device is 0.168, at or below 1/4). The prediction above integrates the stage in time and has no pole.
