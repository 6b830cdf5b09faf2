Written by ``ondel crossings build/crossings/extracted/sensor_buffer.spice --limits signoff/sensor_buffer.limits.toml --tables build/char --out build/crossings --doc doc/crossings.rst --jobs 4`` on 2026-12-25 at commit 91b909c (clean tree) from ``build/crossings/extracted/sensor_buffer.spice`` (sha256 9cf2b46d19a6). It ran 250 points and 750 runs with 4 jobs in 5 min 21 s.

Crossing study of sensor_buffer
===============================

Sign-off holds the extracted buffer to its rows at the named corners of the specification. Before we
count the corners as closed, we run the shortest benches once more at every crossing that the ranges
allow, so that no combination of transistor corner, passive corner, temperature and supply is left
out. Each point runs the loop bench at 5 pF and 1 pF and the start-up bench on Magic's extraction of
the layout, wiring capacitance included. ``make crossings`` runs the study, and CI does not.

The 150 flat points take every transistor corner, each of the kit's five passive corners, every
temperature and the lowest and highest supply of the rows, with the kit's res_xhigh_po as ngspice
runs it, flat over temperature. The passive corners are the kit's own, typical resistor with typical
MiM, low with low, high with high, low resistor with high MiM (lh) and high resistor with low MiM
(hl). The kit has no corner of a typical resistor with an extreme MiM, so that is not run.

The 100 card points repeat these corners at -40 C and 125 C with every res_xhigh_po instance of the
netlist (RZ and RB) on a linear copy that carries the model card's temperature coefficients, as
described in "Resistor temperature coefficient of sensor_buffer". The two resistors nearly agree at
27 C, so the card points are not run there. A point is named by its corners, temperature, supply and
resistor, for example ``tt res typical cap typical -40 C 1.62 V card``.

Every row is judged at every point. A run that failed counts as failed, and a figure that was not
printed counts as a miss (a start-up that never settles prints no settle_us). The margin is taken at
the worse of the two worst points and is positive where the row holds. ``ondel crossings`` exits
with an error when a row misses or a run fails.

Results
-------

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst flat
     - at
     - worst card
     - at
     - margin
     - misses
     - failed
   * - dc_gain
     - at least 60 dB
     - 71.44 dB
     - sf res low cap high -40 C 1.62 V
     - 72.11 dB
     - sf res low cap high -40 C 1.62 V
     - +11.4 dB
     - 0
     - 0
   * - ugf
     - at least 10 MHz
     - 11.31 MHz
     - ss res high cap high -40 C 1.62 V
     - 9.995 MHz
     - ss res high cap high -40 C 1.62 V
     - -0.00523 MHz
     - 1
     - 0
   * - phase_margin
     - at least 55 deg
     - 60.94 deg
     - sf res low cap low -40 C 1.62 V
     - 61.45 deg
     - ss res low cap low 125 C 1.62 V
     - +5.94 deg
     - 0
     - 0
   * - phase_margin_min_load
     - at least 55 deg
     - 58.71 deg
     - ff res high cap low 125 C 1.98 V
     - 63.9 deg
     - ff res high cap low 125 C 1.98 V
     - +3.71 deg
     - 0
     - 0
   * - supply_current
     - at most 100 uA
     - 77.43 uA
     - ff res low cap low 125 C 1.98 V
     - 97.45 uA
     - ff res low cap low 125 C 1.98 V
     - +2.55 uA
     - 0
     - 0
   * - startup
     - at most 20 us
     - 0 us
     - tt res typical cap typical -40 C 1.62 V
     - 0 us
     - tt res typical cap typical -40 C 1.62 V
     - +20 us
     - 0
     - 0

Misses and failures
-------------------

1 miss of a row at a point, listed below.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - point
     - figure
   * - ugf
     - at least 10 MHz
     - ss res high cap high -40 C 1.62 V card
     - 9.995 MHz

No run failed.

Figure
------

.. image:: crossings.png

The ugf row at 5 pF and the phase_margin_min_load row at 1 pF at every point of the run above,
against their limits. Flat points come first, then card points, each in the order transistor corner,
passive corner, temperature and supply. A ring marks a miss, and a cross on the limit line a point
without a figure.

