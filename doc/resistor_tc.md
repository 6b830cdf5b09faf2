Written by `ondel resistor-tc designs/sensor_buffer --tables build/char --out build/resistor_tc` on 2026-12-25.

# Resistor temperature coefficient of sensor_buffer

The loop bench at 5 pF, once with the kit's res_xhigh_po, which ngspice runs flat over temperature as
sign-off sees it, and once with RZ and RB on a linear copy that carries the model card's tc1 and tc2.
R_Z is read from a lone copy of RZ in the same deck at 1 uA, and g_m2 is M6's g_m in the same .op.
The card resistor leaves out the kit's voltage coefficients.

| point | figure | predicted (card) | card bench | flat bench | card - flat |
|---|---|---|---|---|---|
| tt -40 C 1.8 V | R_Z (kOhm) | 13.706 | 13.706 | 11.699 | +2.006 |
| tt -40 C 1.8 V | g_m2 (uS) | 394.5 | 392.9 | 444.2 | -51.4 |
| tt -40 C 1.8 V | R_Z*g_m2 | 5.407 | 5.384 | 5.197 | +0.187 |
| tt -40 C 1.8 V | crossover (MHz) | 13.26 | 13.15 | 14.76 | -1.61 |
| tt -40 C 1.8 V | phase margin (deg) | 70.81 | 72.32 | 71.34 | +0.97 |
| tt -40 C 1.8 V | supply current (uA) | 32.07 | 31.84 | 37.38 | -5.54 |
| tt 27 C 1.8 V | R_Z (kOhm) | 11.645 | 11.645 | 11.703 | -0.058 |
| tt 27 C 1.8 V | g_m2 (uS) | 450.5 | 447.3 | 445.6 | +1.7 |
| tt 27 C 1.8 V | R_Z*g_m2 | 5.247 | 5.209 | 5.215 | -0.006 |
| tt 27 C 1.8 V | crossover (MHz) | 16.19 | 16.22 | 16.16 | +0.06 |
| tt 27 C 1.8 V | phase margin (deg) | 69.56 | 70.98 | 71.00 | -0.02 |
| tt 27 C 1.8 V | supply current (uA) | 48.60 | 48.25 | 48.01 | +0.24 |
| tt 125 C 1.8 V | R_Z (kOhm) | 9.130 | 9.130 | 11.680 | -2.549 |
| tt 125 C 1.8 V | g_m2 (uS) | 555.5 | 552.0 | 461.6 | +90.4 |
| tt 125 C 1.8 V | R_Z*g_m2 | 5.072 | 5.040 | 5.391 | -0.351 |
| tt 125 C 1.8 V | crossover (MHz) | 20.35 | 20.64 | 17.82 | +2.82 |
| tt 125 C 1.8 V | phase margin (deg) | 68.89 | 70.11 | 71.57 | -1.46 |
| tt 125 C 1.8 V | supply current (uA) | 82.83 | 82.49 | 64.26 | +18.23 |
| ss_hh -40 C 1.62 V | R_Z (kOhm) | 15.889 | 15.889 | 13.451 | +2.438 |
| ss_hh -40 C 1.62 V | g_m2 (uS) | 344.8 | 340.9 | 388.8 | -47.9 |
| ss_hh -40 C 1.62 V | R_Z*g_m2 | 5.479 | 5.416 | 5.230 | +0.186 |
| ss_hh -40 C 1.62 V | crossover (MHz) | 11.04 | 10.82 | 12.22 | -1.41 |
| ss_hh -40 C 1.62 V | phase margin (deg) | 75.05 | 76.42 | 75.46 | +0.96 |
| ss_hh -40 C 1.62 V | supply current (uA) | 27.06 | 26.85 | 31.79 | -4.94 |
| ff_hh -40 C 1.62 V | R_Z (kOhm) | 15.889 | 15.889 | 13.451 | +2.438 |
| ff_hh -40 C 1.62 V | g_m2 (uS) | 338.0 | 336.2 | 384.7 | -48.5 |
| ff_hh -40 C 1.62 V | R_Z*g_m2 | 5.371 | 5.342 | 5.175 | +0.167 |
| ff_hh -40 C 1.62 V | crossover (MHz) | 10.60 | 10.49 | 11.90 | -1.41 |
| ff_hh -40 C 1.62 V | phase margin (deg) | 75.14 | 76.70 | 75.77 | +0.93 |
| ff_hh -40 C 1.62 V | supply current (uA) | 26.25 | 26.07 | 30.88 | -4.81 |
| ff_ll 125 C 1.98 V | R_Z (kOhm) | 7.912 | 7.912 | 9.930 | -2.018 |
| ff_ll 125 C 1.98 V | g_m2 (uS) | 624.0 | 621.4 | 529.2 | +92.2 |
| ff_ll 125 C 1.98 V | R_Z*g_m2 | 4.937 | 4.917 | 5.255 | -0.338 |
| ff_ll 125 C 1.98 V | crossover (MHz) | 23.55 | 24.09 | 21.05 | +3.04 |
| ff_ll 125 C 1.98 V | phase margin (deg) | 63.94 | 65.16 | 66.77 | -1.62 |
| ff_ll 125 C 1.98 V | supply current (uA) | 96.67 | 96.32 | 76.48 | +19.84 |
| ss_ll 125 C 1.98 V | R_Z (kOhm) | 7.912 | 7.912 | 9.930 | -2.018 |
| ss_ll 125 C 1.98 V | g_m2 (uS) | 619.7 | 615.1 | 524.8 | +90.2 |
| ss_ll 125 C 1.98 V | R_Z*g_m2 | 4.903 | 4.867 | 5.212 | -0.345 |
| ss_ll 125 C 1.98 V | crossover (MHz) | 23.59 | 23.89 | 20.94 | +2.95 |
| ss_ll 125 C 1.98 V | phase margin (deg) | 63.32 | 64.47 | 66.13 | -1.65 |
| ss_ll 125 C 1.98 V | supply current (uA) | 98.26 | 97.83 | 77.72 | +20.11 |
| sf -40 C 1.62 V | R_Z (kOhm) | 13.706 | 13.706 | 11.699 | +2.006 |
| sf -40 C 1.62 V | g_m2 (uS) | 376.1 | 370.0 | 418.9 | -48.9 |
| sf -40 C 1.62 V | R_Z*g_m2 | 5.155 | 5.070 | 4.901 | +0.170 |
| sf -40 C 1.62 V | crossover (MHz) | 11.92 | 11.71 | 13.16 | -1.46 |
| sf -40 C 1.62 V | phase margin (deg) | 68.85 | 69.84 | 68.60 | +1.23 |
| sf -40 C 1.62 V | supply current (uA) | 29.89 | 29.67 | 34.87 | -5.21 |
| fs -40 C 1.62 V | R_Z (kOhm) | 13.706 | 13.706 | 11.699 | +2.006 |
| fs -40 C 1.62 V | g_m2 (uS) | 391.6 | 391.5 | 442.6 | -51.1 |
| fs -40 C 1.62 V | R_Z*g_m2 | 5.367 | 5.366 | 5.178 | +0.187 |
| fs -40 C 1.62 V | crossover (MHz) | 13.20 | 13.04 | 14.63 | -1.59 |
| fs -40 C 1.62 V | phase margin (deg) | 70.29 | 71.94 | 70.96 | +0.98 |
| fs -40 C 1.62 V | supply current (uA) | 32.09 | 31.84 | 37.38 | -5.54 |

## Extremes over these points

| figure | limit | card bench | flat bench |
|---|---|---|---|
| lowest crossover (MHz) | at least 10 | 10.49 at ff_hh -40 C 1.62 V | 11.90 at ff_hh -40 C 1.62 V |
| lowest phase margin (deg) | at least 55 | 64.47 at ss_ll 125 C 1.98 V | 66.13 at ss_ll 125 C 1.98 V |
| highest supply current (uA) | at most 100 | 97.83 at ss_ll 125 C 1.98 V | 77.72 at ss_ll 125 C 1.98 V |
