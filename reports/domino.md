# Domino delay claim

This report was made by `lean-trace domino --jobs 5` on 2026-12-24 20:46 UTC (ngspice-45 models-sha256 184086ae002ddc80 spiceinit-sha256 861ca1700d18874d). It recomputes on sky130 the comparison of Section 3.9 of the reference thesis (Low-energy deep-submicron CMOS design), whose delay model of conventional wide fan-in domino gates (Section 3.7.3, with the keeper of Section 3.7.1 and the dynamic node capacitance of Section 3.7.2) met its simulations within 6%. The figure is reported and is never a pass mark.

| | Thesis | lean-trace |
|---|---|---|
| Process | 0.13 um | sky130A (L = 0.15 um) |
| Simulator | HSPICE | ngspice 45 |
| Keeper sized at | fast split, 110 C | ff at 110 C and at 150 C |
| Delay judged at | slow split, 110 C | ss at 110 C and at 150 C |
| Input noise for the keeper | 10% of VDD on every input | the same |

Section 3.7.3 defines the delay in two ways. Its text takes "the time between the moment when input is 50% of VDD till when the output reaches 50% of VDD", and (3.17) gives "the total delay for the dynamic node to discharge from VDD to VDD/2". The model computes the second, so the headline error sets it against ngspice's time from the input's 50% crossing to the dynamic node at VDD/2. The error against ngspice's output at its 50% crossing is given beside it. The difference between the two ngspice delays is the output inverter's, which (3.17) leaves out.

The gate sizes are in doc/domino.md. One pulldown switches, with a 100 ps input ramp. The keeper width of (3.10) is built at the kit's narrowest pfet_01v8_hvt, 0.42 um, where it comes out narrower. Capacitances are in fF, times in ps.

| Fan-in | Pulldown | Condition | Keeper sized at | Keeper (3.10) (um) | Keeper built (um) | C_D (3.13) | C_D measured | Model (ps) | ngspice, node at VDD/2 (ps) | Error (%) | ngspice, output (ps) | Error against output (%) |
|---:|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 4 | nfet_01v8_lvt | ss, 110 C | ff, 110 C | 0.0005 | 0.420 | 6.60 | 6.71 | 37.3 | 34.3 | 8.8 | 99.9 | 62.6 |
| 8 | nfet_01v8_lvt | ss, 110 C | ff, 110 C | 0.0010 | 0.420 | 7.98 | 8.09 | 41.4 | 38.5 | 7.8 | 105.9 | 60.9 |
| 16 | nfet_01v8_lvt | ss, 110 C | ff, 110 C | 0.0020 | 0.420 | 10.74 | 10.85 | 48.7 | 45.7 | 6.5 | 117.4 | 58.5 |
| 32 | nfet_01v8_lvt | ss, 110 C | ff, 110 C | 0.0039 | 0.420 | 16.26 | 16.37 | 61.9 | 58.1 | 6.5 | 139.6 | 55.6 |
| 4 | nfet_01v8 | ss, 110 C | ff, 110 C | 0.0001 | 0.420 | 6.86 | 6.97 | 44.1 | 41.8 | 5.3 | 108.4 | 59.4 |
| 8 | nfet_01v8 | ss, 110 C | ff, 110 C | 0.0001 | 0.420 | 8.49 | 8.61 | 48.9 | 46.7 | 4.8 | 116.2 | 57.9 |
| 16 | nfet_01v8 | ss, 110 C | ff, 110 C | 0.0002 | 0.420 | 11.77 | 11.88 | 58.0 | 55.1 | 5.2 | 131.4 | 55.9 |
| 32 | nfet_01v8 | ss, 110 C | ff, 110 C | 0.0005 | 0.420 | 18.32 | 18.43 | 76.3 | 71.8 | 6.3 | 160.8 | 52.6 |
| 4 | nfet_01v8_lvt | ss, 150 C | ff, 150 C | 0.0013 | 0.420 | 6.68 | 6.80 | 38.6 | 35.5 | 8.9 | 99.1 | 61.0 |
| 8 | nfet_01v8_lvt | ss, 150 C | ff, 150 C | 0.0027 | 0.420 | 8.07 | 8.18 | 42.9 | 39.7 | 7.9 | 105.3 | 59.3 |
| 16 | nfet_01v8_lvt | ss, 150 C | ff, 150 C | 0.0054 | 0.420 | 10.83 | 10.95 | 50.3 | 47.2 | 6.6 | 117.2 | 57.1 |
| 32 | nfet_01v8_lvt | ss, 150 C | ff, 150 C | 0.0108 | 0.420 | 16.36 | 16.48 | 64.4 | 60.3 | 6.9 | 139.9 | 53.9 |
| 4 | nfet_01v8 | ss, 150 C | ff, 150 C | 0.0002 | 0.420 | 6.94 | 7.05 | 45.4 | 42.9 | 5.7 | 107.7 | 57.8 |
| 8 | nfet_01v8 | ss, 150 C | ff, 150 C | 0.0004 | 0.420 | 8.58 | 8.69 | 50.4 | 47.9 | 5.2 | 115.7 | 56.4 |
| 16 | nfet_01v8 | ss, 150 C | ff, 150 C | 0.0007 | 0.420 | 11.85 | 11.97 | 60.1 | 56.7 | 5.9 | 131.3 | 54.3 |
| 32 | nfet_01v8 | ss, 150 C | ff, 150 C | 0.0014 | 0.420 | 18.40 | 18.52 | 79.6 | 74.5 | 6.9 | 161.3 | 50.6 |

Against ngspice's time to the dynamic node at VDD/2, which (3.17) computes, the worst error is 8.9% (OR4, nfet_01v8_lvt, ss, 150 C), beside the thesis's 6%.

Against ngspice's output, the worst error is 62.6% (OR4, nfet_01v8_lvt, ss, 110 C).

Section 3.7.1 takes the keeper as linear, which holds while VDD - VDIN stays below the keeper's VDSAT. VDSAT is the VD0 of the pfet_01v8_hvt card at 1.0 um, from which (3.9) scales the keeper.

| Keeper sized at | VDIN (V) | VDD - VDIN (V) | VDSAT, 1.0 um card (V) | Keeper linear |
|---|---:|---:|---:|---|
| ff, 110 C | 1.017 | 0.783 | 0.690 | no |
| ff, 150 C | 1.061 | 0.739 | 0.677 | no |

## Normalised as Figure 3.20

Figure 3.20 plots the delays divided by that of the high-threshold 4-input gate. Here each set is divided by its own OR4 nfet_01v8 gate at the same conditions: the model's delays by the model's, and each ngspice delay by ngspice's.

| Fan-in | Pulldown | Condition | Model, normalised | ngspice node, normalised | Error (%) | ngspice output, normalised | Error against output (%) |
|---:|---|---|---:|---:|---:|---:|---:|
| 4 | nfet_01v8_lvt | ss, 110 C | 0.847 | 0.820 | 3.3 | 0.921 | 8.1 |
| 8 | nfet_01v8_lvt | ss, 110 C | 0.941 | 0.919 | 2.4 | 0.977 | 3.7 |
| 16 | nfet_01v8_lvt | ss, 110 C | 1.105 | 1.092 | 1.2 | 1.083 | 2.0 |
| 32 | nfet_01v8_lvt | ss, 110 C | 1.405 | 1.388 | 1.2 | 1.288 | 9.1 |
| 4 | nfet_01v8 | ss, 110 C | 1.000 | 1.000 | 0.0 | 1.000 | 0.0 |
| 8 | nfet_01v8 | ss, 110 C | 1.110 | 1.115 | 0.5 | 1.072 | 3.6 |
| 16 | nfet_01v8 | ss, 110 C | 1.316 | 1.317 | 0.1 | 1.212 | 8.6 |
| 32 | nfet_01v8 | ss, 110 C | 1.732 | 1.716 | 0.9 | 1.484 | 16.7 |
| 4 | nfet_01v8_lvt | ss, 150 C | 0.851 | 0.826 | 3.0 | 0.920 | 7.6 |
| 8 | nfet_01v8_lvt | ss, 150 C | 0.944 | 0.925 | 2.0 | 0.978 | 3.5 |
| 16 | nfet_01v8_lvt | ss, 150 C | 1.109 | 1.099 | 0.9 | 1.088 | 1.9 |
| 32 | nfet_01v8_lvt | ss, 150 C | 1.419 | 1.403 | 1.2 | 1.299 | 9.3 |
| 4 | nfet_01v8 | ss, 150 C | 1.000 | 1.000 | 0.0 | 1.000 | 0.0 |
| 8 | nfet_01v8 | ss, 150 C | 1.110 | 1.116 | 0.5 | 1.074 | 3.3 |
| 16 | nfet_01v8 | ss, 150 C | 1.323 | 1.321 | 0.1 | 1.219 | 8.5 |
| 32 | nfet_01v8 | ss, 150 C | 1.753 | 1.734 | 1.1 | 1.498 | 17.1 |

Normalised, the worst error is 3.3% (OR4, nfet_01v8_lvt, ss, 110 C) against the dynamic node and 17.1% (OR32, nfet_01v8, ss, 150 C) against the output.
