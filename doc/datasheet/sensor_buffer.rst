Written by ``ondel datasheet`` from the sign-off run with report digest 0b814c877d08, collected on 2026-12-25 at commit f49730c with changes; do not edit, run ``make datasheet``.

sensor_buffer
=============

A unity-gain buffer for a capacitive sensor of 1 pF to 5 pF: a two-stage Miller amplifier with an NMOS input pair, a PMOS common-source output stage and a constant-g_m bias, sized by the minimum-power method and laid out from the same description.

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
     - 1 pF to 5 pF to ground
   * - input common mode
     - half the supply in every row
   * - corners
     - tt, ss and ff with their resistor and MiM extremes (ss_hh, ff_ll, ss_ll, ff_hh), sf and fs

Performance
-----------

Every row of the specification at its worst point over the corners, temperatures, supplies and loads that the row names. "The sensor buffer" gives the design and the cause of each miss.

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
   * - dc_gain
     - DC open-loop gain
     - at least 60 dB
     - 72.15 dB
     - sf (-40 C, 1.62 V, 5pF)
     - 12.15 dB
     - extracted layout
     - met
   * - ugf
     - unity-gain frequency of the loop gain, 5 pF load
     - at least 10 MHz
     - 11.31 MHz
     - ss_hh (-40 C, 1.62 V, 5pF)
     - 1.312 MHz
     - extracted layout
     - met on the flat resistor, missed on the card resistor (listed miss)
   * - phase_margin
     - phase margin of the loop gain, 5 pF load
     - at least 55 deg
     - 62.07 deg
     - ss_ll (-40 C, 1.62 V, 5pF)
     - 7.07 deg
     - extracted layout
     - met
   * - phase_margin_min_load
     - phase margin of the loop gain, 1 pF load, the lightest of the stated range
     - at least 55 deg
     - 61.09 deg
     - ff_hh (125 C, 1.98 V, 1pF)
     - 6.09 deg
     - extracted layout
     - met
   * - supply_current
     - supply current, bias included
     - at most 100 uA
     - 77.43 uA
     - ff_ll (125 C, 1.98 V, 5pF)
     - 22.57 uA
     - extracted layout
     - met
   * - startup
     - output settled after the supply ramp
     - at most 20 us
     - 0 us
     - tt (-40 C, 1.62 V)
     - 20 us
     - extracted layout
     - met
   * - offset_sigma
     - input offset, sigma of 30 mismatch samples
     - at most 2 mV
     - 1.658 mV
     - tt
     - 0.342 mV
     - extracted layout
     - met
   * - area
     - layout bounding box
     - at most 15000 um2
     - 11955.4 um2
     - the layout
     - 3044.58 um2
     - extracted layout
     - met
   * - psrr (stretch)
     - DC power-supply rejection
     - at least 60 dB
     - 65.79 dB
     - ss_ll
     - 5.785 dB
     - extracted layout
     - met at the seven corners, missed at sf, -40 C, 1.62 V (stretch)
   * - cmrr (stretch)
     - DC common-mode rejection
     - at least 70 dB
     - 70.56 dB
     - ss_ll
     - 0.5648 dB
     - extracted layout
     - met at the seven corners, missed at sf, -40 C, 1.62 V (stretch)
   * - noise_1khz (stretch)
     - input-referred noise at 1 kHz
     - at most 300 nV/rtHz
     - 107.3 nV/rtHz
     - ss_hh
     - 192.7 nV/rtHz
     - extracted layout
     - met
   * - noise_100khz (stretch)
     - input-referred noise at 100 kHz
     - at most 50 nV/rtHz
     - 29.97 nV/rtHz
     - ss_hh
     - 20.03 nV/rtHz
     - extracted layout
     - met
   * - phase_margin_no_load (stretch)
     - phase margin of the loop gain, 0.2 pF load, sensor disconnected
     - at least 55 deg
     - 48.05 deg
     - ff_hh (0.2pF)
     - -6.952 deg
     - extracted layout
     - missed (stretch)
   * - slew (stretch)
     - slew rate, the slower edge of a 0.5 V step
     - at least 5 V/us
     - 3.455 V/us
     - ff_ll, 6 of 7 corners measured
     - -1.545 V/us
     - bench logs
     - missed (stretch)

Rows that miss (a stretch row gates no release):

* ``ugf`` is met in sign-off, whose ngspice runs the resistor flat over temperature, with 11.31 MHz at ss_hh (-40 C, 1.62 V, 5pF). On the resistor card's temperature coefficient, which silicon is expected to follow, the extracted layout crosses at 9.995 MHz at ss_hh, -40 C, 1.62 V, under at least 10 MHz (the run of 2026-12-25 in "Resistor temperature coefficient" of "The sensor buffer"). It is listed as ``ondel:miss:extracted_card_crossover``.
* ``psrr`` is met at the seven corners, each at its own temperature and supply, which is where sign-off runs it. Inside the operating conditions it misses at sf, -40 C, 1.62 V.
* ``cmrr`` is met at the seven corners, each at its own temperature and supply, which is where sign-off runs it. Inside the operating conditions it misses at sf, -40 C, 1.62 V.
* ``phase_margin_no_load`` misses at 2 of 7 points, worst 48.05 deg at ff_hh (0.2pF) against at least 55 deg.
* ``slew`` has no figure from sign-off, which measured it at 6 of the 7 corners; of those, the worst is 3.455 V/us at ff_ll.

Predicted against simulated
---------------------------

The sizer predicts every grid point with ngspice's flat resistor and without the wiring, as in the design notes. Each cell gives the prediction and the extracted layout's figure at the corner's worst grid point for that row.

.. list-table::
   :header-rows: 1

   * - corner
     - crossover, 5 pF (MHz), predicted / simulated
     - phase margin, 5 pF (deg), predicted / simulated
     - phase margin, 1 pF (deg), predicted / simulated
     - DC gain (dB), predicted / simulated
     - supply current (uA), predicted / simulated
   * - tt
     - 14.12 / 13.26 (-40 C, 1.62 V)
     - 70.27 / 68.02 (27 C, 1.62 V)
     - 68.28 / 63.77 (125 C, 1.98 V)
     - 74.88 / 75.50 (-40 C, 1.62 V)
     - 65.64 / 65.53 (125 C, 1.98 V)
   * - ss_hh
     - 12.52 / 11.31 (-40 C, 1.62 V)
     - 75.10 / 72.56 (27 C, 1.62 V)
     - 65.20 / 62.64 (125 C, 1.98 V)
     - 75.32 / 75.86 (-40 C, 1.62 V)
     - 57.53 / 56.73 (125 C, 1.98 V)
   * - ff_ll
     - 16.43 / 15.86 (-40 C, 1.62 V)
     - 63.98 / 62.84 (-40 C, 1.62 V)
     - 71.05 / 64.90 (125 C, 1.98 V)
     - 74.36 / 75.07 (-40 C, 1.62 V)
     - 76.67 / 77.43 (125 C, 1.98 V)
   * - ss_ll
     - 16.88 / 15.33 (-40 C, 1.62 V)
     - 63.86 / 62.07 (-40 C, 1.62 V)
     - 68.94 / 66.04 (125 C, 1.98 V)
     - 74.90 / 75.66 (-40 C, 1.62 V)
     - 77.99 / 76.82 (125 C, 1.98 V)
   * - ff_hh
     - 12.03 / 11.74 (-40 C, 1.62 V)
     - 76.68 / 72.96 (125 C, 1.98 V)
     - 67.78 / 61.09 (125 C, 1.98 V)
     - 74.76 / 75.27 (-40 C, 1.62 V)
     - 56.52 / 57.22 (125 C, 1.98 V)
   * - sf
     - 13.43 / 13.12 (-40 C, 1.62 V)
     - 68.87 / 66.89 (-40 C, 1.62 V)
     - 71.14 / 63.80 (125 C, 1.98 V)
     - 73.17 / 72.15 (-40 C, 1.62 V)
     - 64.32 / 65.60 (125 C, 1.98 V)
   * - fs
     - 14.78 / 13.21 (-40 C, 1.62 V)
     - 70.32 / 68.07 (27 C, 1.62 V)
     - 65.56 / 63.68 (125 C, 1.98 V)
     - 76.07 / 76.42 (-40 C, 1.62 V)
     - 67.00 / 65.46 (125 C, 1.98 V)

Loop gain
---------

The loop gain in unity gain by Tian's probe into 5 pF, at tt and at the corner point with the least phase margin.

.. image:: sensor_buffer_bode.png

Step, start-up and noise at tt
------------------------------

.. image:: sensor_buffer_step.png

.. image:: sensor_buffer_startup.png

.. image:: sensor_buffer_noise.png

Resistor temperature coefficient
--------------------------------

ngspice runs res_xhigh_po flat over temperature, so sign-off cannot see the temperature coefficient of its model card. The resistor bench runs the schematic's loop at 5 pF with RZ and RB on a linear copy that carries it ("Resistor temperature coefficient of sensor_buffer"). Its figures stand beside sign-off's on the extracted layout at the same point; silicon is expected to follow the card.

.. list-table::
   :header-rows: 1

   * - point
     - crossover with the card (MHz)
     - sign-off (MHz)
     - margin with the card (deg)
     - supply with the card (uA)
     - sign-off (uA)
   * - tt -40 C 1.8 V
     - 13.15
     - not on sign-off's grid
     - 72.32
     - 31.84
     - not on sign-off's grid
   * - tt 27 C 1.8 V
     - 16.22
     - not on sign-off's grid
     - 70.98
     - 48.25
     - not on sign-off's grid
   * - tt 125 C 1.8 V
     - 20.64
     - not on sign-off's grid
     - 70.11
     - 82.49
     - not on sign-off's grid
   * - ss_hh -40 C 1.62 V
     - 10.82
     - 11.31
     - 76.42
     - 26.85
     - 31.15
   * - ff_hh -40 C 1.62 V
     - 10.49
     - 11.74
     - 76.70
     - 26.07
     - 31.52
   * - ff_ll 125 C 1.98 V
     - 24.09
     - 20.23
     - 65.16
     - 96.32
     - 77.43
   * - ss_ll 125 C 1.98 V
     - 23.89
     - 19.50
     - 64.47
     - 97.83
     - 76.82
   * - sf -40 C 1.62 V
     - 11.71
     - 13.12
     - 69.84
     - 29.67
     - 36.16
   * - fs -40 C 1.62 V
     - 13.04
     - 13.21
     - 71.94
     - 31.84
     - 36.07

Input common-mode range
-----------------------

The input common-mode range is where a unity-gain follower into 5 pF stays within 10 mV of its input, from a sweep of the input at each corner's own temperature and supply. No row gates it.

.. list-table::
   :header-rows: 1

   * - corner
     - lowest input (V)
     - highest input (V)
     - range (V)
   * - tt
     - 0.057
     - 1.329
     - 1.272
   * - ss_hh
     - 0.000
     - 1.261
     - 1.261
   * - ff_ll
     - 0.147
     - 1.453
     - 1.306
   * - ss_ll
     - 0.194
     - 1.036
     - 0.842
   * - ff_hh
     - 0.000
     - 1.419
     - 1.419
   * - sf
     - 0.021
     - 1.227
     - 1.206
   * - fs
     - 0.086
     - 1.451
     - 1.364

A low end of 0 V means that the error stays within 10 mV down to ground.

At ss, high passives, -40 C, 1.62 V, the slow, cold, low-supply point, the sweep of the schematic gives 0.148 V to 1.050 V. The operating point's saturation edges put the tail M5 out of saturation below 0.651 V and the input pair above 0.963 V. The sweep reaches 503 mV lower and 87 mV higher than those edges, because the pair runs in weak inversion and keeps its gain while the tail current falls to picoamps at the low end, and while M1 runs below its saturation edge at the high end. Those ends are DC figures whose currents settle in milliseconds, so for signals the range between the saturation edges (0.651 V to 0.963 V) is the one to use. The two comparisons are listed as misses (``ondel:miss:icmr_low_hand`` and ``ondel:miss:icmr_high_hand``).

Input offset
------------

Over the 30 mismatch samples of sign-off's offset row at tt, the input offset (out - inp in unity gain) has a mean of +0.033 mV and a sigma of 1.658 mV, the row's figure. The mean's standard error is 0.30 mV, so 30 samples resolve no systematic offset.

On mismatch sample 23, the unity-gain bench reads -5.322 mV and the open-loop input that centres the output is -5.322 mV, so the two methods agree in sign.

Conventional design
-------------------

A conventional design with I_2 = 5 x I_1, sized by the same search to the same specification, beside the optimum of the method. The supply current is the sizer's prediction and the loop bench's figure on the schematic, at tt and at the grid point where the prediction is highest. This comparison gates nothing.

.. list-table::
   :header-rows: 1

   * - design
     - x = I_2/I_1
     - supply at tt (uA), predicted / simulated
     - supply at its worst point (uA), predicted / simulated
     - crossover at tt (MHz)
     - margin at tt (deg)
   * - optimum
     - 4.92
     - 48.36 / 48.01
     - 77.99 / 77.72 (ss_ll 125 C 1.98 V)
     - 16.16
     - 71.00
   * - conventional
     - 5.00
     - 48.97 / 48.62
     - 78.97 / 78.70 (ss_ll 125 C 1.98 V)
     - 16.20
     - 70.99

At tt the conventional design draws 1.013 times the optimum's current. The two are this close because the optimum's own x is already 4.92: the margin at 1 pF puts a floor under x, and the slew bought in the stretch step raised it further.

Layout
------

The layout's bounding box is 11955 um2.

.. image:: ../sensor_buffer_layout.png
