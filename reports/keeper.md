# Keeper sizing

This report was made by `lean-trace keeper --jobs 5` on 2026-12-24 20:46 UTC (ngspice-45 models-sha256 184086ae002ddc80 spiceinit-sha256 861ca1700d18874d). It sizes the keeper of the domino OR gates by the noise criterion of Section 3.7.1 of the reference thesis (Low-energy deep-submicron CMOS design) and sets the model against ngspice. The gates are those of doc/domino.md.

The model takes VDIN, the dynamic node at which the output noise equals the input noise, from ngspice's DC transfer of the output inverter at each corner and temperature. The leakage of each pulldown is its 1.0 um card with the gate at the noise and the drain at VDIN. The keeper current per micron is the pfet_01v8_hvt card of the keeper's own bin, linear in width between the fitted widths of that bin, with the gate at the feedback inverter's output at VDIN from that inverter's DC transfer in the same deck. Section 3.7.1 takes the keeper's VGS at VDD, and the feedback node's few millivolts (the Feedback column) weaken the keeper by 1 to 2% at the stress noises. (3.10) is solved on width, interval by interval between the fitted widths. The closed form (3.9), which takes VGS at VDD and the keeper as linear, is given beside it and is not judged. A keeper whose VDD - VDIN exceeds its VDSAT (the card's VD0 at its width) is flagged, because the linear-keeper assumption then fails.

ngspice holds every gate of a condition in one deck. Each sweep is a transient ramp of 1 ms, slow enough to stand for a DC sweep, from a precharged start set by `.nodeset`. The unity-gain DC noise (UGDN) is the last crossing of output and input over a 0 to 0.9 V ramp in 1 mV steps. The width is a 10-step bisection in the log of the width between 0.42 and 4 um, with `alterparam` and `reset`, after a bracket at both ends. A case that holds at the narrowest keeper or fails at the widest is out of range and is not judged. Widths are in um, voltages in V and currents in nA.

## Keepers sized at 10% of VDD

| Sized at | Fan-in | Pulldown | VDIN | Feedback (mV) | Leakage a pulldown | (3.10) width | (3.9) width | Built | VDSAT | Keeper linear |
|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| ff, 110 C | 4 | nfet_01v8_lvt | 1.0174 | 11.40 | 12.26 | 0.00036 | 0.00038 | 0.420 | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8_lvt | 1.0174 | 11.40 | 12.26 | 0.00073 | 0.00075 | 0.420 | 0.919 | yes |
| ff, 110 C | 16 | nfet_01v8_lvt | 1.0174 | 11.40 | 12.26 | 0.00146 | 0.00150 | 0.420 | 0.919 | yes |
| ff, 110 C | 32 | nfet_01v8_lvt | 1.0174 | 11.40 | 12.26 | 0.00291 | 0.00301 | 0.420 | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8 | 1.0174 | 11.40 | 1.461 | 0.00004 | 0.00004 | 0.420 | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8 | 1.0174 | 11.40 | 1.461 | 0.00009 | 0.00009 | 0.420 | 0.919 | yes |
| ff, 110 C | 16 | nfet_01v8 | 1.0174 | 11.40 | 1.461 | 0.00017 | 0.00018 | 0.420 | 0.919 | yes |
| ff, 110 C | 32 | nfet_01v8 | 1.0174 | 11.40 | 1.461 | 0.00035 | 0.00036 | 0.420 | 0.919 | yes |
| ff, 150 C | 4 | nfet_01v8_lvt | 1.0609 | 12.19 | 32.81 | 0.00099 | 0.00102 | 0.420 | 0.933 | yes |
| ff, 150 C | 8 | nfet_01v8_lvt | 1.0609 | 12.19 | 32.81 | 0.00197 | 0.00203 | 0.420 | 0.933 | yes |
| ff, 150 C | 16 | nfet_01v8_lvt | 1.0609 | 12.19 | 32.81 | 0.00395 | 0.00407 | 0.420 | 0.933 | yes |
| ff, 150 C | 32 | nfet_01v8_lvt | 1.0609 | 12.19 | 32.81 | 0.00789 | 0.00813 | 0.420 | 0.933 | yes |
| ff, 150 C | 4 | nfet_01v8 | 1.0609 | 12.19 | 4.405 | 0.00013 | 0.00014 | 0.420 | 0.933 | yes |
| ff, 150 C | 8 | nfet_01v8 | 1.0609 | 12.19 | 4.405 | 0.00026 | 0.00027 | 0.420 | 0.933 | yes |
| ff, 150 C | 16 | nfet_01v8 | 1.0609 | 12.19 | 4.405 | 0.00053 | 0.00055 | 0.420 | 0.933 | yes |
| ff, 150 C | 32 | nfet_01v8 | 1.0609 | 12.19 | 4.405 | 0.00106 | 0.00109 | 0.420 | 0.933 | yes |

## Unity-gain DC noise of the built gates

The worst error is 0.26% (OR4 nfet_01v8 sized at ff, 110 C, judged at tt, 150 C), against the specification's 5% (keeper_noise_error).

| Condition | Sized at | Fan-in | Pulldown | Keeper | UGDN model | UGDN ngspice | Error (%) | VDD - VDIN | VDSAT | Keeper linear |
|---|---|---:|---|---:|---:|---:|---:|---:|---:|---|
| tt, -40 C | ff, 110 C | 4 | nfet_01v8_lvt | 0.420 | 0.7318 | 0.7322 | 0.06 | 0.988 | 0.768 | no |
| tt, -40 C | ff, 110 C | 8 | nfet_01v8_lvt | 0.420 | 0.6949 | 0.6949 | 0.01 | 0.986 | 0.768 | no |
| tt, -40 C | ff, 110 C | 16 | nfet_01v8_lvt | 0.420 | 0.6633 | 0.6635 | 0.04 | 0.985 | 0.768 | no |
| tt, -40 C | ff, 110 C | 32 | nfet_01v8_lvt | 0.420 | 0.6346 | 0.6348 | 0.03 | 0.983 | 0.768 | no |
| tt, -40 C | ff, 110 C | 4 | nfet_01v8 | 0.420 | 0.8325 | 0.8318 | 0.09 | 0.993 | 0.768 | no |
| tt, -40 C | ff, 110 C | 8 | nfet_01v8 | 0.420 | 0.7872 | 0.7865 | 0.10 | 0.991 | 0.768 | no |
| tt, -40 C | ff, 110 C | 16 | nfet_01v8 | 0.420 | 0.7481 | 0.7481 | 0.01 | 0.989 | 0.768 | no |
| tt, -40 C | ff, 110 C | 32 | nfet_01v8 | 0.420 | 0.7137 | 0.7138 | 0.02 | 0.987 | 0.768 | no |
| tt, -40 C | ff, 150 C | 4 | nfet_01v8_lvt | 0.420 | 0.7318 | 0.7322 | 0.06 | 0.988 | 0.768 | no |
| tt, -40 C | ff, 150 C | 8 | nfet_01v8_lvt | 0.420 | 0.6949 | 0.6949 | 0.01 | 0.986 | 0.768 | no |
| tt, -40 C | ff, 150 C | 16 | nfet_01v8_lvt | 0.420 | 0.6633 | 0.6635 | 0.04 | 0.985 | 0.768 | no |
| tt, -40 C | ff, 150 C | 32 | nfet_01v8_lvt | 0.420 | 0.6346 | 0.6348 | 0.03 | 0.983 | 0.768 | no |
| tt, -40 C | ff, 150 C | 4 | nfet_01v8 | 0.420 | 0.8325 | 0.8318 | 0.09 | 0.993 | 0.768 | no |
| tt, -40 C | ff, 150 C | 8 | nfet_01v8 | 0.420 | 0.7872 | 0.7865 | 0.10 | 0.991 | 0.768 | no |
| tt, -40 C | ff, 150 C | 16 | nfet_01v8 | 0.420 | 0.7481 | 0.7481 | 0.01 | 0.989 | 0.768 | no |
| tt, -40 C | ff, 150 C | 32 | nfet_01v8 | 0.420 | 0.7137 | 0.7138 | 0.02 | 0.987 | 0.768 | no |
| tt, 110 C | ff, 110 C | 4 | nfet_01v8_lvt | 0.420 | 0.6660 | 0.6659 | 0.02 | 0.875 | 0.897 | yes |
| tt, 110 C | ff, 110 C | 8 | nfet_01v8_lvt | 0.420 | 0.6142 | 0.6143 | 0.01 | 0.872 | 0.897 | yes |
| tt, 110 C | ff, 110 C | 16 | nfet_01v8_lvt | 0.420 | 0.5685 | 0.5687 | 0.03 | 0.869 | 0.897 | yes |
| tt, 110 C | ff, 110 C | 32 | nfet_01v8_lvt | 0.420 | 0.5259 | 0.5261 | 0.03 | 0.866 | 0.897 | yes |
| tt, 110 C | ff, 110 C | 4 | nfet_01v8 | 0.420 | 0.7696 | 0.7685 | 0.14 | 0.882 | 0.897 | yes |
| tt, 110 C | ff, 110 C | 8 | nfet_01v8 | 0.420 | 0.7106 | 0.7099 | 0.10 | 0.878 | 0.897 | yes |
| tt, 110 C | ff, 110 C | 16 | nfet_01v8 | 0.420 | 0.6594 | 0.6591 | 0.04 | 0.875 | 0.897 | yes |
| tt, 110 C | ff, 110 C | 32 | nfet_01v8 | 0.420 | 0.6134 | 0.6134 | 0.00 | 0.872 | 0.897 | yes |
| tt, 110 C | ff, 150 C | 4 | nfet_01v8_lvt | 0.420 | 0.6660 | 0.6659 | 0.02 | 0.875 | 0.897 | yes |
| tt, 110 C | ff, 150 C | 8 | nfet_01v8_lvt | 0.420 | 0.6142 | 0.6143 | 0.01 | 0.872 | 0.897 | yes |
| tt, 110 C | ff, 150 C | 16 | nfet_01v8_lvt | 0.420 | 0.5685 | 0.5687 | 0.03 | 0.869 | 0.897 | yes |
| tt, 110 C | ff, 150 C | 32 | nfet_01v8_lvt | 0.420 | 0.5259 | 0.5261 | 0.03 | 0.866 | 0.897 | yes |
| tt, 110 C | ff, 150 C | 4 | nfet_01v8 | 0.420 | 0.7696 | 0.7685 | 0.14 | 0.882 | 0.897 | yes |
| tt, 110 C | ff, 150 C | 8 | nfet_01v8 | 0.420 | 0.7106 | 0.7099 | 0.10 | 0.878 | 0.897 | yes |
| tt, 110 C | ff, 150 C | 16 | nfet_01v8 | 0.420 | 0.6594 | 0.6591 | 0.04 | 0.875 | 0.897 | yes |
| tt, 110 C | ff, 150 C | 32 | nfet_01v8 | 0.420 | 0.6134 | 0.6134 | 0.00 | 0.872 | 0.897 | yes |
| tt, 150 C | ff, 110 C | 4 | nfet_01v8_lvt | 0.420 | 0.6519 | 0.6506 | 0.19 | 0.844 | 0.936 | yes |
| tt, 150 C | ff, 110 C | 8 | nfet_01v8_lvt | 0.420 | 0.5956 | 0.5948 | 0.13 | 0.840 | 0.936 | yes |
| tt, 150 C | ff, 110 C | 16 | nfet_01v8_lvt | 0.420 | 0.5457 | 0.5451 | 0.11 | 0.837 | 0.936 | yes |
| tt, 150 C | ff, 110 C | 32 | nfet_01v8_lvt | 0.420 | 0.4990 | 0.4985 | 0.10 | 0.833 | 0.936 | yes |
| tt, 150 C | ff, 110 C | 4 | nfet_01v8 | 0.420 | 0.7571 | 0.7551 | 0.26 | 0.851 | 0.936 | yes |
| tt, 150 C | ff, 110 C | 8 | nfet_01v8 | 0.420 | 0.6941 | 0.6927 | 0.21 | 0.847 | 0.936 | yes |
| tt, 150 C | ff, 110 C | 16 | nfet_01v8 | 0.420 | 0.6391 | 0.6382 | 0.14 | 0.843 | 0.936 | yes |
| tt, 150 C | ff, 110 C | 32 | nfet_01v8 | 0.420 | 0.5893 | 0.5887 | 0.10 | 0.840 | 0.936 | yes |
| tt, 150 C | ff, 150 C | 4 | nfet_01v8_lvt | 0.420 | 0.6519 | 0.6506 | 0.19 | 0.844 | 0.936 | yes |
| tt, 150 C | ff, 150 C | 8 | nfet_01v8_lvt | 0.420 | 0.5956 | 0.5948 | 0.13 | 0.840 | 0.936 | yes |
| tt, 150 C | ff, 150 C | 16 | nfet_01v8_lvt | 0.420 | 0.5457 | 0.5451 | 0.11 | 0.837 | 0.936 | yes |
| tt, 150 C | ff, 150 C | 32 | nfet_01v8_lvt | 0.420 | 0.4990 | 0.4985 | 0.10 | 0.833 | 0.936 | yes |
| tt, 150 C | ff, 150 C | 4 | nfet_01v8 | 0.420 | 0.7571 | 0.7551 | 0.26 | 0.851 | 0.936 | yes |
| tt, 150 C | ff, 150 C | 8 | nfet_01v8 | 0.420 | 0.6941 | 0.6927 | 0.21 | 0.847 | 0.936 | yes |
| tt, 150 C | ff, 150 C | 16 | nfet_01v8 | 0.420 | 0.6391 | 0.6382 | 0.14 | 0.843 | 0.936 | yes |
| tt, 150 C | ff, 150 C | 32 | nfet_01v8 | 0.420 | 0.5893 | 0.5887 | 0.10 | 0.840 | 0.936 | yes |
| ss, -40 C | ff, 110 C | 4 | nfet_01v8_lvt | 0.420 | 0.7800 | 0.7807 | 0.09 | 0.992 | 0.709 | no |
| ss, -40 C | ff, 110 C | 8 | nfet_01v8_lvt | 0.420 | 0.7447 | 0.7455 | 0.10 | 0.991 | 0.709 | no |
| ss, -40 C | ff, 110 C | 16 | nfet_01v8_lvt | 0.420 | 0.7142 | 0.7149 | 0.10 | 0.989 | 0.709 | no |
| ss, -40 C | ff, 110 C | 32 | nfet_01v8_lvt | 0.420 | 0.6864 | 0.6869 | 0.07 | 0.988 | 0.709 | no |
| ss, -40 C | ff, 110 C | 4 | nfet_01v8 | 0.420 | 0.8656 | 0.8652 | 0.05 | 0.996 | 0.709 | no |
| ss, -40 C | ff, 110 C | 8 | nfet_01v8 | 0.420 | 0.8219 | 0.8217 | 0.03 | 0.994 | 0.709 | no |
| ss, -40 C | ff, 110 C | 16 | nfet_01v8 | 0.420 | 0.7832 | 0.7834 | 0.02 | 0.992 | 0.709 | no |
| ss, -40 C | ff, 110 C | 32 | nfet_01v8 | 0.420 | 0.7483 | 0.7486 | 0.04 | 0.991 | 0.709 | no |
| ss, -40 C | ff, 150 C | 4 | nfet_01v8_lvt | 0.420 | 0.7800 | 0.7807 | 0.09 | 0.992 | 0.709 | no |
| ss, -40 C | ff, 150 C | 8 | nfet_01v8_lvt | 0.420 | 0.7447 | 0.7455 | 0.10 | 0.991 | 0.709 | no |
| ss, -40 C | ff, 150 C | 16 | nfet_01v8_lvt | 0.420 | 0.7142 | 0.7149 | 0.10 | 0.989 | 0.709 | no |
| ss, -40 C | ff, 150 C | 32 | nfet_01v8_lvt | 0.420 | 0.6864 | 0.6869 | 0.07 | 0.988 | 0.709 | no |
| ss, -40 C | ff, 150 C | 4 | nfet_01v8 | 0.420 | 0.8656 | 0.8652 | 0.05 | 0.996 | 0.709 | no |
| ss, -40 C | ff, 150 C | 8 | nfet_01v8 | 0.420 | 0.8219 | 0.8217 | 0.03 | 0.994 | 0.709 | no |
| ss, -40 C | ff, 150 C | 16 | nfet_01v8 | 0.420 | 0.7832 | 0.7834 | 0.02 | 0.992 | 0.709 | no |
| ss, -40 C | ff, 150 C | 32 | nfet_01v8 | 0.420 | 0.7483 | 0.7486 | 0.04 | 0.991 | 0.709 | no |
| ss, 110 C | ff, 110 C | 4 | nfet_01v8_lvt | 0.420 | 0.7125 | 0.7125 | 0.00 | 0.888 | 0.852 | no |
| ss, 110 C | ff, 110 C | 8 | nfet_01v8_lvt | 0.420 | 0.6627 | 0.6630 | 0.04 | 0.885 | 0.852 | no |
| ss, 110 C | ff, 110 C | 16 | nfet_01v8_lvt | 0.420 | 0.6181 | 0.6184 | 0.05 | 0.883 | 0.852 | no |
| ss, 110 C | ff, 110 C | 32 | nfet_01v8_lvt | 0.420 | 0.5761 | 0.5763 | 0.04 | 0.881 | 0.852 | no |
| ss, 110 C | ff, 110 C | 4 | nfet_01v8 | 0.420 | 0.7832 | 0.7823 | 0.11 | 0.891 | 0.852 | no |
| ss, 110 C | ff, 110 C | 8 | nfet_01v8 | 0.420 | 0.7263 | 0.7258 | 0.07 | 0.889 | 0.852 | no |
| ss, 110 C | ff, 110 C | 16 | nfet_01v8 | 0.420 | 0.6772 | 0.6769 | 0.03 | 0.886 | 0.852 | no |
| ss, 110 C | ff, 110 C | 32 | nfet_01v8 | 0.420 | 0.6332 | 0.6332 | 0.01 | 0.884 | 0.852 | no |
| ss, 110 C | ff, 150 C | 4 | nfet_01v8_lvt | 0.420 | 0.7125 | 0.7125 | 0.00 | 0.888 | 0.852 | no |
| ss, 110 C | ff, 150 C | 8 | nfet_01v8_lvt | 0.420 | 0.6627 | 0.6630 | 0.04 | 0.885 | 0.852 | no |
| ss, 110 C | ff, 150 C | 16 | nfet_01v8_lvt | 0.420 | 0.6181 | 0.6184 | 0.05 | 0.883 | 0.852 | no |
| ss, 110 C | ff, 150 C | 32 | nfet_01v8_lvt | 0.420 | 0.5761 | 0.5763 | 0.04 | 0.881 | 0.852 | no |
| ss, 110 C | ff, 150 C | 4 | nfet_01v8 | 0.420 | 0.7832 | 0.7823 | 0.11 | 0.891 | 0.852 | no |
| ss, 110 C | ff, 150 C | 8 | nfet_01v8 | 0.420 | 0.7263 | 0.7258 | 0.07 | 0.889 | 0.852 | no |
| ss, 110 C | ff, 150 C | 16 | nfet_01v8 | 0.420 | 0.6772 | 0.6769 | 0.03 | 0.886 | 0.852 | no |
| ss, 110 C | ff, 150 C | 32 | nfet_01v8 | 0.420 | 0.6332 | 0.6332 | 0.01 | 0.884 | 0.852 | no |
| ss, 150 C | ff, 110 C | 4 | nfet_01v8_lvt | 0.420 | 0.6976 | 0.6966 | 0.15 | 0.858 | 0.886 | yes |
| ss, 150 C | ff, 110 C | 8 | nfet_01v8_lvt | 0.420 | 0.6434 | 0.6429 | 0.08 | 0.855 | 0.886 | yes |
| ss, 150 C | ff, 110 C | 16 | nfet_01v8_lvt | 0.420 | 0.5946 | 0.5943 | 0.05 | 0.852 | 0.886 | yes |
| ss, 150 C | ff, 110 C | 32 | nfet_01v8_lvt | 0.420 | 0.5485 | 0.5482 | 0.05 | 0.850 | 0.886 | yes |
| ss, 150 C | ff, 110 C | 4 | nfet_01v8 | 0.420 | 0.7659 | 0.7643 | 0.22 | 0.861 | 0.886 | yes |
| ss, 150 C | ff, 110 C | 8 | nfet_01v8 | 0.420 | 0.7058 | 0.7046 | 0.17 | 0.858 | 0.886 | yes |
| ss, 150 C | ff, 110 C | 16 | nfet_01v8 | 0.420 | 0.6535 | 0.6527 | 0.12 | 0.855 | 0.886 | yes |
| ss, 150 C | ff, 110 C | 32 | nfet_01v8 | 0.420 | 0.6065 | 0.6059 | 0.10 | 0.853 | 0.886 | yes |
| ss, 150 C | ff, 150 C | 4 | nfet_01v8_lvt | 0.420 | 0.6976 | 0.6966 | 0.15 | 0.858 | 0.886 | yes |
| ss, 150 C | ff, 150 C | 8 | nfet_01v8_lvt | 0.420 | 0.6434 | 0.6429 | 0.08 | 0.855 | 0.886 | yes |
| ss, 150 C | ff, 150 C | 16 | nfet_01v8_lvt | 0.420 | 0.5946 | 0.5943 | 0.05 | 0.852 | 0.886 | yes |
| ss, 150 C | ff, 150 C | 32 | nfet_01v8_lvt | 0.420 | 0.5485 | 0.5482 | 0.05 | 0.850 | 0.886 | yes |
| ss, 150 C | ff, 150 C | 4 | nfet_01v8 | 0.420 | 0.7659 | 0.7643 | 0.22 | 0.861 | 0.886 | yes |
| ss, 150 C | ff, 150 C | 8 | nfet_01v8 | 0.420 | 0.7058 | 0.7046 | 0.17 | 0.858 | 0.886 | yes |
| ss, 150 C | ff, 150 C | 16 | nfet_01v8 | 0.420 | 0.6535 | 0.6527 | 0.12 | 0.855 | 0.886 | yes |
| ss, 150 C | ff, 150 C | 32 | nfet_01v8 | 0.420 | 0.6065 | 0.6059 | 0.10 | 0.853 | 0.886 | yes |
| ff, -40 C | ff, 110 C | 4 | nfet_01v8_lvt | 0.420 | 0.6766 | 0.6763 | 0.04 | 0.965 | 0.821 | no |
| ff, -40 C | ff, 110 C | 8 | nfet_01v8_lvt | 0.420 | 0.6376 | 0.6373 | 0.05 | 0.962 | 0.821 | no |
| ff, -40 C | ff, 110 C | 16 | nfet_01v8_lvt | 0.420 | 0.6045 | 0.6046 | 0.01 | 0.960 | 0.821 | no |
| ff, -40 C | ff, 110 C | 32 | nfet_01v8_lvt | 0.420 | 0.5747 | 0.5749 | 0.02 | 0.957 | 0.821 | no |
| ff, -40 C | ff, 110 C | 4 | nfet_01v8 | 0.420 | 0.7993 | 0.7985 | 0.11 | 0.975 | 0.821 | no |
| ff, -40 C | ff, 110 C | 8 | nfet_01v8 | 0.420 | 0.7536 | 0.7531 | 0.08 | 0.971 | 0.821 | no |
| ff, -40 C | ff, 110 C | 16 | nfet_01v8 | 0.420 | 0.7148 | 0.7143 | 0.07 | 0.968 | 0.821 | no |
| ff, -40 C | ff, 110 C | 32 | nfet_01v8 | 0.420 | 0.6809 | 0.6809 | 0.00 | 0.966 | 0.821 | no |
| ff, -40 C | ff, 150 C | 4 | nfet_01v8_lvt | 0.420 | 0.6766 | 0.6763 | 0.04 | 0.965 | 0.821 | no |
| ff, -40 C | ff, 150 C | 8 | nfet_01v8_lvt | 0.420 | 0.6376 | 0.6373 | 0.05 | 0.962 | 0.821 | no |
| ff, -40 C | ff, 150 C | 16 | nfet_01v8_lvt | 0.420 | 0.6045 | 0.6046 | 0.01 | 0.960 | 0.821 | no |
| ff, -40 C | ff, 150 C | 32 | nfet_01v8_lvt | 0.420 | 0.5747 | 0.5749 | 0.02 | 0.957 | 0.821 | no |
| ff, -40 C | ff, 150 C | 4 | nfet_01v8 | 0.420 | 0.7993 | 0.7985 | 0.11 | 0.975 | 0.821 | no |
| ff, -40 C | ff, 150 C | 8 | nfet_01v8 | 0.420 | 0.7536 | 0.7531 | 0.08 | 0.971 | 0.821 | no |
| ff, -40 C | ff, 150 C | 16 | nfet_01v8 | 0.420 | 0.7148 | 0.7143 | 0.07 | 0.968 | 0.821 | no |
| ff, -40 C | ff, 150 C | 32 | nfet_01v8 | 0.420 | 0.6809 | 0.6809 | 0.00 | 0.966 | 0.821 | no |
| ff, 110 C | ff, 110 C | 4 | nfet_01v8_lvt | 0.420 | 0.6046 | 0.6041 | 0.08 | 0.849 | 0.919 | yes |
| ff, 110 C | ff, 110 C | 8 | nfet_01v8_lvt | 0.420 | 0.5512 | 0.5510 | 0.04 | 0.844 | 0.919 | yes |
| ff, 110 C | ff, 110 C | 16 | nfet_01v8_lvt | 0.420 | 0.5046 | 0.5046 | 0.00 | 0.839 | 0.919 | yes |
| ff, 110 C | ff, 110 C | 32 | nfet_01v8_lvt | 0.420 | 0.4614 | 0.4615 | 0.02 | 0.834 | 0.919 | yes |
| ff, 110 C | ff, 110 C | 4 | nfet_01v8 | 0.420 | 0.7510 | 0.7505 | 0.07 | 0.863 | 0.919 | yes |
| ff, 110 C | ff, 110 C | 8 | nfet_01v8 | 0.420 | 0.6904 | 0.6901 | 0.05 | 0.857 | 0.919 | yes |
| ff, 110 C | ff, 110 C | 16 | nfet_01v8 | 0.420 | 0.6372 | 0.6372 | 0.01 | 0.852 | 0.919 | yes |
| ff, 110 C | ff, 110 C | 32 | nfet_01v8 | 0.420 | 0.5890 | 0.5891 | 0.02 | 0.847 | 0.919 | yes |
| ff, 110 C | ff, 150 C | 4 | nfet_01v8_lvt | 0.420 | 0.6046 | 0.6041 | 0.08 | 0.849 | 0.919 | yes |
| ff, 110 C | ff, 150 C | 8 | nfet_01v8_lvt | 0.420 | 0.5512 | 0.5510 | 0.04 | 0.844 | 0.919 | yes |
| ff, 110 C | ff, 150 C | 16 | nfet_01v8_lvt | 0.420 | 0.5046 | 0.5046 | 0.00 | 0.839 | 0.919 | yes |
| ff, 110 C | ff, 150 C | 32 | nfet_01v8_lvt | 0.420 | 0.4614 | 0.4615 | 0.02 | 0.834 | 0.919 | yes |
| ff, 110 C | ff, 150 C | 4 | nfet_01v8 | 0.420 | 0.7510 | 0.7505 | 0.07 | 0.863 | 0.919 | yes |
| ff, 110 C | ff, 150 C | 8 | nfet_01v8 | 0.420 | 0.6904 | 0.6901 | 0.05 | 0.857 | 0.919 | yes |
| ff, 110 C | ff, 150 C | 16 | nfet_01v8 | 0.420 | 0.6372 | 0.6372 | 0.01 | 0.852 | 0.919 | yes |
| ff, 110 C | ff, 150 C | 32 | nfet_01v8 | 0.420 | 0.5890 | 0.5891 | 0.02 | 0.847 | 0.919 | yes |
| ff, 150 C | ff, 110 C | 4 | nfet_01v8_lvt | 0.420 | 0.5882 | 0.5875 | 0.12 | 0.819 | 0.933 | yes |
| ff, 150 C | ff, 110 C | 8 | nfet_01v8_lvt | 0.420 | 0.5307 | 0.5303 | 0.07 | 0.813 | 0.933 | yes |
| ff, 150 C | ff, 110 C | 16 | nfet_01v8_lvt | 0.420 | 0.4800 | 0.4798 | 0.03 | 0.807 | 0.933 | yes |
| ff, 150 C | ff, 110 C | 32 | nfet_01v8_lvt | 0.420 | 0.4326 | 0.4327 | 0.01 | 0.802 | 0.933 | yes |
| ff, 150 C | ff, 110 C | 4 | nfet_01v8 | 0.420 | 0.7404 | 0.7402 | 0.02 | 0.835 | 0.933 | yes |
| ff, 150 C | ff, 110 C | 8 | nfet_01v8 | 0.420 | 0.6754 | 0.6753 | 0.02 | 0.828 | 0.933 | yes |
| ff, 150 C | ff, 110 C | 16 | nfet_01v8 | 0.420 | 0.6179 | 0.6180 | 0.01 | 0.822 | 0.933 | yes |
| ff, 150 C | ff, 110 C | 32 | nfet_01v8 | 0.420 | 0.5653 | 0.5655 | 0.03 | 0.817 | 0.933 | yes |
| ff, 150 C | ff, 150 C | 4 | nfet_01v8_lvt | 0.420 | 0.5882 | 0.5875 | 0.12 | 0.819 | 0.933 | yes |
| ff, 150 C | ff, 150 C | 8 | nfet_01v8_lvt | 0.420 | 0.5307 | 0.5303 | 0.07 | 0.813 | 0.933 | yes |
| ff, 150 C | ff, 150 C | 16 | nfet_01v8_lvt | 0.420 | 0.4800 | 0.4798 | 0.03 | 0.807 | 0.933 | yes |
| ff, 150 C | ff, 150 C | 32 | nfet_01v8_lvt | 0.420 | 0.4326 | 0.4327 | 0.01 | 0.802 | 0.933 | yes |
| ff, 150 C | ff, 150 C | 4 | nfet_01v8 | 0.420 | 0.7404 | 0.7402 | 0.02 | 0.835 | 0.933 | yes |
| ff, 150 C | ff, 150 C | 8 | nfet_01v8 | 0.420 | 0.6754 | 0.6753 | 0.02 | 0.828 | 0.933 | yes |
| ff, 150 C | ff, 150 C | 16 | nfet_01v8 | 0.420 | 0.6179 | 0.6180 | 0.01 | 0.822 | 0.933 | yes |
| ff, 150 C | ff, 150 C | 32 | nfet_01v8 | 0.420 | 0.5653 | 0.5655 | 0.03 | 0.817 | 0.933 | yes |

## Keeper width at the stress noises

34 of 112 cases lie in range. The worst error is 1.92% (OR8 nfet_01v8_lvt at 0.6 V, ff, 150 C), against the specification's 5% (keeper_width_error). With the keeper's gate at 0, as Section 3.7.1 takes it, the worst error would be 5.96%, and with the closed form (3.9) 33.9%.

| Condition | Fan-in | Pulldown | Noise | VDIN | Feedback (mV) | Model | Gate at 0 | (3.9) | ngspice | Error (%) | Gate at 0 error (%) | (3.9) error (%) | VDSAT | Keeper linear |
|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| ff, 110 C | 4 | nfet_01v8_lvt | 0.4 | 0.9727 | 17.30 | 0.0187 | 0.0184 | 0.0193 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8_lvt | 0.45 | 0.9671 | 18.24 | 0.0435 | 0.0427 | 0.0450 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8_lvt | 0.5 | 0.9617 | 19.18 | 0.0977 | 0.0958 | 0.1010 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8_lvt | 0.55 | 0.9566 | 20.14 | 0.2064 | 0.2021 | 0.2132 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8_lvt | 0.6 | 0.9516 | 21.13 | 0.3976 | 0.3890 | 0.4107 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8_lvt | 0.65 | 0.9466 | 22.16 | 0.7650 | 0.7385 | 0.9999 | 0.7702 | 0.67 | 4.12 | 29.8 | 0.781 | no |
| ff, 110 C | 4 | nfet_01v8_lvt | 0.7 | 0.9417 | 23.23 | 1.3592 | 1.3268 | 1.5943 | 1.3680 | 0.64 | 3.01 | 16.5 | 0.693 | no |
| ff, 110 C | 8 | nfet_01v8_lvt | 0.4 | 0.9727 | 17.30 | 0.0374 | 0.0368 | 0.0387 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8_lvt | 0.45 | 0.9671 | 18.24 | 0.0870 | 0.0854 | 0.0899 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8_lvt | 0.5 | 0.9617 | 19.18 | 0.1955 | 0.1917 | 0.2019 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8_lvt | 0.55 | 0.9566 | 20.14 | 0.4127 | 0.4042 | 0.4264 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8_lvt | 0.6 | 0.9516 | 21.13 | 0.9995 | 0.9834 | 1.1497 | 1.0008 | 0.12 | 1.74 | 14.9 | 0.680 | no |
| ff, 110 C | 8 | nfet_01v8_lvt | 0.65 | 0.9466 | 22.16 | 1.7679 | 1.7259 | 2.0570 | 1.7697 | 0.11 | 2.48 | 16.2 | 0.697 | no |
| ff, 110 C | 8 | nfet_01v8_lvt | 0.7 | 0.9417 | 23.23 | 2.8087 | 2.7393 | 3.3141 | 2.8158 | 0.25 | 2.72 | 17.7 | 0.698 | no |
| ff, 110 C | 16 | nfet_01v8_lvt | 0.4 | 0.9727 | 17.30 | 0.0748 | 0.0735 | 0.0773 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 16 | nfet_01v8_lvt | 0.45 | 0.9671 | 18.24 | 0.1741 | 0.1708 | 0.1798 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 16 | nfet_01v8_lvt | 0.5 | 0.9617 | 19.18 | 0.3909 | 0.3833 | 0.4039 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 16 | nfet_01v8_lvt | 0.55 | 0.9566 | 20.14 | 1.0265 | 1.0060 | 1.1890 | 1.0276 | 0.11 | 2.10 | 15.7 | 0.690 | no |
| ff, 110 C | 16 | nfet_01v8_lvt | 0.6 | 0.9516 | 21.13 | 2.0613 | 2.0166 | 2.3695 | 2.0555 | 0.28 | 1.89 | 15.3 | 0.699 | no |
| ff, 110 C | 16 | nfet_01v8_lvt | 0.65 | 0.9466 | 22.16 | 4.3194 | 4.2102 | 4.6824 | out of range: fails at 4 um, so its width lies above the range | none | none | none | 0.759 | no |
| ff, 110 C | 16 | nfet_01v8_lvt | 0.7 | 0.9417 | 23.23 | 6.7554 | 6.5762 | 7.3388 | out of range: fails at 4 um, so its width lies above the range | none | none | none | 0.759 | no |
| ff, 110 C | 32 | nfet_01v8_lvt | 0.4 | 0.9727 | 17.30 | 0.1497 | 0.1470 | 0.1546 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 32 | nfet_01v8_lvt | 0.45 | 0.9671 | 18.24 | 0.3481 | 0.3416 | 0.3596 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 32 | nfet_01v8_lvt | 0.5 | 0.9617 | 19.18 | 0.9891 | 0.9453 | 1.1180 | 0.9812 | 0.80 | 3.66 | 13.9 | 0.673 | no |
| ff, 110 C | 32 | nfet_01v8_lvt | 0.55 | 0.9566 | 20.14 | 2.1396 | 2.0952 | 2.4494 | 2.1291 | 0.49 | 1.59 | 15.0 | 0.699 | no |
| ff, 110 C | 32 | nfet_01v8_lvt | 0.6 | 0.9516 | 21.13 | 4.9861 | 4.8661 | 5.3935 | out of range: fails at 4 um, so its width lies above the range | none | none | none | 0.759 | no |
| ff, 110 C | 32 | nfet_01v8_lvt | 0.65 | 0.9466 | 22.16 | 8.6389 | 8.4205 | 9.3648 | out of range: fails at 4 um, so its width lies above the range | none | none | none | 0.759 | no |
| ff, 110 C | 32 | nfet_01v8_lvt | 0.7 | 0.9417 | 23.23 | 13.5107 | 13.1524 | 14.6776 | out of range: fails at 4 um, so its width lies above the range | none | none | none | 0.759 | no |
| ff, 110 C | 4 | nfet_01v8 | 0.4 | 0.9727 | 17.30 | 0.0023 | 0.0022 | 0.0024 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8 | 0.45 | 0.9671 | 18.24 | 0.0055 | 0.0054 | 0.0057 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8 | 0.5 | 0.9617 | 19.18 | 0.0128 | 0.0125 | 0.0132 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8 | 0.55 | 0.9566 | 20.14 | 0.0288 | 0.0282 | 0.0298 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8 | 0.6 | 0.9516 | 21.13 | 0.0618 | 0.0605 | 0.0638 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8 | 0.65 | 0.9466 | 22.16 | 0.1249 | 0.1220 | 0.1290 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8 | 0.7 | 0.9417 | 23.23 | 0.2360 | 0.2304 | 0.2437 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8 | 0.4 | 0.9727 | 17.30 | 0.0046 | 0.0045 | 0.0047 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8 | 0.45 | 0.9671 | 18.24 | 0.0109 | 0.0107 | 0.0113 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8 | 0.5 | 0.9617 | 19.18 | 0.0256 | 0.0251 | 0.0264 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8 | 0.55 | 0.9566 | 20.14 | 0.0576 | 0.0564 | 0.0595 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8 | 0.6 | 0.9516 | 21.13 | 0.1236 | 0.1209 | 0.1277 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8 | 0.65 | 0.9466 | 22.16 | 0.2498 | 0.2441 | 0.2580 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8 | 0.7 | 0.9417 | 23.23 | 0.4725 | 0.4611 | 0.4879 | 0.4746 | 0.44 | 2.83 | 2.8 | 0.922 | yes |
| ff, 110 C | 16 | nfet_01v8 | 0.4 | 0.9727 | 17.30 | 0.0091 | 0.0090 | 0.0094 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 16 | nfet_01v8 | 0.45 | 0.9671 | 18.24 | 0.0219 | 0.0215 | 0.0226 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 16 | nfet_01v8 | 0.5 | 0.9617 | 19.18 | 0.0512 | 0.0502 | 0.0529 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 16 | nfet_01v8 | 0.55 | 0.9566 | 20.14 | 0.1153 | 0.1129 | 0.1191 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 16 | nfet_01v8 | 0.6 | 0.9516 | 21.13 | 0.2472 | 0.2419 | 0.2554 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 16 | nfet_01v8 | 0.65 | 0.9466 | 22.16 | 0.5003 | 0.4889 | 0.5166 | 0.5014 | 0.22 | 2.49 | 3.0 | 0.924 | yes |
| ff, 110 C | 16 | nfet_01v8 | 0.7 | 0.9417 | 23.23 | 1.1831 | 1.1553 | 1.3889 | 1.1882 | 0.43 | 2.77 | 16.9 | 0.692 | no |
| ff, 110 C | 32 | nfet_01v8 | 0.4 | 0.9727 | 17.30 | 0.0183 | 0.0179 | 0.0189 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 32 | nfet_01v8 | 0.45 | 0.9671 | 18.24 | 0.0438 | 0.0430 | 0.0452 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 32 | nfet_01v8 | 0.5 | 0.9617 | 19.18 | 0.1023 | 0.1003 | 0.1057 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 32 | nfet_01v8 | 0.55 | 0.9566 | 20.14 | 0.2305 | 0.2258 | 0.2381 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 32 | nfet_01v8 | 0.6 | 0.9516 | 21.13 | 0.4953 | 0.4845 | 0.5115 | 0.4948 | 0.09 | 2.09 | 3.4 | 0.924 | yes |
| ff, 110 C | 32 | nfet_01v8 | 0.65 | 0.9466 | 22.16 | 1.2552 | 1.2270 | 1.4663 | 1.2582 | 0.24 | 2.48 | 16.5 | 0.692 | no |
| ff, 110 C | 32 | nfet_01v8 | 0.7 | 0.9417 | 23.23 | 2.4565 | 2.3968 | 2.8496 | 2.4566 | 0.00 | 2.43 | 16.0 | 0.698 | no |
| ff, 150 C | 4 | nfet_01v8_lvt | 0.4 | 1.0023 | 19.64 | 0.0320 | 0.0314 | 0.0329 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 4 | nfet_01v8_lvt | 0.45 | 0.9961 | 20.66 | 0.0680 | 0.0666 | 0.0699 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 4 | nfet_01v8_lvt | 0.5 | 0.9904 | 21.66 | 0.1391 | 0.1363 | 0.1430 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 4 | nfet_01v8_lvt | 0.55 | 0.9848 | 22.67 | 0.2684 | 0.2626 | 0.2758 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 4 | nfet_01v8_lvt | 0.6 | 0.9795 | 23.70 | 0.4806 | 0.4691 | 0.4942 | 0.4862 | 1.16 | 3.51 | 1.6 | 0.936 | yes |
| ff, 150 C | 4 | nfet_01v8_lvt | 0.65 | 0.9742 | 24.76 | 1.0019 | 0.9992 | 1.1635 | 1.0141 | 1.20 | 1.47 | 14.7 | 0.677 | no |
| ff, 150 C | 4 | nfet_01v8_lvt | 0.7 | 0.9691 | 25.86 | 1.5681 | 1.5259 | 1.8571 | 1.5923 | 1.52 | 4.17 | 16.6 | 0.675 | no |
| ff, 150 C | 8 | nfet_01v8_lvt | 0.4 | 1.0023 | 19.64 | 0.0641 | 0.0629 | 0.0659 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 8 | nfet_01v8_lvt | 0.45 | 0.9961 | 20.66 | 0.1359 | 0.1332 | 0.1398 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 8 | nfet_01v8_lvt | 0.5 | 0.9904 | 21.66 | 0.2783 | 0.2725 | 0.2861 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 8 | nfet_01v8_lvt | 0.55 | 0.9848 | 22.67 | 0.5442 | 0.5318 | 0.5699 | 0.5536 | 1.71 | 3.94 | 2.9 | 0.939 | yes |
| ff, 150 C | 8 | nfet_01v8_lvt | 0.6 | 0.9795 | 23.70 | 1.2560 | 1.2264 | 1.4590 | 1.2806 | 1.92 | 4.23 | 13.9 | 0.676 | no |
| ff, 150 C | 8 | nfet_01v8_lvt | 0.65 | 0.9742 | 24.76 | 2.1792 | 2.1274 | 2.5155 | 2.1861 | 0.32 | 2.69 | 15.1 | 0.674 | no |
| ff, 150 C | 8 | nfet_01v8_lvt | 0.7 | 0.9691 | 25.86 | 3.5584 | 3.3808 | 4.1700 | 3.5950 | 1.02 | 5.96 | 16.0 | 0.705 | no |
| ff, 150 C | 16 | nfet_01v8_lvt | 0.4 | 1.0023 | 19.64 | 0.1281 | 0.1257 | 0.1318 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 16 | nfet_01v8_lvt | 0.45 | 0.9961 | 20.66 | 0.2718 | 0.2665 | 0.2795 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 16 | nfet_01v8_lvt | 0.5 | 0.9904 | 21.66 | 0.5737 | 0.5581 | 0.6011 | 0.5760 | 0.39 | 3.11 | 4.4 | 0.891 | yes |
| ff, 150 C | 16 | nfet_01v8_lvt | 0.55 | 0.9848 | 22.67 | 1.4311 | 1.3980 | 1.6601 | 1.4549 | 1.64 | 3.91 | 14.1 | 0.676 | no |
| ff, 150 C | 16 | nfet_01v8_lvt | 0.6 | 0.9795 | 23.70 | 2.6940 | 2.6314 | 3.1156 | 2.7183 | 0.90 | 3.20 | 14.6 | 0.675 | no |
| ff, 150 C | 16 | nfet_01v8_lvt | 0.65 | 0.9742 | 24.76 | 5.1650 | 5.0300 | 5.5651 | out of range: fails at 4 um, so its width lies above the range | none | none | none | 0.744 | no |
| ff, 150 C | 16 | nfet_01v8_lvt | 0.7 | 0.9691 | 25.86 | 7.7235 | 7.5126 | 8.3401 | out of range: fails at 4 um, so its width lies above the range | none | none | none | 0.744 | no |
| ff, 150 C | 32 | nfet_01v8_lvt | 0.4 | 1.0023 | 19.64 | 0.2562 | 0.2514 | 0.2635 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 32 | nfet_01v8_lvt | 0.45 | 0.9961 | 20.66 | 0.5558 | 0.5406 | 0.5803 | 0.5585 | 0.49 | 3.21 | 3.9 | 0.901 | yes |
| ff, 150 C | 32 | nfet_01v8_lvt | 0.5 | 0.9904 | 21.66 | 1.4898 | 1.4566 | 1.7209 | 1.5071 | 1.15 | 3.35 | 14.2 | 0.675 | no |
| ff, 150 C | 32 | nfet_01v8_lvt | 0.55 | 0.9848 | 22.67 | 3.0736 | 2.9705 | 3.6899 | 3.0953 | 0.70 | 4.03 | 19.2 | 0.682 | no |
| ff, 150 C | 32 | nfet_01v8_lvt | 0.6 | 0.9795 | 23.70 | 6.3458 | 6.1871 | 6.8224 | out of range: fails at 4 um, so its width lies above the range | none | none | none | 0.744 | no |
| ff, 150 C | 32 | nfet_01v8_lvt | 0.65 | 0.9742 | 24.76 | 10.3300 | 10.0600 | 11.1301 | out of range: fails at 4 um, so its width lies above the range | none | none | none | 0.744 | no |
| ff, 150 C | 32 | nfet_01v8_lvt | 0.7 | 0.9691 | 25.86 | 15.4470 | 15.0252 | 16.6801 | out of range: fails at 4 um, so its width lies above the range | none | none | none | 0.744 | no |
| ff, 150 C | 4 | nfet_01v8 | 0.4 | 1.0023 | 19.64 | 0.0045 | 0.0044 | 0.0046 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 4 | nfet_01v8 | 0.45 | 0.9961 | 20.66 | 0.0098 | 0.0096 | 0.0101 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 4 | nfet_01v8 | 0.5 | 0.9904 | 21.66 | 0.0207 | 0.0203 | 0.0213 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 4 | nfet_01v8 | 0.55 | 0.9848 | 22.67 | 0.0425 | 0.0416 | 0.0437 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 4 | nfet_01v8 | 0.6 | 0.9795 | 23.70 | 0.0834 | 0.0815 | 0.0857 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 4 | nfet_01v8 | 0.65 | 0.9742 | 24.76 | 0.1559 | 0.1522 | 0.1601 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 4 | nfet_01v8 | 0.7 | 0.9691 | 25.86 | 0.2761 | 0.2692 | 0.2834 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 8 | nfet_01v8 | 0.4 | 1.0023 | 19.64 | 0.0090 | 0.0088 | 0.0093 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 8 | nfet_01v8 | 0.45 | 0.9961 | 20.66 | 0.0196 | 0.0192 | 0.0201 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 8 | nfet_01v8 | 0.5 | 0.9904 | 21.66 | 0.0415 | 0.0406 | 0.0427 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 8 | nfet_01v8 | 0.55 | 0.9848 | 22.67 | 0.0850 | 0.0831 | 0.0873 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 8 | nfet_01v8 | 0.6 | 0.9795 | 23.70 | 0.1668 | 0.1630 | 0.1714 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 8 | nfet_01v8 | 0.65 | 0.9742 | 24.76 | 0.3118 | 0.3044 | 0.3202 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 8 | nfet_01v8 | 0.7 | 0.9691 | 25.86 | 0.5676 | 0.5457 | 0.5951 | 0.5709 | 0.59 | 4.42 | 4.2 | 0.894 | yes |
| ff, 150 C | 16 | nfet_01v8 | 0.4 | 1.0023 | 19.64 | 0.0180 | 0.0177 | 0.0185 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 16 | nfet_01v8 | 0.45 | 0.9961 | 20.66 | 0.0392 | 0.0384 | 0.0403 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 16 | nfet_01v8 | 0.5 | 0.9904 | 21.66 | 0.0830 | 0.0813 | 0.0853 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 16 | nfet_01v8 | 0.55 | 0.9848 | 22.67 | 0.1700 | 0.1663 | 0.1747 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 16 | nfet_01v8 | 0.6 | 0.9795 | 23.70 | 0.3336 | 0.3261 | 0.3428 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 16 | nfet_01v8 | 0.65 | 0.9742 | 24.76 | 0.6751 | 0.6523 | 0.7280 | 0.6719 | 0.48 | 2.92 | 8.3 | 0.831 | yes |
| ff, 150 C | 16 | nfet_01v8 | 0.7 | 0.9691 | 25.86 | 1.4815 | 1.4422 | 1.7503 | 1.5004 | 1.26 | 3.88 | 16.7 | 0.675 | no |
| ff, 150 C | 32 | nfet_01v8 | 0.4 | 1.0023 | 19.64 | 0.0360 | 0.0354 | 0.0371 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 32 | nfet_01v8 | 0.45 | 0.9961 | 20.66 | 0.0783 | 0.0768 | 0.0805 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 32 | nfet_01v8 | 0.5 | 0.9904 | 21.66 | 0.1660 | 0.1625 | 0.1706 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 32 | nfet_01v8 | 0.55 | 0.9848 | 22.67 | 0.3399 | 0.3325 | 0.3493 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.933 | yes |
| ff, 150 C | 32 | nfet_01v8 | 0.6 | 0.9795 | 23.70 | 0.7500 | 0.7242 | 0.9996 | 0.7468 | 0.42 | 3.03 | 33.9 | 0.787 | no |
| ff, 150 C | 32 | nfet_01v8 | 0.65 | 0.9742 | 24.76 | 1.7028 | 1.6580 | 2.0106 | 1.7085 | 0.34 | 2.96 | 17.7 | 0.675 | no |
| ff, 150 C | 32 | nfet_01v8 | 0.7 | 0.9691 | 25.86 | 3.2373 | 3.1031 | 3.9443 | 3.2275 | 0.30 | 3.85 | 22.2 | 0.689 | no |

## Which corner needs the widest keeper at 150 C

Each corner is ranked by N Isub / Ik on ngspice operating points: one pulldown at 1.0 um with its gate at 10% of VDD, and the keeper at 0.42 um with VGS at VDD, each drain at that corner's own VDIN. The ranking is printed and not judged. Widths are for OR32.

| Rank | Corner | VDIN | Leakage, nfet_01v8_lvt | Leakage, nfet_01v8 | Keeper (uA/um) | OR32 width, nfet_01v8_lvt | OR32 width, nfet_01v8 |
|---:|---|---:|---:|---:|---:|---:|---:|
| 1 | sf | 0.9090 | 26.68 | 4.096 | 97.25 | 0.00878 | 0.00135 |
| 2 | ff | 1.0609 | 32.7 | 4.406 | 134.26 | 0.00779 | 0.00105 |
| 3 | fs | 1.1199 | 2.508 | 0.4768 | 124.46 | 0.00064 | 0.00012 |
