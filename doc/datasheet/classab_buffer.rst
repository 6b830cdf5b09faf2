Written by ``ondel datasheet`` from the sign-off run with report digest 0b814c877d08, collected on 2026-12-25 at commit f49730c with changes; do not edit, run ``make datasheet``.

classab_buffer
==============

The rail-to-rail variant: complementary input pairs sharing one tail current through a current switch, a folded-cascode summing stage and a class-AB output with floating control. It ships as a netlist in this release, so every figure below is the schematic's.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - inp
     - input
     - non-inverting input
   * - inn
     - input
     - inverting input, tied to out in the application
   * - out
     - output
     - output
   * - vdd
     - supply
     - 1.62 V to 1.98 V
   * - vss
     - ground
     - ground and substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply
     - 1.62 V to 1.98 V
   * - temperature
     - -40 C to 125 C
   * - load
     - 5 pF, and 10 kOhm for the swing
   * - corners
     - the seven sign-off corners, each at its own temperature and supply

Performance
-----------

Every row of the specification at its worst point over the corners, temperatures, supplies and loads that the row names. "The class-AB buffer" gives the design and the cause of each miss.

.. list-table::
   :header-rows: 1

   * - row
     - what
     - limit
     - worst
     - at
     - margin
     - netlist
     - verdict
   * - classab_dc_gain (stretch)
     - class-AB: DC open-loop gain
     - at least 60 dB
     - 51.19 dB
     - ff_hh
     - -8.812 dB
     - schematic
     - missed (stretch)
   * - classab_ugf (stretch)
     - class-AB: unity-gain frequency, 5 pF load
     - at least 10 MHz
     - 10.63 MHz
     - ff_hh
     - 0.6279 MHz
     - schematic
     - met at the seven corner points only (stretch)
   * - classab_phase_margin (stretch)
     - class-AB: phase margin, 5 pF load
     - at least 55 deg
     - 56.91 deg
     - ss_ll
     - 1.909 deg
     - schematic
     - met at the seven corner points only (stretch)
   * - classab_supply_current (stretch)
     - class-AB: supply current, bias included
     - at most 100 uA
     - 94.62 uA
     - ff_ll
     - 5.383 uA
     - schematic
     - met at the seven corner points only (stretch)
   * - classab_swing (stretch)
     - class-AB: output swing at 1% gain loss, 10 kOhm load
     - at least 1.4 V
     - 0.081 V
     - ff_hh
     - -1.319 V
     - schematic
     - missed (stretch)
   * - classab_iq_spread (stretch)
     - class-AB: output-stage quiescent current over its design value
     - 0.7 to 1.4
     - 0.6183
     - ss_ll
     - -0.08173
     - schematic
     - missed (stretch)
   * - classab_gm_spread (stretch)
     - class-AB: input g_m spread over the rail-to-rail common mode
     - at most 15 %
     - 22.61 %
     - ff_hh
     - -7.615 %
     - schematic
     - missed (stretch)
   * - classab_startup (stretch)
     - class-AB: output settled after the supply ramp
     - at most 20 us
     - no figure
     -
     -
     -
     - not measured

Rows that miss (a stretch row gates no release):

* ``classab_dc_gain`` misses at 1 of 7 points, worst 51.19 dB at ff_hh against at least 60 dB.
* ``classab_ugf`` is met at the seven corner points, each at its own temperature and supply. Across the supply and temperature range the crossover falls below 10 MHz at sf, -40 C, 1.62 V.
* ``classab_phase_margin`` is met at the seven corner points, each at its own temperature and supply. Across the supply and temperature range the margin falls below 55 deg at ss_ll, 125 C, 1.62 V.
* ``classab_supply_current`` is met at the seven corner points, each at its own temperature and supply. Across the supply and temperature range it passes 100 uA at 125 C, at tt (1.8 V) as well as at ff_ll (1.98 V), because the current of the beta multiplier, which the tail, the folded sources and the sinks copy, rises with temperature.
* ``classab_swing`` misses at 1 of 7 points, worst 0.081 V at ff_hh against at least 1.4 V.
* ``classab_iq_spread`` misses at 1 of 7 points, worst 0.6183 at ss_ll against 0.7 to 1.4.
* ``classab_gm_spread`` misses at 1 of 7 points, worst 22.61 % at ff_hh against at most 15 %.
* ``classab_startup`` has no figure, because sign-off has no bench named ab_startup yet.

Predicted against simulated
---------------------------

The class-AB sizer predicts each corner point from a linear loop of the summing node, R_Z, C_C and the output. It leaves out the folded cascode's poles, so its margin reads far above the bench's.

.. list-table::
   :header-rows: 1

   * - corner
     - crossover (MHz), predicted / simulated
     - margin (deg)
     - DC gain (dB)
     - supply (uA)
   * - tt
     - 18.07 / 15.56
     - 100.50 / 63.28
     - 83.35 / 83.54
     - 85.29 / 84.29
   * - ss_hh
     - 13.78 / 12.18
     - 99.87 / 61.19
     - 70.29 / 66.03
     - 84.74 / 82.63
   * - ff_ll
     - 23.68 / 19.60
     - 99.74 / 63.79
     - 91.12 / 92.96
     - 92.19 / 94.62
   * - ss_ll
     - 25.24 / 12.98
     - 101.60 / 56.91
     - 92.19 / 91.67
     - 94.97 / 70.73
   * - ff_hh
     - 13.00 / 10.63
     - 97.98 / 68.45
     - 69.31 / 51.19
     - 82.57 / 84.02
   * - sf
     - 17.99 / 14.80
     - 100.70 / 63.71
     - 84.34 / 91.16
     - 83.97 / 80.39
   * - fs
     - 18.01 / 15.53
     - 100.00 / 61.63
     - 81.85 / 70.38
     - 86.65 / 87.95

Loop gain
---------

The loop gain in unity gain by Tian's probe into 5 pF, at tt and at the corner point with the least phase margin.

.. image:: classab_buffer_bode.png
