# Keeper sizing

This report was made by `lean-trace keeper --jobs 8` on 2026-12-23 22:28 UTC (ngspice-45 models-sha256 184086ae002ddc80 spiceinit-sha256 861ca1700d18874d). It sizes the keeper of the domino OR gates by the noise criterion of Section 3.7.1 of the reference thesis (Low-energy deep-submicron CMOS design) and sets the model against ngspice. The gates are those of doc/domino.md.

The model takes VDIN, the dynamic node at which the output noise equals the input noise, from ngspice's DC transfer of the output inverter at each corner and temperature. The leakage of each pulldown is its 1.0 um card with the gate at the noise and the drain at VDIN. The keeper current per micron is the pfet_01v8_hvt card of the keeper's own bin, linear in width between the fitted widths of that bin, with the gate at the feedback inverter's output at VDIN from that inverter's DC transfer in the same deck. Section 3.7.1 takes the keeper's VGS at VDD, and the feedback node's few millivolts (the Feedback column) weaken the keeper by 1 to 2% at the stress noises. (3.10) is solved on width, interval by interval between the fitted widths. The closed form (3.9), which takes VGS at VDD and the keeper as linear, is given beside it and is not judged. A keeper whose VDD - VDIN exceeds its VDSAT (the card's VD0 at its width) is flagged, because the linear-keeper assumption then fails.

ngspice holds every gate of a condition in one deck. Each sweep is a transient ramp of 1 ms, slow enough to stand for a DC sweep, from a precharged start set by `.nodeset`. The unity-gain DC noise (UGDN) is the last crossing of output and input over a 0 to 0.9 V ramp in 1 mV steps. The width is a 10-step bisection in the log of the width between 0.42 and 4 um, with `alterparam` and `reset`, after a bracket at both ends. A case that holds at the narrowest keeper or fails at the widest is out of range and is not judged. Widths are in um, voltages in V and currents in nA.

## Keepers sized at 10% of VDD

| Sized at | Fan-in | Pulldown | VDIN | Feedback (mV) | Leakage a pulldown | (3.10) width | (3.9) width | Built | VDSAT | Keeper linear |
|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---|
| ff, 110 C | 4 | nfet_01v8_lvt | 1.0174 | 11.40 | 12.26 | 0.00036 | 0.00038 | 0.420 | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8_lvt | 1.0174 | 11.40 | 12.26 | 0.00073 | 0.00075 | 0.420 | 0.919 | yes |
| ff, 110 C | 16 | nfet_01v8_lvt | 1.0174 | 11.40 | 12.26 | 0.00146 | 0.00150 | 0.420 | 0.919 | yes |
| ff, 110 C | 32 | nfet_01v8_lvt | 1.0174 | 11.40 | 12.26 | 0.00291 | 0.00301 | 0.420 | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8 | 1.0174 | 11.40 | 1.46 | 0.00004 | 0.00004 | 0.420 | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8 | 1.0174 | 11.40 | 1.46 | 0.00009 | 0.00009 | 0.420 | 0.919 | yes |
| ff, 110 C | 16 | nfet_01v8 | 1.0174 | 11.40 | 1.46 | 0.00017 | 0.00018 | 0.420 | 0.919 | yes |
| ff, 110 C | 32 | nfet_01v8 | 1.0174 | 11.40 | 1.46 | 0.00035 | 0.00036 | 0.420 | 0.919 | yes |
| ff, 150 C | 4 | nfet_01v8_lvt | 1.0609 | 12.19 | 32.81 | 0.00099 | 0.00102 | 0.420 | 0.934 | yes |
| ff, 150 C | 8 | nfet_01v8_lvt | 1.0609 | 12.19 | 32.81 | 0.00197 | 0.00203 | 0.420 | 0.934 | yes |
| ff, 150 C | 16 | nfet_01v8_lvt | 1.0609 | 12.19 | 32.81 | 0.00394 | 0.00407 | 0.420 | 0.934 | yes |
| ff, 150 C | 32 | nfet_01v8_lvt | 1.0609 | 12.19 | 32.81 | 0.00789 | 0.00813 | 0.420 | 0.934 | yes |
| ff, 150 C | 4 | nfet_01v8 | 1.0609 | 12.19 | 4.405 | 0.00013 | 0.00014 | 0.420 | 0.934 | yes |
| ff, 150 C | 8 | nfet_01v8 | 1.0609 | 12.19 | 4.405 | 0.00026 | 0.00027 | 0.420 | 0.934 | yes |
| ff, 150 C | 16 | nfet_01v8 | 1.0609 | 12.19 | 4.405 | 0.00053 | 0.00055 | 0.420 | 0.934 | yes |
| ff, 150 C | 32 | nfet_01v8 | 1.0609 | 12.19 | 4.405 | 0.00106 | 0.00109 | 0.420 | 0.934 | yes |

## Unity-gain DC noise of the built gates

The worst error is 0.23% (OR4 nfet_01v8 sized at ff, 110 C, judged at ss, 150 C), against the specification's 5% (keeper_noise_error).

| Condition | Sized at | Fan-in | Pulldown | Keeper | UGDN model | UGDN ngspice | Error (%) | VDD - VDIN | VDSAT | Keeper linear |
|---|---|---:|---|---:|---:|---:|---:|---:|---:|---|
| tt, -40 C | ff, 110 C | 4 | nfet_01v8_lvt | 0.420 | 0.7318 | 0.7322 | 0.06 | 0.988 | 0.768 | no |
| tt, -40 C | ff, 110 C | 8 | nfet_01v8_lvt | 0.420 | 0.6949 | 0.6949 | 0.00 | 0.986 | 0.768 | no |
| tt, -40 C | ff, 110 C | 16 | nfet_01v8_lvt | 0.420 | 0.6633 | 0.6635 | 0.04 | 0.985 | 0.768 | no |
| tt, -40 C | ff, 110 C | 32 | nfet_01v8_lvt | 0.420 | 0.6346 | 0.6348 | 0.03 | 0.983 | 0.768 | no |
| tt, -40 C | ff, 110 C | 4 | nfet_01v8 | 0.420 | 0.8326 | 0.8318 | 0.09 | 0.994 | 0.768 | no |
| tt, -40 C | ff, 110 C | 8 | nfet_01v8 | 0.420 | 0.7874 | 0.7865 | 0.11 | 0.991 | 0.768 | no |
| tt, -40 C | ff, 110 C | 16 | nfet_01v8 | 0.420 | 0.7482 | 0.7481 | 0.02 | 0.989 | 0.768 | no |
| tt, -40 C | ff, 110 C | 32 | nfet_01v8 | 0.420 | 0.7138 | 0.7138 | 0.01 | 0.987 | 0.768 | no |
| tt, -40 C | ff, 150 C | 4 | nfet_01v8_lvt | 0.420 | 0.7318 | 0.7322 | 0.06 | 0.988 | 0.768 | no |
| tt, -40 C | ff, 150 C | 8 | nfet_01v8_lvt | 0.420 | 0.6949 | 0.6949 | 0.00 | 0.986 | 0.768 | no |
| tt, -40 C | ff, 150 C | 16 | nfet_01v8_lvt | 0.420 | 0.6633 | 0.6635 | 0.04 | 0.985 | 0.768 | no |
| tt, -40 C | ff, 150 C | 32 | nfet_01v8_lvt | 0.420 | 0.6346 | 0.6348 | 0.03 | 0.983 | 0.768 | no |
| tt, -40 C | ff, 150 C | 4 | nfet_01v8 | 0.420 | 0.8326 | 0.8318 | 0.09 | 0.994 | 0.768 | no |
| tt, -40 C | ff, 150 C | 8 | nfet_01v8 | 0.420 | 0.7874 | 0.7865 | 0.11 | 0.991 | 0.768 | no |
| tt, -40 C | ff, 150 C | 16 | nfet_01v8 | 0.420 | 0.7482 | 0.7481 | 0.02 | 0.989 | 0.768 | no |
| tt, -40 C | ff, 150 C | 32 | nfet_01v8 | 0.420 | 0.7138 | 0.7138 | 0.01 | 0.987 | 0.768 | no |
| tt, 110 C | ff, 110 C | 4 | nfet_01v8_lvt | 0.420 | 0.6660 | 0.6659 | 0.02 | 0.875 | 0.897 | yes |
| tt, 110 C | ff, 110 C | 8 | nfet_01v8_lvt | 0.420 | 0.6142 | 0.6143 | 0.01 | 0.872 | 0.897 | yes |
| tt, 110 C | ff, 110 C | 16 | nfet_01v8_lvt | 0.420 | 0.5685 | 0.5687 | 0.03 | 0.869 | 0.897 | yes |
| tt, 110 C | ff, 110 C | 32 | nfet_01v8_lvt | 0.420 | 0.5259 | 0.5261 | 0.03 | 0.866 | 0.897 | yes |
| tt, 110 C | ff, 110 C | 4 | nfet_01v8 | 0.420 | 0.7693 | 0.7685 | 0.10 | 0.882 | 0.897 | yes |
| tt, 110 C | ff, 110 C | 8 | nfet_01v8 | 0.420 | 0.7104 | 0.7099 | 0.07 | 0.878 | 0.897 | yes |
| tt, 110 C | ff, 110 C | 16 | nfet_01v8 | 0.420 | 0.6593 | 0.6591 | 0.03 | 0.875 | 0.897 | yes |
| tt, 110 C | ff, 110 C | 32 | nfet_01v8 | 0.420 | 0.6134 | 0.6134 | 0.00 | 0.872 | 0.897 | yes |
| tt, 110 C | ff, 150 C | 4 | nfet_01v8_lvt | 0.420 | 0.6660 | 0.6659 | 0.02 | 0.875 | 0.897 | yes |
| tt, 110 C | ff, 150 C | 8 | nfet_01v8_lvt | 0.420 | 0.6142 | 0.6143 | 0.01 | 0.872 | 0.897 | yes |
| tt, 110 C | ff, 150 C | 16 | nfet_01v8_lvt | 0.420 | 0.5685 | 0.5687 | 0.03 | 0.869 | 0.897 | yes |
| tt, 110 C | ff, 150 C | 32 | nfet_01v8_lvt | 0.420 | 0.5259 | 0.5261 | 0.03 | 0.866 | 0.897 | yes |
| tt, 110 C | ff, 150 C | 4 | nfet_01v8 | 0.420 | 0.7693 | 0.7685 | 0.10 | 0.882 | 0.897 | yes |
| tt, 110 C | ff, 150 C | 8 | nfet_01v8 | 0.420 | 0.7104 | 0.7099 | 0.07 | 0.878 | 0.897 | yes |
| tt, 110 C | ff, 150 C | 16 | nfet_01v8 | 0.420 | 0.6593 | 0.6591 | 0.03 | 0.875 | 0.897 | yes |
| tt, 110 C | ff, 150 C | 32 | nfet_01v8 | 0.420 | 0.6134 | 0.6134 | 0.00 | 0.872 | 0.897 | yes |
| tt, 150 C | ff, 110 C | 4 | nfet_01v8_lvt | 0.420 | 0.6518 | 0.6506 | 0.19 | 0.844 | 0.936 | yes |
| tt, 150 C | ff, 110 C | 8 | nfet_01v8_lvt | 0.420 | 0.5956 | 0.5948 | 0.13 | 0.840 | 0.936 | yes |
| tt, 150 C | ff, 110 C | 16 | nfet_01v8_lvt | 0.420 | 0.5457 | 0.5451 | 0.11 | 0.837 | 0.936 | yes |
| tt, 150 C | ff, 110 C | 32 | nfet_01v8_lvt | 0.420 | 0.4990 | 0.4985 | 0.10 | 0.833 | 0.936 | yes |
| tt, 150 C | ff, 110 C | 4 | nfet_01v8 | 0.420 | 0.7568 | 0.7551 | 0.22 | 0.851 | 0.936 | yes |
| tt, 150 C | ff, 110 C | 8 | nfet_01v8 | 0.420 | 0.6939 | 0.6927 | 0.17 | 0.847 | 0.936 | yes |
| tt, 150 C | ff, 110 C | 16 | nfet_01v8 | 0.420 | 0.6390 | 0.6382 | 0.13 | 0.843 | 0.936 | yes |
| tt, 150 C | ff, 110 C | 32 | nfet_01v8 | 0.420 | 0.5893 | 0.5887 | 0.10 | 0.840 | 0.936 | yes |
| tt, 150 C | ff, 150 C | 4 | nfet_01v8_lvt | 0.420 | 0.6518 | 0.6506 | 0.19 | 0.844 | 0.936 | yes |
| tt, 150 C | ff, 150 C | 8 | nfet_01v8_lvt | 0.420 | 0.5956 | 0.5948 | 0.13 | 0.840 | 0.936 | yes |
| tt, 150 C | ff, 150 C | 16 | nfet_01v8_lvt | 0.420 | 0.5457 | 0.5451 | 0.11 | 0.837 | 0.936 | yes |
| tt, 150 C | ff, 150 C | 32 | nfet_01v8_lvt | 0.420 | 0.4990 | 0.4985 | 0.10 | 0.833 | 0.936 | yes |
| tt, 150 C | ff, 150 C | 4 | nfet_01v8 | 0.420 | 0.7568 | 0.7551 | 0.22 | 0.851 | 0.936 | yes |
| tt, 150 C | ff, 150 C | 8 | nfet_01v8 | 0.420 | 0.6939 | 0.6927 | 0.17 | 0.847 | 0.936 | yes |
| tt, 150 C | ff, 150 C | 16 | nfet_01v8 | 0.420 | 0.6390 | 0.6382 | 0.13 | 0.843 | 0.936 | yes |
| tt, 150 C | ff, 150 C | 32 | nfet_01v8 | 0.420 | 0.5893 | 0.5887 | 0.10 | 0.840 | 0.936 | yes |
| ss, -40 C | ff, 110 C | 4 | nfet_01v8_lvt | 0.420 | 0.7800 | 0.7807 | 0.09 | 0.992 | 0.713 | no |
| ss, -40 C | ff, 110 C | 8 | nfet_01v8_lvt | 0.420 | 0.7447 | 0.7455 | 0.11 | 0.991 | 0.713 | no |
| ss, -40 C | ff, 110 C | 16 | nfet_01v8_lvt | 0.420 | 0.7142 | 0.7149 | 0.11 | 0.989 | 0.713 | no |
| ss, -40 C | ff, 110 C | 32 | nfet_01v8_lvt | 0.420 | 0.6864 | 0.6869 | 0.07 | 0.988 | 0.713 | no |
| ss, -40 C | ff, 110 C | 4 | nfet_01v8 | 0.420 | 0.8656 | 0.8652 | 0.05 | 0.996 | 0.713 | no |
| ss, -40 C | ff, 110 C | 8 | nfet_01v8 | 0.420 | 0.8219 | 0.8217 | 0.03 | 0.994 | 0.713 | no |
| ss, -40 C | ff, 110 C | 16 | nfet_01v8 | 0.420 | 0.7832 | 0.7834 | 0.02 | 0.992 | 0.713 | no |
| ss, -40 C | ff, 110 C | 32 | nfet_01v8 | 0.420 | 0.7483 | 0.7486 | 0.04 | 0.991 | 0.713 | no |
| ss, -40 C | ff, 150 C | 4 | nfet_01v8_lvt | 0.420 | 0.7800 | 0.7807 | 0.09 | 0.992 | 0.713 | no |
| ss, -40 C | ff, 150 C | 8 | nfet_01v8_lvt | 0.420 | 0.7447 | 0.7455 | 0.11 | 0.991 | 0.713 | no |
| ss, -40 C | ff, 150 C | 16 | nfet_01v8_lvt | 0.420 | 0.7142 | 0.7149 | 0.11 | 0.989 | 0.713 | no |
| ss, -40 C | ff, 150 C | 32 | nfet_01v8_lvt | 0.420 | 0.6864 | 0.6869 | 0.07 | 0.988 | 0.713 | no |
| ss, -40 C | ff, 150 C | 4 | nfet_01v8 | 0.420 | 0.8656 | 0.8652 | 0.05 | 0.996 | 0.713 | no |
| ss, -40 C | ff, 150 C | 8 | nfet_01v8 | 0.420 | 0.8219 | 0.8217 | 0.03 | 0.994 | 0.713 | no |
| ss, -40 C | ff, 150 C | 16 | nfet_01v8 | 0.420 | 0.7832 | 0.7834 | 0.02 | 0.992 | 0.713 | no |
| ss, -40 C | ff, 150 C | 32 | nfet_01v8 | 0.420 | 0.7483 | 0.7486 | 0.04 | 0.991 | 0.713 | no |
| ss, 110 C | ff, 110 C | 4 | nfet_01v8_lvt | 0.420 | 0.7126 | 0.7125 | 0.01 | 0.888 | 0.863 | no |
| ss, 110 C | ff, 110 C | 8 | nfet_01v8_lvt | 0.420 | 0.6628 | 0.6630 | 0.03 | 0.885 | 0.863 | no |
| ss, 110 C | ff, 110 C | 16 | nfet_01v8_lvt | 0.420 | 0.6181 | 0.6184 | 0.04 | 0.883 | 0.863 | no |
| ss, 110 C | ff, 110 C | 32 | nfet_01v8_lvt | 0.420 | 0.5762 | 0.5763 | 0.02 | 0.881 | 0.863 | no |
| ss, 110 C | ff, 110 C | 4 | nfet_01v8 | 0.420 | 0.7833 | 0.7823 | 0.13 | 0.891 | 0.863 | no |
| ss, 110 C | ff, 110 C | 8 | nfet_01v8 | 0.420 | 0.7264 | 0.7258 | 0.09 | 0.889 | 0.863 | no |
| ss, 110 C | ff, 110 C | 16 | nfet_01v8 | 0.420 | 0.6773 | 0.6769 | 0.05 | 0.886 | 0.863 | no |
| ss, 110 C | ff, 110 C | 32 | nfet_01v8 | 0.420 | 0.6333 | 0.6332 | 0.02 | 0.884 | 0.863 | no |
| ss, 110 C | ff, 150 C | 4 | nfet_01v8_lvt | 0.420 | 0.7126 | 0.7125 | 0.01 | 0.888 | 0.863 | no |
| ss, 110 C | ff, 150 C | 8 | nfet_01v8_lvt | 0.420 | 0.6628 | 0.6630 | 0.03 | 0.885 | 0.863 | no |
| ss, 110 C | ff, 150 C | 16 | nfet_01v8_lvt | 0.420 | 0.6181 | 0.6184 | 0.04 | 0.883 | 0.863 | no |
| ss, 110 C | ff, 150 C | 32 | nfet_01v8_lvt | 0.420 | 0.5762 | 0.5763 | 0.02 | 0.881 | 0.863 | no |
| ss, 110 C | ff, 150 C | 4 | nfet_01v8 | 0.420 | 0.7833 | 0.7823 | 0.13 | 0.891 | 0.863 | no |
| ss, 110 C | ff, 150 C | 8 | nfet_01v8 | 0.420 | 0.7264 | 0.7258 | 0.09 | 0.889 | 0.863 | no |
| ss, 110 C | ff, 150 C | 16 | nfet_01v8 | 0.420 | 0.6773 | 0.6769 | 0.05 | 0.886 | 0.863 | no |
| ss, 110 C | ff, 150 C | 32 | nfet_01v8 | 0.420 | 0.6333 | 0.6332 | 0.02 | 0.884 | 0.863 | no |
| ss, 150 C | ff, 110 C | 4 | nfet_01v8_lvt | 0.420 | 0.6976 | 0.6966 | 0.15 | 0.858 | 0.896 | yes |
| ss, 150 C | ff, 110 C | 8 | nfet_01v8_lvt | 0.420 | 0.6434 | 0.6429 | 0.08 | 0.855 | 0.896 | yes |
| ss, 150 C | ff, 110 C | 16 | nfet_01v8_lvt | 0.420 | 0.5946 | 0.5943 | 0.06 | 0.852 | 0.896 | yes |
| ss, 150 C | ff, 110 C | 32 | nfet_01v8_lvt | 0.420 | 0.5485 | 0.5482 | 0.05 | 0.850 | 0.896 | yes |
| ss, 150 C | ff, 110 C | 4 | nfet_01v8 | 0.420 | 0.7660 | 0.7643 | 0.23 | 0.861 | 0.896 | yes |
| ss, 150 C | ff, 110 C | 8 | nfet_01v8 | 0.420 | 0.7058 | 0.7046 | 0.17 | 0.858 | 0.896 | yes |
| ss, 150 C | ff, 110 C | 16 | nfet_01v8 | 0.420 | 0.6535 | 0.6527 | 0.13 | 0.855 | 0.896 | yes |
| ss, 150 C | ff, 110 C | 32 | nfet_01v8 | 0.420 | 0.6065 | 0.6059 | 0.10 | 0.853 | 0.896 | yes |
| ss, 150 C | ff, 150 C | 4 | nfet_01v8_lvt | 0.420 | 0.6976 | 0.6966 | 0.15 | 0.858 | 0.896 | yes |
| ss, 150 C | ff, 150 C | 8 | nfet_01v8_lvt | 0.420 | 0.6434 | 0.6429 | 0.08 | 0.855 | 0.896 | yes |
| ss, 150 C | ff, 150 C | 16 | nfet_01v8_lvt | 0.420 | 0.5946 | 0.5943 | 0.06 | 0.852 | 0.896 | yes |
| ss, 150 C | ff, 150 C | 32 | nfet_01v8_lvt | 0.420 | 0.5485 | 0.5482 | 0.05 | 0.850 | 0.896 | yes |
| ss, 150 C | ff, 150 C | 4 | nfet_01v8 | 0.420 | 0.7660 | 0.7643 | 0.23 | 0.861 | 0.896 | yes |
| ss, 150 C | ff, 150 C | 8 | nfet_01v8 | 0.420 | 0.7058 | 0.7046 | 0.17 | 0.858 | 0.896 | yes |
| ss, 150 C | ff, 150 C | 16 | nfet_01v8 | 0.420 | 0.6535 | 0.6527 | 0.13 | 0.855 | 0.896 | yes |
| ss, 150 C | ff, 150 C | 32 | nfet_01v8 | 0.420 | 0.6065 | 0.6059 | 0.10 | 0.853 | 0.896 | yes |
| ff, -40 C | ff, 110 C | 4 | nfet_01v8_lvt | 0.420 | 0.6765 | 0.6763 | 0.03 | 0.965 | 0.817 | no |
| ff, -40 C | ff, 110 C | 8 | nfet_01v8_lvt | 0.420 | 0.6376 | 0.6373 | 0.05 | 0.962 | 0.817 | no |
| ff, -40 C | ff, 110 C | 16 | nfet_01v8_lvt | 0.420 | 0.6045 | 0.6046 | 0.02 | 0.960 | 0.817 | no |
| ff, -40 C | ff, 110 C | 32 | nfet_01v8_lvt | 0.420 | 0.5747 | 0.5749 | 0.03 | 0.957 | 0.817 | no |
| ff, -40 C | ff, 110 C | 4 | nfet_01v8 | 0.420 | 0.7990 | 0.7985 | 0.07 | 0.975 | 0.817 | no |
| ff, -40 C | ff, 110 C | 8 | nfet_01v8 | 0.420 | 0.7534 | 0.7531 | 0.05 | 0.971 | 0.817 | no |
| ff, -40 C | ff, 110 C | 16 | nfet_01v8 | 0.420 | 0.7147 | 0.7143 | 0.06 | 0.968 | 0.817 | no |
| ff, -40 C | ff, 110 C | 32 | nfet_01v8 | 0.420 | 0.6808 | 0.6809 | 0.01 | 0.966 | 0.817 | no |
| ff, -40 C | ff, 150 C | 4 | nfet_01v8_lvt | 0.420 | 0.6765 | 0.6763 | 0.03 | 0.965 | 0.817 | no |
| ff, -40 C | ff, 150 C | 8 | nfet_01v8_lvt | 0.420 | 0.6376 | 0.6373 | 0.05 | 0.962 | 0.817 | no |
| ff, -40 C | ff, 150 C | 16 | nfet_01v8_lvt | 0.420 | 0.6045 | 0.6046 | 0.02 | 0.960 | 0.817 | no |
| ff, -40 C | ff, 150 C | 32 | nfet_01v8_lvt | 0.420 | 0.5747 | 0.5749 | 0.03 | 0.957 | 0.817 | no |
| ff, -40 C | ff, 150 C | 4 | nfet_01v8 | 0.420 | 0.7990 | 0.7985 | 0.07 | 0.975 | 0.817 | no |
| ff, -40 C | ff, 150 C | 8 | nfet_01v8 | 0.420 | 0.7534 | 0.7531 | 0.05 | 0.971 | 0.817 | no |
| ff, -40 C | ff, 150 C | 16 | nfet_01v8 | 0.420 | 0.7147 | 0.7143 | 0.06 | 0.968 | 0.817 | no |
| ff, -40 C | ff, 150 C | 32 | nfet_01v8 | 0.420 | 0.6808 | 0.6809 | 0.01 | 0.966 | 0.817 | no |
| ff, 110 C | ff, 110 C | 4 | nfet_01v8_lvt | 0.420 | 0.6046 | 0.6041 | 0.08 | 0.849 | 0.919 | yes |
| ff, 110 C | ff, 110 C | 8 | nfet_01v8_lvt | 0.420 | 0.5512 | 0.5510 | 0.04 | 0.844 | 0.919 | yes |
| ff, 110 C | ff, 110 C | 16 | nfet_01v8_lvt | 0.420 | 0.5046 | 0.5046 | 0.00 | 0.839 | 0.919 | yes |
| ff, 110 C | ff, 110 C | 32 | nfet_01v8_lvt | 0.420 | 0.4614 | 0.4615 | 0.02 | 0.834 | 0.919 | yes |
| ff, 110 C | ff, 110 C | 4 | nfet_01v8 | 0.420 | 0.7506 | 0.7505 | 0.01 | 0.863 | 0.919 | yes |
| ff, 110 C | ff, 110 C | 8 | nfet_01v8 | 0.420 | 0.6902 | 0.6901 | 0.02 | 0.857 | 0.919 | yes |
| ff, 110 C | ff, 110 C | 16 | nfet_01v8 | 0.420 | 0.6371 | 0.6372 | 0.01 | 0.852 | 0.919 | yes |
| ff, 110 C | ff, 110 C | 32 | nfet_01v8 | 0.420 | 0.5890 | 0.5891 | 0.03 | 0.847 | 0.919 | yes |
| ff, 110 C | ff, 150 C | 4 | nfet_01v8_lvt | 0.420 | 0.6046 | 0.6041 | 0.08 | 0.849 | 0.919 | yes |
| ff, 110 C | ff, 150 C | 8 | nfet_01v8_lvt | 0.420 | 0.5512 | 0.5510 | 0.04 | 0.844 | 0.919 | yes |
| ff, 110 C | ff, 150 C | 16 | nfet_01v8_lvt | 0.420 | 0.5046 | 0.5046 | 0.00 | 0.839 | 0.919 | yes |
| ff, 110 C | ff, 150 C | 32 | nfet_01v8_lvt | 0.420 | 0.4614 | 0.4615 | 0.02 | 0.834 | 0.919 | yes |
| ff, 110 C | ff, 150 C | 4 | nfet_01v8 | 0.420 | 0.7506 | 0.7505 | 0.01 | 0.863 | 0.919 | yes |
| ff, 110 C | ff, 150 C | 8 | nfet_01v8 | 0.420 | 0.6902 | 0.6901 | 0.02 | 0.857 | 0.919 | yes |
| ff, 110 C | ff, 150 C | 16 | nfet_01v8 | 0.420 | 0.6371 | 0.6372 | 0.01 | 0.852 | 0.919 | yes |
| ff, 110 C | ff, 150 C | 32 | nfet_01v8 | 0.420 | 0.5890 | 0.5891 | 0.03 | 0.847 | 0.919 | yes |
| ff, 150 C | ff, 110 C | 4 | nfet_01v8_lvt | 0.420 | 0.5882 | 0.5875 | 0.12 | 0.819 | 0.934 | yes |
| ff, 150 C | ff, 110 C | 8 | nfet_01v8_lvt | 0.420 | 0.5307 | 0.5303 | 0.08 | 0.813 | 0.934 | yes |
| ff, 150 C | ff, 110 C | 16 | nfet_01v8_lvt | 0.420 | 0.4800 | 0.4798 | 0.04 | 0.807 | 0.934 | yes |
| ff, 150 C | ff, 110 C | 32 | nfet_01v8_lvt | 0.420 | 0.4327 | 0.4327 | 0.00 | 0.802 | 0.934 | yes |
| ff, 150 C | ff, 110 C | 4 | nfet_01v8 | 0.420 | 0.7404 | 0.7402 | 0.03 | 0.835 | 0.934 | yes |
| ff, 150 C | ff, 110 C | 8 | nfet_01v8 | 0.420 | 0.6755 | 0.6753 | 0.03 | 0.828 | 0.934 | yes |
| ff, 150 C | ff, 110 C | 16 | nfet_01v8 | 0.420 | 0.6179 | 0.6180 | 0.00 | 0.822 | 0.934 | yes |
| ff, 150 C | ff, 110 C | 32 | nfet_01v8 | 0.420 | 0.5653 | 0.5655 | 0.03 | 0.817 | 0.934 | yes |
| ff, 150 C | ff, 150 C | 4 | nfet_01v8_lvt | 0.420 | 0.5882 | 0.5875 | 0.12 | 0.819 | 0.934 | yes |
| ff, 150 C | ff, 150 C | 8 | nfet_01v8_lvt | 0.420 | 0.5307 | 0.5303 | 0.08 | 0.813 | 0.934 | yes |
| ff, 150 C | ff, 150 C | 16 | nfet_01v8_lvt | 0.420 | 0.4800 | 0.4798 | 0.04 | 0.807 | 0.934 | yes |
| ff, 150 C | ff, 150 C | 32 | nfet_01v8_lvt | 0.420 | 0.4327 | 0.4327 | 0.00 | 0.802 | 0.934 | yes |
| ff, 150 C | ff, 150 C | 4 | nfet_01v8 | 0.420 | 0.7404 | 0.7402 | 0.03 | 0.835 | 0.934 | yes |
| ff, 150 C | ff, 150 C | 8 | nfet_01v8 | 0.420 | 0.6755 | 0.6753 | 0.03 | 0.828 | 0.934 | yes |
| ff, 150 C | ff, 150 C | 16 | nfet_01v8 | 0.420 | 0.6179 | 0.6180 | 0.00 | 0.822 | 0.934 | yes |
| ff, 150 C | ff, 150 C | 32 | nfet_01v8 | 0.420 | 0.5653 | 0.5655 | 0.03 | 0.817 | 0.934 | yes |

## Keeper width at the stress noises

34 of 112 cases lie in range. The worst error is 1.89% (OR8 nfet_01v8_lvt at 0.6 V, ff, 150 C), against the specification's 5% (keeper_width_error). With the keeper's gate at 0, as Section 3.7.1 takes it, the worst error would be 4.92%, and with the closed form (3.9) 33.9%.

| Condition | Fan-in | Pulldown | Noise | VDIN | Feedback (mV) | Model | Gate at 0 | (3.9) | ngspice | Error (%) | Gate at 0 error (%) | (3.9) error (%) | VDSAT | Keeper linear |
|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| ff, 110 C | 4 | nfet_01v8_lvt | 0.4 | 0.9727 | 17.30 | 0.0187 | 0.0184 | 0.0193 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8_lvt | 0.45 | 0.9671 | 18.24 | 0.0435 | 0.0427 | 0.0449 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8_lvt | 0.5 | 0.9617 | 19.18 | 0.0977 | 0.0958 | 0.1010 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8_lvt | 0.55 | 0.9566 | 20.14 | 0.2064 | 0.2021 | 0.2132 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8_lvt | 0.6 | 0.9516 | 21.13 | 0.3976 | 0.3890 | 0.4107 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8_lvt | 0.65 | 0.9466 | 22.16 | 0.7648 | 0.7383 | 0.9999 | 0.7702 | 0.70 | 4.14 | 29.8 | 0.781 | no |
| ff, 110 C | 4 | nfet_01v8_lvt | 0.7 | 0.9417 | 23.23 | 1.3594 | 1.3270 | 1.5946 | 1.3680 | 0.62 | 3.00 | 16.6 | 0.693 | no |
| ff, 110 C | 8 | nfet_01v8_lvt | 0.4 | 0.9727 | 17.30 | 0.0374 | 0.0368 | 0.0387 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8_lvt | 0.45 | 0.9671 | 18.24 | 0.0870 | 0.0854 | 0.0899 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8_lvt | 0.5 | 0.9617 | 19.18 | 0.1955 | 0.1917 | 0.2019 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8_lvt | 0.55 | 0.9566 | 20.14 | 0.4128 | 0.4043 | 0.4264 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8_lvt | 0.6 | 0.9516 | 21.13 | 0.9995 | 0.9830 | 1.1501 | 1.0008 | 0.12 | 1.77 | 14.9 | 0.680 | no |
| ff, 110 C | 8 | nfet_01v8_lvt | 0.65 | 0.9466 | 22.16 | 1.7680 | 1.7260 | 2.0570 | 1.7697 | 0.10 | 2.47 | 16.2 | 0.697 | no |
| ff, 110 C | 8 | nfet_01v8_lvt | 0.7 | 0.9417 | 23.23 | 2.8078 | 2.7385 | 3.4027 | 2.8158 | 0.28 | 2.75 | 20.8 | 0.698 | no |
| ff, 110 C | 16 | nfet_01v8_lvt | 0.4 | 0.9727 | 17.30 | 0.0748 | 0.0735 | 0.0773 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 16 | nfet_01v8_lvt | 0.45 | 0.9671 | 18.24 | 0.1741 | 0.1708 | 0.1798 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 16 | nfet_01v8_lvt | 0.5 | 0.9617 | 19.18 | 0.3910 | 0.3833 | 0.4038 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 16 | nfet_01v8_lvt | 0.55 | 0.9566 | 20.14 | 1.0267 | 1.0062 | 1.1894 | 1.0276 | 0.09 | 2.08 | 15.8 | 0.690 | no |
| ff, 110 C | 16 | nfet_01v8_lvt | 0.6 | 0.9516 | 21.13 | 2.0612 | 2.0166 | 2.3689 | 2.0555 | 0.28 | 1.89 | 15.2 | 0.699 | no |
| ff, 110 C | 16 | nfet_01v8_lvt | 0.65 | 0.9466 | 22.16 | 4.2472 | 4.1439 | 4.5551 | out of range: fails at 4 um, so its width lies above the range | none | none | none | 0.779 | no |
| ff, 110 C | 16 | nfet_01v8_lvt | 0.7 | 0.9417 | 23.23 | 6.6418 | 6.4721 | 7.1364 | out of range: fails at 4 um, so its width lies above the range | none | none | none | 0.779 | no |
| ff, 110 C | 32 | nfet_01v8_lvt | 0.4 | 0.9727 | 17.30 | 0.1497 | 0.1470 | 0.1546 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 32 | nfet_01v8_lvt | 0.45 | 0.9671 | 18.24 | 0.3481 | 0.3417 | 0.3596 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 32 | nfet_01v8_lvt | 0.5 | 0.9617 | 19.18 | 0.9887 | 0.9450 | 1.1184 | 0.9812 | 0.77 | 3.69 | 14.0 | 0.673 | no |
| ff, 110 C | 32 | nfet_01v8_lvt | 0.55 | 0.9566 | 20.14 | 2.1394 | 2.0952 | 2.4487 | 2.1291 | 0.48 | 1.60 | 15.0 | 0.699 | no |
| ff, 110 C | 32 | nfet_01v8_lvt | 0.6 | 0.9516 | 21.13 | 4.9033 | 4.7898 | 5.2490 | out of range: fails at 4 um, so its width lies above the range | none | none | none | 0.779 | no |
| ff, 110 C | 32 | nfet_01v8_lvt | 0.65 | 0.9466 | 22.16 | 8.4945 | 8.2878 | 9.1102 | out of range: fails at 4 um, so its width lies above the range | none | none | none | 0.779 | no |
| ff, 110 C | 32 | nfet_01v8_lvt | 0.7 | 0.9417 | 23.23 | 13.2837 | 12.9441 | 14.2727 | out of range: fails at 4 um, so its width lies above the range | none | none | none | 0.779 | no |
| ff, 110 C | 4 | nfet_01v8 | 0.4 | 0.9727 | 17.30 | 0.0023 | 0.0022 | 0.0024 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8 | 0.45 | 0.9671 | 18.24 | 0.0055 | 0.0054 | 0.0056 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8 | 0.5 | 0.9617 | 19.18 | 0.0128 | 0.0125 | 0.0132 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8 | 0.55 | 0.9566 | 20.14 | 0.0288 | 0.0282 | 0.0298 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8 | 0.6 | 0.9516 | 21.13 | 0.0618 | 0.0605 | 0.0639 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8 | 0.65 | 0.9466 | 22.16 | 0.1251 | 0.1222 | 0.1292 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 4 | nfet_01v8 | 0.7 | 0.9417 | 23.23 | 0.2367 | 0.2310 | 0.2444 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8 | 0.4 | 0.9727 | 17.30 | 0.0046 | 0.0045 | 0.0047 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8 | 0.45 | 0.9671 | 18.24 | 0.0109 | 0.0107 | 0.0113 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8 | 0.5 | 0.9617 | 19.18 | 0.0256 | 0.0251 | 0.0264 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8 | 0.55 | 0.9566 | 20.14 | 0.0576 | 0.0564 | 0.0595 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8 | 0.6 | 0.9516 | 21.13 | 0.1237 | 0.1210 | 0.1277 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8 | 0.65 | 0.9466 | 22.16 | 0.2502 | 0.2445 | 0.2583 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 8 | nfet_01v8 | 0.7 | 0.9417 | 23.23 | 0.4738 | 0.4625 | 0.4892 | 0.4746 | 0.15 | 2.55 | 3.1 | 0.922 | yes |
| ff, 110 C | 16 | nfet_01v8 | 0.4 | 0.9727 | 17.30 | 0.0091 | 0.0090 | 0.0094 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 16 | nfet_01v8 | 0.45 | 0.9671 | 18.24 | 0.0219 | 0.0215 | 0.0226 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 16 | nfet_01v8 | 0.5 | 0.9617 | 19.18 | 0.0511 | 0.0501 | 0.0528 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 16 | nfet_01v8 | 0.55 | 0.9566 | 20.14 | 0.1152 | 0.1129 | 0.1190 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 16 | nfet_01v8 | 0.6 | 0.9516 | 21.13 | 0.2474 | 0.2420 | 0.2555 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 16 | nfet_01v8 | 0.65 | 0.9466 | 22.16 | 0.5011 | 0.4896 | 0.5174 | 0.5014 | 0.06 | 2.35 | 3.2 | 0.924 | yes |
| ff, 110 C | 16 | nfet_01v8 | 0.7 | 0.9417 | 23.23 | 1.1868 | 1.1590 | 1.3934 | 1.1882 | 0.12 | 2.46 | 17.3 | 0.692 | no |
| ff, 110 C | 32 | nfet_01v8 | 0.4 | 0.9727 | 17.30 | 0.0182 | 0.0179 | 0.0188 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 32 | nfet_01v8 | 0.45 | 0.9671 | 18.24 | 0.0438 | 0.0429 | 0.0452 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 32 | nfet_01v8 | 0.5 | 0.9617 | 19.18 | 0.1023 | 0.1003 | 0.1056 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 32 | nfet_01v8 | 0.55 | 0.9566 | 20.14 | 0.2305 | 0.2257 | 0.2381 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.919 | yes |
| ff, 110 C | 32 | nfet_01v8 | 0.6 | 0.9516 | 21.13 | 0.4955 | 0.4847 | 0.5117 | 0.4948 | 0.13 | 2.05 | 3.4 | 0.924 | yes |
| ff, 110 C | 32 | nfet_01v8 | 0.65 | 0.9466 | 22.16 | 1.2575 | 1.2291 | 1.4690 | 1.2582 | 0.06 | 2.31 | 16.8 | 0.692 | no |
| ff, 110 C | 32 | nfet_01v8 | 0.7 | 0.9417 | 23.23 | 2.4632 | 2.4033 | 2.8562 | 2.4566 | 0.27 | 2.17 | 16.3 | 0.698 | no |
| ff, 150 C | 4 | nfet_01v8_lvt | 0.4 | 1.0023 | 19.64 | 0.0320 | 0.0314 | 0.0329 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 4 | nfet_01v8_lvt | 0.45 | 0.9961 | 20.66 | 0.0679 | 0.0666 | 0.0699 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 4 | nfet_01v8_lvt | 0.5 | 0.9904 | 21.66 | 0.1391 | 0.1362 | 0.1430 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 4 | nfet_01v8_lvt | 0.55 | 0.9848 | 22.67 | 0.2683 | 0.2625 | 0.2757 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 4 | nfet_01v8_lvt | 0.6 | 0.9795 | 23.70 | 0.4805 | 0.4690 | 0.4941 | 0.4862 | 1.18 | 3.54 | 1.6 | 0.936 | yes |
| ff, 150 C | 4 | nfet_01v8_lvt | 0.65 | 0.9742 | 24.76 | 1.0023 | 0.9992 | 1.1642 | 1.0141 | 1.16 | 1.47 | 14.8 | 0.676 | no |
| ff, 150 C | 4 | nfet_01v8_lvt | 0.7 | 0.9691 | 25.86 | 1.5684 | 1.5263 | 1.8573 | 1.5923 | 1.50 | 4.15 | 16.6 | 0.675 | no |
| ff, 150 C | 8 | nfet_01v8_lvt | 0.4 | 1.0023 | 19.64 | 0.0640 | 0.0628 | 0.0659 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 8 | nfet_01v8_lvt | 0.45 | 0.9961 | 20.66 | 0.1359 | 0.1332 | 0.1397 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 8 | nfet_01v8_lvt | 0.5 | 0.9904 | 21.66 | 0.2782 | 0.2724 | 0.2860 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 8 | nfet_01v8_lvt | 0.55 | 0.9848 | 22.67 | 0.5441 | 0.5317 | 0.5699 | 0.5536 | 1.71 | 3.95 | 2.9 | 0.939 | yes |
| ff, 150 C | 8 | nfet_01v8_lvt | 0.6 | 0.9795 | 23.70 | 1.2564 | 1.2268 | 1.4596 | 1.2806 | 1.89 | 4.20 | 14.0 | 0.676 | no |
| ff, 150 C | 8 | nfet_01v8_lvt | 0.65 | 0.9742 | 24.76 | 2.1792 | 2.1274 | 2.5156 | 2.1861 | 0.32 | 2.69 | 15.1 | 0.674 | no |
| ff, 150 C | 8 | nfet_01v8_lvt | 0.7 | 0.9691 | 25.86 | 3.5845 | 3.4181 | 4.0875 | 3.5950 | 0.29 | 4.92 | 13.7 | 0.708 | no |
| ff, 150 C | 16 | nfet_01v8_lvt | 0.4 | 1.0023 | 19.64 | 0.1281 | 0.1257 | 0.1317 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 16 | nfet_01v8_lvt | 0.45 | 0.9961 | 20.66 | 0.2718 | 0.2664 | 0.2795 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 16 | nfet_01v8_lvt | 0.5 | 0.9904 | 21.66 | 0.5737 | 0.5581 | 0.6010 | 0.5760 | 0.40 | 3.11 | 4.3 | 0.891 | yes |
| ff, 150 C | 16 | nfet_01v8_lvt | 0.55 | 0.9848 | 22.67 | 1.4314 | 1.3984 | 1.6605 | 1.4549 | 1.62 | 3.89 | 14.1 | 0.675 | no |
| ff, 150 C | 16 | nfet_01v8_lvt | 0.6 | 0.9795 | 23.70 | 2.6940 | 2.6314 | 3.1682 | 2.7183 | 0.90 | 3.20 | 16.5 | 0.675 | no |
| ff, 150 C | 16 | nfet_01v8_lvt | 0.65 | 0.9742 | 24.76 | 5.0775 | 4.9471 | 5.4572 | out of range: fails at 4 um, so its width lies above the range | none | none | none | 0.763 | no |
| ff, 150 C | 16 | nfet_01v8_lvt | 0.7 | 0.9691 | 25.86 | 7.5944 | 7.3905 | 8.1751 | out of range: fails at 4 um, so its width lies above the range | none | none | none | 0.763 | no |
| ff, 150 C | 32 | nfet_01v8_lvt | 0.4 | 1.0023 | 19.64 | 0.2561 | 0.2513 | 0.2635 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 32 | nfet_01v8_lvt | 0.45 | 0.9961 | 20.66 | 0.5558 | 0.5405 | 0.5803 | 0.5585 | 0.49 | 3.22 | 3.9 | 0.901 | yes |
| ff, 150 C | 32 | nfet_01v8_lvt | 0.5 | 0.9904 | 21.66 | 1.4901 | 1.4570 | 1.7212 | 1.5071 | 1.13 | 3.33 | 14.2 | 0.675 | no |
| ff, 150 C | 32 | nfet_01v8_lvt | 0.55 | 0.9848 | 22.67 | 3.1206 | 2.9705 | 3.6754 | 3.0953 | 0.82 | 4.03 | 18.7 | 0.681 | no |
| ff, 150 C | 32 | nfet_01v8_lvt | 0.6 | 0.9795 | 23.70 | 6.2369 | 6.0837 | 6.6928 | out of range: fails at 4 um, so its width lies above the range | none | none | none | 0.763 | no |
| ff, 150 C | 32 | nfet_01v8_lvt | 0.65 | 0.9742 | 24.76 | 10.1550 | 9.8942 | 10.9143 | out of range: fails at 4 um, so its width lies above the range | none | none | none | 0.763 | no |
| ff, 150 C | 32 | nfet_01v8_lvt | 0.7 | 0.9691 | 25.86 | 15.1887 | 14.7811 | 16.3502 | out of range: fails at 4 um, so its width lies above the range | none | none | none | 0.763 | no |
| ff, 150 C | 4 | nfet_01v8 | 0.4 | 1.0023 | 19.64 | 0.0045 | 0.0044 | 0.0046 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 4 | nfet_01v8 | 0.45 | 0.9961 | 20.66 | 0.0098 | 0.0096 | 0.0101 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 4 | nfet_01v8 | 0.5 | 0.9904 | 21.66 | 0.0207 | 0.0203 | 0.0213 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 4 | nfet_01v8 | 0.55 | 0.9848 | 22.67 | 0.0425 | 0.0416 | 0.0437 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 4 | nfet_01v8 | 0.6 | 0.9795 | 23.70 | 0.0834 | 0.0815 | 0.0857 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 4 | nfet_01v8 | 0.65 | 0.9742 | 24.76 | 0.1559 | 0.1521 | 0.1601 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 4 | nfet_01v8 | 0.7 | 0.9691 | 25.86 | 0.2760 | 0.2691 | 0.2833 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 8 | nfet_01v8 | 0.4 | 1.0023 | 19.64 | 0.0090 | 0.0088 | 0.0093 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 8 | nfet_01v8 | 0.45 | 0.9961 | 20.66 | 0.0196 | 0.0192 | 0.0201 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 8 | nfet_01v8 | 0.5 | 0.9904 | 21.66 | 0.0415 | 0.0406 | 0.0427 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 8 | nfet_01v8 | 0.55 | 0.9848 | 22.67 | 0.0850 | 0.0831 | 0.0873 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 8 | nfet_01v8 | 0.6 | 0.9795 | 23.70 | 0.1668 | 0.1630 | 0.1714 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 8 | nfet_01v8 | 0.65 | 0.9742 | 24.76 | 0.3117 | 0.3043 | 0.3201 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 8 | nfet_01v8 | 0.7 | 0.9691 | 25.86 | 0.5675 | 0.5457 | 0.5950 | 0.5709 | 0.61 | 4.43 | 4.2 | 0.894 | yes |
| ff, 150 C | 16 | nfet_01v8 | 0.4 | 1.0023 | 19.64 | 0.0180 | 0.0177 | 0.0185 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 16 | nfet_01v8 | 0.45 | 0.9961 | 20.66 | 0.0392 | 0.0384 | 0.0403 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 16 | nfet_01v8 | 0.5 | 0.9904 | 21.66 | 0.0830 | 0.0813 | 0.0853 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 16 | nfet_01v8 | 0.55 | 0.9848 | 22.67 | 0.1700 | 0.1663 | 0.1747 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 16 | nfet_01v8 | 0.6 | 0.9795 | 23.70 | 0.3336 | 0.3260 | 0.3427 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 16 | nfet_01v8 | 0.65 | 0.9742 | 24.76 | 0.6752 | 0.6523 | 0.7279 | 0.6719 | 0.48 | 2.92 | 8.3 | 0.831 | yes |
| ff, 150 C | 16 | nfet_01v8 | 0.7 | 0.9691 | 25.86 | 1.4817 | 1.4424 | 1.7505 | 1.5004 | 1.25 | 3.87 | 16.7 | 0.675 | no |
| ff, 150 C | 32 | nfet_01v8 | 0.4 | 1.0023 | 19.64 | 0.0360 | 0.0354 | 0.0371 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 32 | nfet_01v8 | 0.45 | 0.9961 | 20.66 | 0.0783 | 0.0768 | 0.0805 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 32 | nfet_01v8 | 0.5 | 0.9904 | 21.66 | 0.1660 | 0.1625 | 0.1706 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 32 | nfet_01v8 | 0.55 | 0.9848 | 22.67 | 0.3399 | 0.3325 | 0.3493 | out of range: holds at 0.42 um, so its width lies below the range | none | none | none | 0.934 | yes |
| ff, 150 C | 32 | nfet_01v8 | 0.6 | 0.9795 | 23.70 | 0.7502 | 0.7244 | 0.9996 | 0.7468 | 0.45 | 3.00 | 33.9 | 0.787 | no |
| ff, 150 C | 32 | nfet_01v8 | 0.65 | 0.9742 | 24.76 | 1.7031 | 1.6584 | 2.0107 | 1.7085 | 0.32 | 2.93 | 17.7 | 0.675 | no |
| ff, 150 C | 32 | nfet_01v8 | 0.7 | 0.9691 | 25.86 | 3.2814 | 3.1489 | 3.8609 | 3.2275 | 1.67 | 2.43 | 19.6 | 0.688 | no |

## Which corner needs the widest keeper at 150 C

Each corner is ranked by N Isub / Ik on ngspice operating points: one pulldown at 1.0 um with its gate at 10% of VDD, and the keeper at 0.42 um with VGS at VDD, each drain at that corner's own VDIN. The ranking is printed and not judged. Widths are for OR32.

| Rank | Corner | VDIN | Leakage, nfet_01v8_lvt | Leakage, nfet_01v8 | Keeper (uA/um) | OR32 width, nfet_01v8_lvt | OR32 width, nfet_01v8 |
|---:|---|---:|---:|---:|---:|---:|---:|
| 1 | sf | 0.9090 | 26.68 | 4.096 | 97.25 | 0.00878 | 0.00135 |
| 2 | ff | 1.0609 | 32.7 | 4.406 | 134.26 | 0.00779 | 0.00105 |
| 3 | fs | 1.1199 | 2.508 | 0.4768 | 124.46 | 0.00064 | 0.00012 |
