Written by `ondel resistor-tc designs/sensor_buffer --tables build/char --out build/resistor_tc` on 2026-12-25.

# Resistor temperature coefficient of sensor_buffer

The loop bench at 5 pF, once with the kit's res_xhigh_po, which ngspice runs flat over temperature as
sign-off sees it, and once with RZ and RB on a linear copy that carries the model card's tc1 and tc2.
R_Z is read from a lone copy of RZ in the same deck at 1 uA, and g_m2 is M6's g_m in the same .op.
The card resistor leaves out the kit's voltage coefficients.

| point | figure | predicted (card) | card bench | flat bench | card - flat |
|---|---|---|---|---|---|
| tt -40 C 1.8 V | R_Z (kOhm) | 14.571 | 14.571 | 12.438 | +2.133 |
| tt -40 C 1.8 V | g_m2 (uS) | 432.9 | 431.0 | 485.1 | -54.1 |
| tt -40 C 1.8 V | R_Z*g_m2 | 6.308 | 6.280 | 6.034 | +0.246 |
| tt -40 C 1.8 V | crossover (MHz) | 12.77 | 12.59 | 14.16 | -1.57 |
| tt -40 C 1.8 V | phase margin (deg) | 67.19 | 68.82 | 67.74 | +1.08 |
| tt -40 C 1.8 V | supply current (uA) | 31.17 | 30.85 | 36.20 | -5.35 |
| tt 27 C 1.8 V | R_Z (kOhm) | 12.380 | 12.380 | 12.442 | -0.061 |
| tt 27 C 1.8 V | g_m2 (uS) | 496.7 | 492.5 | 490.6 | +1.9 |
| tt 27 C 1.8 V | R_Z*g_m2 | 6.149 | 6.098 | 6.104 | -0.006 |
| tt 27 C 1.8 V | crossover (MHz) | 15.80 | 15.76 | 15.70 | +0.06 |
| tt 27 C 1.8 V | phase margin (deg) | 65.91 | 67.41 | 67.43 | -0.02 |
| tt 27 C 1.8 V | supply current (uA) | 47.22 | 46.75 | 46.51 | +0.23 |
| tt 125 C 1.8 V | R_Z (kOhm) | 9.707 | 9.707 | 12.418 | -2.712 |
| tt 125 C 1.8 V | g_m2 (uS) | 618.4 | 614.4 | 510.0 | +104.4 |
| tt 125 C 1.8 V | R_Z*g_m2 | 6.003 | 5.964 | 6.334 | -0.370 |
| tt 125 C 1.8 V | crossover (MHz) | 20.26 | 20.50 | 17.41 | +3.09 |
| tt 125 C 1.8 V | phase margin (deg) | 65.42 | 66.69 | 68.01 | -1.32 |
| tt 125 C 1.8 V | supply current (uA) | 80.36 | 79.93 | 62.29 | +17.64 |
| ss_hh -40 C 1.62 V | R_Z (kOhm) | 16.892 | 16.892 | 14.300 | +2.592 |
| ss_hh -40 C 1.62 V | g_m2 (uS) | 368.5 | 371.6 | 426.0 | -54.4 |
| ss_hh -40 C 1.62 V | R_Z*g_m2 | 6.225 | 6.277 | 6.093 | +0.185 |
| ss_hh -40 C 1.62 V | crossover (MHz) | 10.10 | 10.24 | 11.68 | -1.43 |
| ss_hh -40 C 1.62 V | phase margin (deg) | 71.74 | 73.26 | 72.38 | +0.88 |
| ss_hh -40 C 1.62 V | supply current (uA) | 25.70 | 26.03 | 30.81 | -4.78 |
| ff_hh -40 C 1.62 V | R_Z (kOhm) | 16.892 | 16.892 | 14.300 | +2.592 |
| ff_hh -40 C 1.62 V | g_m2 (uS) | 375.3 | 365.7 | 420.5 | -54.9 |
| ff_hh -40 C 1.62 V | R_Z*g_m2 | 6.340 | 6.177 | 6.014 | +0.163 |
| ff_hh -40 C 1.62 V | crossover (MHz) | 10.42 | 9.93 | 11.35 | -1.43 |
| ff_hh -40 C 1.62 V | phase margin (deg) | 72.13 | 73.56 | 72.72 | +0.84 |
| ff_hh -40 C 1.62 V | supply current (uA) | 26.01 | 25.25 | 29.89 | -4.64 |
| ff_ll 125 C 1.98 V | R_Z (kOhm) | 8.411 | 8.411 | 10.558 | -2.147 |
| ff_ll 125 C 1.98 V | g_m2 (uS) | 703.4 | 693.9 | 586.9 | +106.9 |
| ff_ll 125 C 1.98 V | R_Z*g_m2 | 5.917 | 5.836 | 6.197 | -0.361 |
| ff_ll 125 C 1.98 V | crossover (MHz) | 24.03 | 24.13 | 20.78 | +3.35 |
| ff_ll 125 C 1.98 V | phase margin (deg) | 60.24 | 61.46 | 62.88 | -1.42 |
| ff_ll 125 C 1.98 V | supply current (uA) | 94.84 | 93.28 | 74.09 | +19.18 |
| ss_ll 125 C 1.98 V | R_Z (kOhm) | 8.411 | 8.411 | 10.558 | -2.147 |
| ss_ll 125 C 1.98 V | g_m2 (uS) | 687.3 | 689.2 | 584.0 | +105.2 |
| ss_ll 125 C 1.98 V | R_Z*g_m2 | 5.781 | 5.797 | 6.166 | -0.369 |
| ss_ll 125 C 1.98 V | crossover (MHz) | 23.32 | 24.04 | 20.76 | +3.28 |
| ss_ll 125 C 1.98 V | phase margin (deg) | 59.49 | 60.78 | 62.22 | -1.44 |
| ss_ll 125 C 1.98 V | supply current (uA) | 94.18 | 94.85 | 75.36 | +19.48 |

## Extremes over these points

| figure | limit | card bench | flat bench |
|---|---|---|---|
| lowest crossover (MHz) | at least 10 | 9.93 at ff_hh -40 C 1.62 V | 11.35 at ff_hh -40 C 1.62 V |
| lowest phase margin (deg) | at least 55 | 60.78 at ss_ll 125 C 1.98 V | 62.22 at ss_ll 125 C 1.98 V |
| highest supply current (uA) | at most 100 | 94.85 at ss_ll 125 C 1.98 V | 75.36 at ss_ll 125 C 1.98 V |
