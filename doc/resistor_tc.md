Written by `ondel resistor-tc designs/sensor_buffer --tables build/char --out build/resistor_tc` on 2026-12-25.

# Resistor temperature coefficient of sensor_buffer

The loop bench at 5 pF, once with the kit's res_xhigh_po, which ngspice runs flat over temperature as
sign-off sees it, and once with RZ and RB on a linear copy that carries the model card's tc1 and tc2.
R_Z is read from a lone copy of RZ in the same deck at 1 uA, and g_m2 is M6's g_m in the same .op.
The card resistor leaves out the kit's voltage coefficients.

| point | figure | predicted (card) | card bench | flat bench | card - flat |
|---|---|---|---|---|---|
| tt -40 C 1.8 V | R_Z (kOhm) | 14.346 | 14.346 | 12.246 | +2.100 |
| tt -40 C 1.8 V | g_m2 (uS) | 308.2 | 307.4 | 343.4 | -36.0 |
| tt -40 C 1.8 V | R_Z*g_m2 | 4.421 | 4.410 | 4.205 | +0.205 |
| tt -40 C 1.8 V | crossover (MHz) | 13.01 | 12.96 | 14.27 | -1.31 |
| tt -40 C 1.8 V | phase margin (deg) | 74.87 | 76.31 | 75.13 | +1.18 |
| tt -40 C 1.8 V | supply current (uA) | 30.92 | 30.71 | 36.06 | -5.36 |
| tt 27 C 1.8 V | R_Z (kOhm) | 12.189 | 12.189 | 12.249 | -0.060 |
| tt 27 C 1.8 V | g_m2 (uS) | 350.0 | 348.0 | 346.8 | +1.2 |
| tt 27 C 1.8 V | R_Z*g_m2 | 4.266 | 4.242 | 4.248 | -0.006 |
| tt 27 C 1.8 V | crossover (MHz) | 15.52 | 15.62 | 15.57 | +0.05 |
| tt 27 C 1.8 V | phase margin (deg) | 73.68 | 75.07 | 75.09 | -0.02 |
| tt 27 C 1.8 V | supply current (uA) | 46.86 | 46.55 | 46.32 | +0.23 |
| tt 125 C 1.8 V | R_Z (kOhm) | 9.557 | 9.557 | 12.226 | -2.669 |
| tt 125 C 1.8 V | g_m2 (uS) | 427.0 | 425.1 | 358.2 | +66.9 |
| tt 125 C 1.8 V | R_Z*g_m2 | 4.081 | 4.063 | 4.379 | -0.316 |
| tt 125 C 1.8 V | crossover (MHz) | 19.01 | 19.31 | 17.08 | +2.23 |
| tt 125 C 1.8 V | phase margin (deg) | 72.84 | 74.08 | 75.63 | -1.55 |
| tt 125 C 1.8 V | supply current (uA) | 79.89 | 79.57 | 61.97 | +17.59 |
| ss_hh -40 C 1.62 V | R_Z (kOhm) | 16.631 | 16.631 | 14.080 | +2.552 |
| ss_hh -40 C 1.62 V | g_m2 (uS) | 270.7 | 267.7 | 303.7 | -36.1 |
| ss_hh -40 C 1.62 V | R_Z*g_m2 | 4.501 | 4.452 | 4.277 | +0.175 |
| ss_hh -40 C 1.62 V | crossover (MHz) | 11.03 | 10.83 | 12.07 | -1.24 |
| ss_hh -40 C 1.62 V | phase margin (deg) | 78.33 | 79.73 | 78.78 | +0.95 |
| ss_hh -40 C 1.62 V | supply current (uA) | 26.06 | 25.86 | 30.63 | -4.77 |
| ff_hh -40 C 1.62 V | R_Z (kOhm) | 16.631 | 16.631 | 14.080 | +2.552 |
| ff_hh -40 C 1.62 V | g_m2 (uS) | 266.0 | 265.0 | 301.7 | -36.7 |
| ff_hh -40 C 1.62 V | R_Z*g_m2 | 4.424 | 4.407 | 4.248 | +0.159 |
| ff_hh -40 C 1.62 V | crossover (MHz) | 10.59 | 10.53 | 11.79 | -1.26 |
| ff_hh -40 C 1.62 V | phase margin (deg) | 78.48 | 80.04 | 79.10 | +0.94 |
| ff_hh -40 C 1.62 V | supply current (uA) | 25.33 | 25.16 | 29.82 | -4.66 |
| ff_ll 125 C 1.98 V | R_Z (kOhm) | 8.282 | 8.282 | 10.395 | -2.113 |
| ff_ll 125 C 1.98 V | g_m2 (uS) | 478.1 | 476.8 | 408.9 | +67.9 |
| ff_ll 125 C 1.98 V | R_Z*g_m2 | 3.959 | 3.949 | 4.250 | -0.301 |
| ff_ll 125 C 1.98 V | crossover (MHz) | 21.68 | 22.18 | 19.80 | +2.38 |
| ff_ll 125 C 1.98 V | phase margin (deg) | 68.33 | 69.54 | 71.39 | -1.85 |
| ff_ll 125 C 1.98 V | supply current (uA) | 93.33 | 92.97 | 73.81 | +19.16 |
| ss_ll 125 C 1.98 V | R_Z (kOhm) | 8.282 | 8.282 | 10.395 | -2.113 |
| ss_ll 125 C 1.98 V | g_m2 (uS) | 473.0 | 470.6 | 404.4 | +66.2 |
| ss_ll 125 C 1.98 V | R_Z*g_m2 | 3.917 | 3.897 | 4.204 | -0.307 |
| ss_ll 125 C 1.98 V | crossover (MHz) | 21.58 | 21.89 | 19.61 | +2.28 |
| ss_ll 125 C 1.98 V | phase margin (deg) | 67.72 | 68.86 | 70.78 | -1.92 |
| ss_ll 125 C 1.98 V | supply current (uA) | 94.71 | 94.30 | 74.90 | +19.39 |
| sf -40 C 1.62 V | R_Z (kOhm) | 14.346 | 14.346 | 12.246 | +2.100 |
| sf -40 C 1.62 V | g_m2 (uS) | 295.1 | 290.3 | 327.0 | -36.8 |
| sf -40 C 1.62 V | R_Z*g_m2 | 4.234 | 4.164 | 4.005 | +0.159 |
| sf -40 C 1.62 V | crossover (MHz) | 11.62 | 11.39 | 12.64 | -1.24 |
| sf -40 C 1.62 V | phase margin (deg) | 72.83 | 73.55 | 72.20 | +1.35 |
| sf -40 C 1.62 V | supply current (uA) | 28.88 | 28.66 | 33.71 | -5.05 |
| fs -40 C 1.62 V | R_Z (kOhm) | 14.346 | 14.346 | 12.246 | +2.100 |
| fs -40 C 1.62 V | g_m2 (uS) | 305.6 | 306.2 | 344.3 | -38.1 |
| fs -40 C 1.62 V | R_Z*g_m2 | 4.384 | 4.393 | 4.216 | +0.176 |
| fs -40 C 1.62 V | crossover (MHz) | 12.91 | 12.83 | 14.20 | -1.37 |
| fs -40 C 1.62 V | phase margin (deg) | 74.38 | 75.98 | 74.95 | +1.04 |
| fs -40 C 1.62 V | supply current (uA) | 30.88 | 30.66 | 36.01 | -5.35 |

## Extremes over these points

| figure | limit | card bench | flat bench |
|---|---|---|---|
| lowest crossover (MHz) | at least 10 | 10.53 at ff_hh -40 C 1.62 V | 11.79 at ff_hh -40 C 1.62 V |
| lowest phase margin (deg) | at least 55 | 68.86 at ss_ll 125 C 1.98 V | 70.78 at ss_ll 125 C 1.98 V |
| highest supply current (uA) | at most 100 | 94.30 at ss_ll 125 C 1.98 V | 74.90 at ss_ll 125 C 1.98 V |
