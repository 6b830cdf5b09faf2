Written by `ondel resistor-tc designs/sensor_buffer --tables build/char --out build/resistor_tc` on 2026-12-25.

# Resistor temperature coefficient of sensor_buffer

The loop bench at 5 pF, once with the kit's res_xhigh_po, which ngspice runs flat over temperature as
sign-off sees it, and once with RZ and RB on a linear copy that carries the model card's tc1 and tc2.
R_Z is read from a lone copy of RZ in the same deck at 1 uA, and g_m2 is M6's g_m in the same .op.
The card resistor leaves out the kit's voltage coefficients.

| point | figure | predicted (card) | card bench | flat bench | card - flat |
|---|---|---|---|---|---|
| tt -40 C 1.8 V | R_Z (kOhm) | 14.710 | 14.710 | 12.556 | +2.153 |
| tt -40 C 1.8 V | g_m2 (uS) | 433.1 | 426.1 | 484.3 | -58.3 |
| tt -40 C 1.8 V | R_Z*g_m2 | 6.371 | 6.267 | 6.081 | +0.186 |
| tt -40 C 1.8 V | crossover (MHz) | 12.68 | 12.05 | 13.65 | -1.60 |
| tt -40 C 1.8 V | phase margin (deg) | 67.91 | 68.59 | 67.71 | +0.89 |
| tt -40 C 1.8 V | supply current (uA) | 30.67 | 30.21 | 35.44 | -5.23 |
| tt 27 C 1.8 V | R_Z (kOhm) | 12.498 | 12.498 | 12.560 | -0.062 |
| tt 27 C 1.8 V | g_m2 (uS) | 498.2 | 492.1 | 490.1 | +1.9 |
| tt 27 C 1.8 V | R_Z*g_m2 | 6.227 | 6.150 | 6.156 | -0.006 |
| tt 27 C 1.8 V | crossover (MHz) | 15.74 | 15.22 | 15.16 | +0.06 |
| tt 27 C 1.8 V | phase margin (deg) | 66.47 | 67.39 | 67.41 | -0.02 |
| tt 27 C 1.8 V | supply current (uA) | 46.48 | 45.76 | 45.54 | +0.23 |
| tt 125 C 1.8 V | R_Z (kOhm) | 9.799 | 9.799 | 12.536 | -2.738 |
| tt 125 C 1.8 V | g_m2 (uS) | 623.0 | 615.5 | 510.1 | +105.4 |
| tt 125 C 1.8 V | R_Z*g_m2 | 6.105 | 6.031 | 6.395 | -0.363 |
| tt 125 C 1.8 V | crossover (MHz) | 20.19 | 19.89 | 16.83 | +3.06 |
| tt 125 C 1.8 V | phase margin (deg) | 65.60 | 66.70 | 68.04 | -1.34 |
| tt 125 C 1.8 V | supply current (uA) | 79.32 | 78.25 | 60.99 | +17.27 |
| ss_hh -40 C 1.62 V | R_Z (kOhm) | 17.053 | 17.053 | 14.436 | +2.617 |
| ss_hh -40 C 1.62 V | g_m2 (uS) | 368.6 | 370.2 | 425.0 | -54.7 |
| ss_hh -40 C 1.62 V | R_Z*g_m2 | 6.285 | 6.314 | 6.135 | +0.179 |
| ss_hh -40 C 1.62 V | crossover (MHz) | 10.03 | 9.83 | 11.22 | -1.39 |
| ss_hh -40 C 1.62 V | phase margin (deg) | 72.80 | 73.28 | 72.40 | +0.87 |
| ss_hh -40 C 1.62 V | supply current (uA) | 25.26 | 25.49 | 30.16 | -4.67 |
| ff_ll 125 C 1.98 V | R_Z (kOhm) | 8.491 | 8.491 | 10.659 | -2.167 |
| ff_ll 125 C 1.98 V | g_m2 (uS) | 715.5 | 695.6 | 587.4 | +108.1 |
| ff_ll 125 C 1.98 V | R_Z*g_m2 | 6.075 | 5.906 | 6.261 | -0.355 |
| ff_ll 125 C 1.98 V | crossover (MHz) | 24.47 | 23.47 | 20.15 | +3.32 |
| ff_ll 125 C 1.98 V | phase margin (deg) | 60.44 | 61.41 | 62.83 | -1.42 |
| ff_ll 125 C 1.98 V | supply current (uA) | 94.28 | 91.32 | 72.54 | +18.77 |

## Extremes over these points

| figure | limit | card bench | flat bench |
|---|---|---|---|
| lowest crossover (MHz) | at least 10 | 9.83 at ss_hh -40 C 1.62 V | 11.22 at ss_hh -40 C 1.62 V |
| lowest phase margin (deg) | at least 55 | 61.41 at ff_ll 125 C 1.98 V | 62.83 at ff_ll 125 C 1.98 V |
| highest supply current (uA) | at most 100 | 91.32 at ff_ll 125 C 1.98 V | 72.54 at ff_ll 125 C 1.98 V |
