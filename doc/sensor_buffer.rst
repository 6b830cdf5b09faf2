The sensor buffer
=================

``sensor_buffer`` is a unity-gain buffer for a capacitive sensor load of 1 pF to 5 pF, built as the
classic two-stage Miller amplifier with a constant-g_m bias. The first stage is an NMOS pair with a
PMOS mirror load, the second a PMOS common source (M6) with an NMOS sink (M7), and a MiM capacitor
CC in series with the nulling resistor RZ closes the Miller loop. Every size comes from
``ondel size specs/sensor_buffer.toml``, which writes ``designs/sensor_buffer/sizing.toml``, and
``ondel build`` turns that into ``designs/sensor_buffer/sensor_buffer.spice``, the layout and its
LEF (``designs/sensor_buffer/sensor_buffer.lef``). Sign-off holds the extracted layout to every row.

The sizing described here is the one that ``ondel size`` wrote on 2026-12-25 in the order of work
that README.md gives under "Sizing", and the layout is the one that ``ondel build`` draws from it
(commit 712ae3f). Where we compare with the sizing before, we name it so.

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
     - output, stable from 1 pF to 5 pF of load
   * - vdd
     - supply
     - 1.62 V to 1.98 V
   * - vss
     - ground
     - substrate and ground

The load range is part of the specification. R_Z is set by Eq. 2 of the paper for 5 pF, so a
lighter load moves the output pole up while the zero stays put, and the crossover rises. The loop
rows hold the margin at both ends of the range, and a stretch row checks 0.2 pF, a disconnected
sensor.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - device
     - kit device
     - W / L (um), fingers
     - role
   * - M1, M2
     - nfet_01v8_lvt
     - 32 / 2, 8
     - input pair, M1 on the mirror's diode side (inn)
   * - M3, M4
     - pfet_01v8
     - 25.02 / 1, 6
     - mirror load, M3 the diode
   * - M5
     - nfet_01v8
     - 120 / 4, 24
     - tail
   * - M6
     - pfet_01v8
     - 37 / 0.5, 8
     - second stage
   * - M7
     - nfet_01v8
     - 295 / 4, 59
     - second-stage sink
   * - CC
     - cap_mim_m3_1
     - 25.21 x 25.21
     - Miller capacitor, 1.29 pF, bottom plate (met3) on out
   * - RZ
     - res_xhigh_po
     - 1.41 x 7.89
     - nulling resistor, 11.7 kOhm, from the first-stage output to CC's top plate
   * - MB1, MB2
     - nfet_01v8
     - 40 / 2, 8 and 320 / 2, 64
     - beta multiplier, K = 8
   * - RB
     - res_xhigh_po
     - 1.41 x 83.475
     - beta multiplier resistor, 123.4 kOhm, RZ's width and orientation
   * - MB3, MB4, MB5
     - pfet_01v8
     - 10 / 4, 2
     - bias mirror, MB5 copies the core current into MB6
   * - MB6
     - nfet_01v8
     - 5 / 4, 1
     - diode of the sink group, which M5 and M7 mirror
   * - MS1, MS2, MS3
     - pfet_01v8
     - 0.42 / 12
     - start-up pull-up, three in series
   * - MS4, MS5
     - nfet_01v8
     - 10 / 1 and 1 / 1
     - start-up pull-down and injector
   * - MDI1 to MDC2
     - as their group
     - one finger of the group
     - dummies of the five matched groups, every terminal on the rail

Matched devices carry a group in the typed description (input, mirror, sink, beta and core), and
every device of a group has the same length and finger width, so the layout can interdigitate or
centroid them. The dummies sit in the netlist already, so that LVS and the layout agree later.

The input pair is nfet_01v8_lvt, not the nfet_01v8 of the plan. With nfet_01v8 the tail keeps its
0.2 V at ss, -40 C and 1.62 V only with the pair deep in weak inversion, over 300 um wide at L =
1 um. On an earlier sizing the loop model showed, and ngspice confirmed (47.8 degrees against
70.8 degrees for a 40 um pair on the same netlist), that such a pair's own charges feed the output
back into the mirror and the first-stage output and cost 12 to 26 degrees of margin. The
low-threshold pair keeps about 0.23 V on the tail there. Its mismatch is worse than
nfet_01v8's, so the input area is 64 um2 per device against the mirror's 25 um2 (the offset runs
below give 1.68 mV on the schematic and 1.66 mV after extraction). The mirror is 1 um long while
M6 is 0.5 um, so that M6, sized to the mirror's V_GS, is a quarter of the gate area that a shared
length would give it, which keeps C_1 small.

Bias and start-up
-----------------

MB1 to MB4 and RB form a beta multiplier with K = 8 in weak inversion. MB2's source sits I_B*RB
above the bulk, so its V_GS includes the body effect, and the sizer solves V_GS(MB1) - V_GS(MB2) =
I_B*RB with the characterised tables, including a sweep at V_SB = 0.2 V, and with the finger factor
of MB1's 8 and MB2's 64 fingers. I_B is 0.552 uA at tt, 27 C and 1.8 V (``[nominal]`` of
``sizing.toml``). MB5 copies it into MB6, the diode of the sink group, and M5 and M7 mirror MB6 at
24 and 59 fingers for 13.3 uA in the tail and 32.6 uA in M7. The core and its copy are 4 um long,
because a shorter mirror lets the bias follow the supply and the supply row is one that binds.

The bias follows T/RB, so every g_m that it feeds scales with 1/RB, and the sizer's R_Z*g_m2 stays
between 4.8 and 5.8 over the grid with either resistor. GBW still moves with RB*C_C. The search's
GBW target is therefore 17.06 MHz, and the predicted crossover at tt, 27 C and 1.8 V is 16.19 MHz
with the card resistor, so that the slowest point keeps the 10.49 MHz that the crossover row and its
reserves ask for (see Sizing). With the model card's temperature coefficient for RB the bias spans
0.56 to 2.02 times its tt, 27 C value over the grid. ngspice does not apply that coefficient, so the
sizer predicts every point once on the card's span and once with ngspice's flat resistor, which
sign-off sees. The body's tc1 is -1.47e-3 - 5e-7*R_s per kelvin with the corner's sheet resistance
(1700, 2000 or 2300 Ohm), as the combined library that the benches load writes it. The kit's
reference model file writes the same term with a factor that is zero at the typical corner, which
would give -1.47e-3. We follow the library that ngspice reads.

The beta multiplier also rests at zero current. MS1 to MS3 pull the start node up weakly, and while
it is high MS5 pulls the mirror gate pbias down, which turns on MB3, MB4 and MB5 at once, so the
core and the sink diode both get current. Once nbias rises, MS4 pulls the start node to vss and MS5
turns off. In the running buffer the pull-up then draws 0.19 uA (an ``.op`` of
``designs/sensor_buffer/sensor_buffer.spice`` of commit 712ae3f at tt, 27 C and 1.62 V through
``ondel.bench`` on 2026-12-25). An earlier version injected into the core's diode instead of pulling
pbias to ground, and at ss_hh, -40 C and 1.62 V it took 21.3 us after the ramp to charge the 12 pF
of gate that nbias carried then, past the 20 us row.

The start-up bench runs at ``.option reltol=1e-4`` (``benches/startup.spice``). In the first
sign-off run on the layout of commit 1894be4, at the default reltol, the bench printed no settle
time at ff_ll, -40 C and 1.62 V. The trapezoidal steps had jumped 8.7 us into the ramp to an
unphysical state with the output at -0.93 V, sourcing 5 mA into vdd. Gear integration, 2 ns steps
and reltol = 1e-4 each gave the clean start, and the bench keeps the last. With it the sign-off run
under Figures after extraction reads 0 us at that point, with 42.8 uA of supply at the end of the
run.

Headroom at 1.62 V
------------------

With the input at V_DD/2 = 0.81 V, the sizer predicts 0.2285 V on the tail at ss_ll, -40 C and
1.62 V, the worst of the ss points, against the 0.2 V it must keep. The prediction includes the
pair's body effect from the V_SB sweep, and takes the lower of the two values with and without the
resistor card's temperature coefficient, because less bias at the cold point leaves more V_DS. The
row is held at the ss points only. At fs, -40 C and 1.62 V the flat resistor gives 0.2269 V, the
lowest of the grid, which also keeps the 0.2 V.

The step bench's extremes are another matter. At V_DD/2 - 0.25 V the tail falls under its
saturation voltage, and at V_DD/2 + 0.25 V the pair's drains (held near V_DD - V_SG of the mirror)
leave it too little V_DS. The sizer lists 21 of the 42 grid points as blocked at one extreme or
both, and they are the 21 points at 1.62 V. Such points are listed, not bought with current. An
lvt mirror and M6 would lift the mirror node by about 0.5 V. The lvt pfet is now drawn and signed
off as a primitive, so that choice is open to the designers.

Sizing
------

``ondel size`` first finds the method's optimum (see ``doc/method.rst``), then searches the targets
that it gives the method: the GBW, the Eq. 7 margin, the floor under x = I_2/I_1 and the limit on
V_GS1. At each step it turns the optimum into devices and predicts the loop at all 42 points of the
grid (7 corners, -40, 27 and 125 C, 1.62 and 1.98 V) and at 5 pF and 1 pF, once with the resistor
card's coefficients and once with ngspice's flat resistor. The loop model is the full nodal solve
of the mirror, first-stage output, CC and RZ, output and tail nodes, with every transistor's g_m,
g_mbs, g_ds and BSIM4's non-reciprocal charges from the tables, and 20 fF of wiring on the
first-stage output. The loop is opened as the loop bench opens it, by both injections of Tian's
probe, so M1's gate loads the output. The tables are made in sign-off's ngspice mode, and each
transistor carries the finger factor of its own finger count, so that a mirror of 59 fingers on a
diode of one is predicted as the kit runs it.

The search works in three steps, and a later step never takes margin from an earlier one. It first
finds the least sizing that meets every binding row, with reserves on the two rows that the layout
and the card resistor move. Every attempt of this step is held to the rows with the card resistor
and with ngspice's flat resistor, so the 1 pF margin that sign-off sees is part of the search and
not a check after it. The card bench then has to accept the least sizing. Only after that may
current left under the supply row buy the stretch rows (slew, and the margin at 0.2 pF). This time
the least sizing left 1.95 uA under the cap, and the stretch step spent it on slew. So ``[least]``
and ``[shipped]`` in ``sizing.toml`` differ, and the buffer that is built and signed off is the
shipped one.

The reserves of this run, from ``[reserves]`` of ``sizing.toml``:

.. list-table::
   :header-rows: 1

   * - row
     - for extraction
     - gap measured by the card bench
     - sized to
   * - crossover, at least 10 MHz
     - 2.5%
     - 2.3%
     - at least 10.49 MHz at the slowest point
   * - supply current, at most 100 uA
     - 1.5%
     - 0%
     - at most 98.5 uA at the hottest point

Both extraction reserves are effects that we measured on earlier layouts, and
``specs/sensor_buffer.toml`` gives their reasons. On the layout of commit a88fd6a the extracted
crossover fell 2.3% below the schematic's at ff_hh, -40 C and 1.62 V, then the slowest point with
the card resistor. On the layout of commit 1894be4 the extracted layout drew 1.2% more supply
current than its schematic at ff_ll, 125 C and 1.98 V and 1.1% less at ss_ll there.

The card bench builds the least sizing's netlist, puts RZ and RB on the card resistor and runs the
loop bench at the two slowest points and the two hottest, one ngspice run each. It asks for the
row plus the extraction reserve (10.25 MHz and 98.5 uA). The runs, from ``[[acceptance]]``:

.. list-table::
   :header-rows: 1

   * - attempt
     - point
     - figure
     - predicted
     - card bench
     - met
   * - 1
     - ss_hh, -40 C, 1.62 V
     - crossover (MHz)
     - 10.69
     - 10.45, 2.24% under
     - yes
   * - 1
     - ff_hh, -40 C, 1.62 V
     - crossover (MHz)
     - 10.26
     - 10.13, 1.28% under
     - no
   * - 1
     - ff_ll, 125 C, 1.98 V
     - supply current (uA)
     - 90.86
     - 90.54
     - yes
   * - 1
     - ss_ll, 125 C, 1.98 V
     - supply current (uA)
     - 92.36
     - 91.97
     - yes
   * - 2
     - ss_hh, -40 C, 1.62 V
     - crossover (MHz)
     - 11.08
     - 10.85, 2.01% under
     - yes
   * - 2
     - ff_hh, -40 C, 1.62 V
     - crossover (MHz)
     - 10.63
     - 10.52, 1.01% under
     - yes
   * - 2
     - ff_ll, 125 C, 1.98 V
     - supply current (uA)
     - 95.00
     - 94.65
     - yes
   * - 2
     - ss_ll, 125 C, 1.98 V
     - supply current (uA)
     - 96.55
     - 96.13
     - yes

The first attempt, sized to 10.25 MHz, read 10.13 MHz at ff_hh, under the bound, and 2.24% under
the prediction at ss_hh. That gap, rounded up to 2.3%, joined the reserve, and the second attempt,
sized to 10.49 MHz, was accepted. The bench read the supply current 0.35 to 0.43% under the
prediction at both hot points in both attempts, so the supply reserve gained nothing.

The constraints of the shipped sizing, from the ``[[constraint]]`` rows of ``sizing.toml``. A point
marked (card) was predicted with the card resistor, one marked (flat) with ngspice's.

.. list-table::
   :header-rows: 1

   * - constraint
     - limit
     - worst predicted
     - at
     - binds
   * - crossover
     - at least 10.49 MHz
     - 10.60 MHz
     - ff_hh, -40 C, 1.62 V (card)
     - yes
   * - phase margin, 5 pF
     - at least 58 degrees
     - 62.14 degrees
     - ss_ll, 125 C, 1.62 V (card)
     -
   * - phase margin, 1 pF
     - at least 58 degrees
     - 60.84 degrees
     - ss_hh, 125 C, 1.98 V (flat)
     -
   * - supply current
     - at most 98.5 uA
     - 98.26 uA
     - ss_ll, 125 C, 1.98 V (card)
     - yes
   * - tail V_DS
     - at least 0.2 V
     - 0.2285 V
     - ss_ll, -40 C, 1.62 V (card)
     -
   * - DC gain at ff, 125 C
     - at least 66 dB
     - 74.12 dB
     - ff_ll, 125 C, 1.62 V (card)
     -
   * - input and mirror area
     - 64 and 25 um2
     - 64.0 and 25.02 um2
     -
     - yes
   * - slew (stretch)
     - at least 5 V/us
     - 2.827 V/us
     - ff_hh, -40 C, 1.62 V (card)
     - missed
   * - phase margin, 0.2 pF (stretch)
     - at least 55 degrees
     - 27.11 degrees
     - ss_hh, 125 C, 1.98 V (flat)
     - missed

The least and the shipped sizing side by side, with the sizing before as the previous version of
these notes gave it. The predicted figures are ``[least]`` and ``[shipped]`` of ``sizing.toml``.
The least sizing's devices are not kept in the repository, so we wrote them again with ``ondel size
specs/sensor_buffer.toml --from designs/sensor_buffer/sizing.toml --least`` on 2026-12-25, which
gives back ``[least]`` to the printed digit. The card bench of the least sizing is the second
acceptance attempt, and that of the shipped sizing is ``ondel resistor-tc`` of 2026-12-25
(``doc/resistor_tc.md``). After extraction is the sign-off run under Figures after extraction. The
least sizing was never built, so it has no figures after extraction. The sizing before is its
``sizing.toml`` at commit 1bb8435, read by the resistor bench of its time and signed off on the
layout of commit 1179842.

.. list-table::
   :header-rows: 1

   * - figure
     - least sizing
     - shipped sizing
     - sizing before
   * - x = I_2/I_1 at the optimum
     - 4.72
     - 4.91
     - 6.50
   * - M6, W / L (um), fingers
     - 35.76 / 0.5, 8
     - 37 / 0.5, 8
     - 47.7 / 0.5, 10
   * - M7, W / L (um), fingers
     - 285 / 4, 57
     - 295 / 4, 59
     - 390 / 4, 78
   * - C_C, R_Z and RB
     - 1.29 pF, 12.0 and 122.6 kOhm
     - 1.29 pF, 11.7 and 123.4 kOhm
     - 1.08 pF, 12.44 and 155.3 kOhm
   * - M7 current at tt, 27 C, 1.8 V
     - 31.7 uA
     - 32.6 uA
     - 34.0 uA
   * - supply current at tt, 27 C, 1.8 V, predicted (card)
     - 47.75 uA
     - 48.60 uA
     - not given
   * - supply current at tt, 27 C, 1.8 V, card bench
     - not run
     - 48.25 uA
     - not given
   * - highest supply current, predicted (card)
     - 96.55 uA at ss_ll, 125 C, 1.98 V
     - 98.26 uA at ss_ll, 125 C, 1.98 V
     - 94.8 uA at ff_ll, 125 C, 1.98 V
   * - highest supply current, card bench
     - 96.13 uA at ss_ll, 125 C, 1.98 V
     - 97.83 uA at ss_ll, 125 C, 1.98 V
     - 94.9 uA at ss_ll, 125 C, 1.98 V
   * - lowest crossover at -40 C, predicted (card)
     - 10.63 MHz at ff_hh, 1.62 V
     - 10.60 MHz at ff_hh, 1.62 V
     - 10.10 MHz at ss_hh, 1.62 V (10.42 MHz at ff_hh)
   * - lowest crossover at -40 C, card bench
     - 10.52 MHz at ff_hh, 1.62 V
     - 10.49 MHz at ff_hh, 1.62 V
     - 9.93 MHz at ff_hh, 1.62 V
   * - margin at 1 pF, predicted (flat)
     - 58.94 degrees at ss_hh, 125 C, 1.98 V
     - 60.84 degrees at ss_hh, 125 C, 1.98 V
     - not given
   * - slew, predicted (card)
     - 2.745 V/us at ff_hh, -40 C, 1.62 V
     - 2.827 V/us at ff_hh, -40 C, 1.62 V
     - 3.11 V/us at ss_hh, -40 C, 1.62 V
   * - slew, after extraction
     - not built
     - 3.45 V/us at ff_ll, none at ss_ll
     - 4.02 V/us at ff_ll, none at ss_ll
   * - margin at 0.2 pF, predicted (flat)
     - 24.85 degrees at ss_hh, 125 C, 1.98 V
     - 27.11 degrees at ss_hh, 125 C, 1.98 V
     - not predicted
   * - margin at 0.2 pF, after extraction
     - not built
     - 48.05 degrees at ff_hh, missed at two corners
     - 56.7 degrees at ff_hh, met

The least sizing already spends most of the supply row. It draws 96.55 uA predicted at ss_ll, 125 C
and 1.98 V with the card resistor, and the card bench reads 96.13 uA there. The sizing before
reached about the same current (94.8 uA) only after its slew step had spent what its least sizing
left. Two things take that room now. The least sizing must hold the 58 degree floor at 1 pF with the
flat resistor as well as with the card, and that floor binds. The ``--least`` run above prints 58.94
degrees at ss_hh, 125 C and 1.98 V with the flat resistor. The search's final targets are an Eq. 7
margin of 82 degrees and a floor of 4.72 under x, where the sizing before had 80 degrees and 0.05.
The slowest crossover also keeps 4.8% of reserves above the row (10.49 MHz), where the sizing before
was sized to 10 MHz itself.

The stretch step then raised M7's current at tt, 27 C and 1.8 V from 31.7 to 32.6 uA, which is
5.03 and 5.18 V/us at that point into 5 pF, until the hottest point reached 98.26 uA predicted,
0.24 uA under the cap. That bought 0.08 V/us of slew at the slowest point, 2.2 degrees at 0.2 pF and
1.9 degrees at 1 pF, and cost 0.03 MHz of crossover at ff_hh, -40 C and 1.62 V.

Both stretch rows still miss. The slew into 5 pF is M7's current over C_L + C_C. With x at 4.91
and C_C at 1.29 pF, where the sizing before had 6.50 and 1.08 pF, M7 carries 32.6 uA at tt, 27 C
and 1.8 V against 34.0 uA before. The predicted slew falls from 3.11 to 2.83 V/us, and after
extraction from 4.02 to 3.45 V/us. A 5 V/us slew cannot hold with the supply row at all. The bias
is lowest at the cold, high-R point and highest at the hot, low-R one, 3.6 times apart on the card's
span, so 5 V/us at ff_hh, -40 C and 1.62 V would take about 1.8 times the current there and far more
than 98.5 uA at ss_ll, 125 C and 1.98 V. The 0.2 pF margin, which the sizing before met after
extraction at 56.7 degrees, is 48.05 degrees at ff_hh and 49.06 degrees at ss_hh after extraction,
both at 125 C and 1.62 V. R_Z is set for 5 pF, so at 0.2 pF the output pole moves far up while the
zero stays, and the crossover rises about sixfold. With the flat resistor the sizer puts it at
99.8 MHz at ss_hh, 125 C and 1.98 V, against 16.2 MHz at 5 pF, and predicts the worst margin at the
hot, high-R corners, as sign-off finds it.

Schematic figures
-----------------

``signoff run build/schematic_run.toml --only spec`` of 2026-12-25 held the schematic of the shipped
sizing to every row. ``build/schematic_run.toml`` is a copy of ``signoff/sensor_buffer.toml`` whose
sensor_buffer cell names no layout, so the run reports each row as met on the schematic and fails
for want of a layout, as it must. Its values are kept as
``tests/fixtures/sensor_buffer_schematic_values.csv``. It ran ngspice 45, the loop rows at the 42
grid points and the stretch row at 0.2 pF at each corner's own temperature and supply.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst on the schematic
     - at
   * - dc_gain
     - at least 60 dB
     - 72.55 dB
     - sf, -40 C, 1.62 V
   * - ugf, 5 pF
     - at least 10 MHz
     - 11.90 MHz
     - ff_hh, -40 C, 1.62 V
   * - phase_margin, 5 pF
     - at least 55 degrees
     - 64.15 degrees
     - ss_ll, -40 C, 1.62 V
   * - phase_margin_min_load, 1 pF
     - at least 55 degrees
     - 65.57 degrees
     - ss_hh, 125 C, 1.98 V
   * - supply_current
     - at most 100 uA
     - 77.72 uA
     - ss_ll, 125 C, 1.98 V
   * - startup
     - at most 20 us
     - 0 us (settled by the end of the ramp)
     - every point
   * - offset_sigma
     - at most 2 mV
     - 1.68 mV
     - tt, 30 samples
   * - phase_margin_no_load, 0.2 pF (stretch)
     - at least 55 degrees
     - 41.24 degrees, missed at ss_hh, ff_hh and fs
     - ss_hh (125 C, 1.62 V)

The kept values hold no slew figure. The supply current in ngspice peaks at 77.72 uA, well under
the sizer's 98.26 uA, because ngspice leaves RB at its 25 C value. On silicon RB falls by about 22%
at 125 C and the current rises with it (see Resistor temperature coefficient).

At 0.2 pF the sizer is pessimistic. At the four corners whose point lies on the sizer's grid it
predicts, with the flat resistor, 10.7 to 12.7 degrees less than the schematic gives, for example
33.6 against 44.5 degrees at ff_hh, 125 C and 1.62 V. Those predictions carry the 20 fF of wiring on
the first-stage output, which the schematic lacks, and we have not separated its share. The
agreement tables in ``doc/method.rst`` do not cover this load.

Layout
------

.. image:: sensor_buffer_layout.png

The layout is 115.45 um by 103.56 um, 11955 um2 against the 15000 um2 of the area row. The size was
measured on ``build/sensor_buffer/sensor_buffer.gds`` of commit 712ae3f with KLayout's Python module
on 2026-12-25, and the area is the figure of the sign-off run under Figures after extraction. It is
drawn by ``ondel build`` from the same block as the netlist, and ``make figures`` redraws the
picture from the GDS.

The floorplan packs the rows to about a square. From the bottom up, the sink group takes five rows.
The dummy MDS1 sits alone in the first, M5's 24 fingers fill the second, MB6 shares the third with
the first of M7's three islands (20, 20 and 19 fingers), and the last island ends in MDS2. The beta
multiplier starts in that fifth row with its dummy MDB1 and fills two more, MB1 beside MB2's first
island of 22 fingers and then MB2's other two islands of 21. MS4 and MS5 take a row of their own.
Above them come RZ and RB along x in one guard ring, with RZ at the left end, then the input pair
beside the mirror and M6, which shares the mirror's tap ring. The bias core and MS1 to MS3 form the
top row. Devices of one kind side by side share a tap ring, and each matched group has its two
dummies at its ends. M1 and M2 are cut into two-finger units in the order ABBAABBA, so their
centroids meet, and the mirror is interdigitated.

Every terminal reaches the channel over or under its row by a straight met2 stub, and each net has
one met1 track in a channel. Nets that reach several channels climb a met2 trunk beside the rows.
CC sits over the lowest three rows at the left, the end where RZ is, with its bottom plate (out)
facing the devices below. On the layout of the sizing before, moving RZ to the left end of its
ring and CC beside it took the wiring on the first-stage output from 61.2 to 46.1 fF and the worst
margin at 5 pF from 57.4 to 58.3 degrees (``ondel wiring`` and ``signoff sim`` on the layouts of
commits c5eadcc and 1179842). That study has not been repeated on this layout.

Magic's extraction of this layout gives the wiring capacitances below on the nodes that the loop is
sensitive to, each the sum of its capacitance to ground and to other nets. They come from
``signoff extract signoff/sensor_buffer.toml sensor_buffer --to /tmp/ex3`` of 2026-12-25 and
``ondel wiring /tmp/ex3/sensor_buffer.spice --nets first,comp,out,mirror,tail`` on its netlist. That
netlist is the same, byte for byte, as the one that the sign-off run under Figures after extraction
simulated.

.. list-table::
   :header-rows: 1

   * - node
     - wiring
     - layout of the sizing before
     - the sizer's allowance
   * - first (first-stage output)
     - 44.6 fF
     - 46.1 fF
     - 20 fF
   * - comp (between RZ and CC)
     - 71.7 fF
     - 59.9 fF
     - none
   * - out
     - 213.5 fF
     - 224.8 fF
     - none, beside the 1 pF to 5 pF load
   * - mirror
     - 38.7 fF
     - 39.2 fF
     - none
   * - tail
     - 72.2 fF
     - 68.7 fF
     - none

The whole buffer holds 1038.8 fF of wiring in 91 capacitors, against 1113.9 fF in 89 on the layout
of the sizing before. That column is ``ondel wiring`` on the netlist of the sign-off run of commit
76ced06, whose layout is that of commit 1179842.

The buffer is extracted with wiring capacitance only. With wire resistance as well Magic gave
107,264 resistors on an earlier layout, and one loop run at tt had not finished after 11 minutes.

Figures after extraction
------------------------

``signoff run signoff/sensor_buffer.toml`` of 2026-12-25 on commit 712ae3f passed ("SIGNOFF PASS
sensor_buffer: 8 passed; not applicable: goals"), and its spec group held the extracted layout to
every binding row. The step bench's slew per corner is read from the same run's logs. The schematic
column is the schematic run above.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst after extraction
     - at
     - worst on the schematic
   * - dc_gain
     - at least 60 dB
     - 72.15 dB
     - sf, -40 C, 1.62 V
     - 72.55 dB
   * - ugf, 5 pF
     - at least 10 MHz
     - 11.31 MHz
     - ss_hh, -40 C, 1.62 V
     - 11.90 MHz
   * - phase_margin, 5 pF
     - at least 55 degrees
     - 62.07 degrees
     - ss_ll, -40 C, 1.62 V
     - 64.15 degrees
   * - phase_margin_min_load, 1 pF
     - at least 55 degrees
     - 61.09 degrees
     - ff_hh, 125 C, 1.98 V
     - 65.57 degrees
   * - supply_current
     - at most 100 uA
     - 77.43 uA
     - ff_ll, 125 C, 1.98 V
     - 77.72 uA
   * - startup
     - at most 20 us
     - 0 us
     - every point
     - 0 us
   * - offset_sigma
     - at most 2 mV
     - 1.66 mV
     - tt, 30 samples
     - 1.68 mV
   * - area
     - at most 15000 um2
     - 11955 um2
     -
     - no layout
   * - phase_margin_no_load, 0.2 pF (stretch)
     - at least 55 degrees
     - 48.05 degrees, missed at ff_hh and ss_hh
     - ff_hh (125 C, 1.62 V)
     - 41.24 degrees, missed at three corners
   * - slew (stretch)
     - at least 5 V/us
     - 3.45 V/us, missed, and no figure at ss_ll, where the output stays 18.4 mV off
     - ff_ll (-40 C, 1.98 V)
     - not kept

Every binding row holds. The least room is on the 1 pF margin, 6.1 degrees over the row at ff_hh,
125 C and 1.98 V, and on the crossover, 1.31 MHz over the row at ss_hh, -40 C and 1.62 V. The two
stretch rows miss. The 0.2 pF margin is 48.05 degrees at ff_hh and 49.06 degrees at ss_hh (both
125 C and 1.62 V), and the other five corners read 60.3 to 80.6 degrees. The slew is given below.

The crossing study ("Crossing study of sensor_buffer") runs the loop and start-up benches on the
same extracted layout at every combination of transistor corner, passive corner, temperature and
supply, 150 points with the kit's resistor and 100 more with the card resistor at -40 and 125 C.
Every binding row holds at all of them but one. With the card resistor at ss, high resistor, high
MiM, -40 C and 1.62 V the crossover is 9.995 MHz, the point of the miss in "Resistor temperature
coefficient" below.

Point by point, extraction costs 1.7 to 3.5 degrees of margin at 5 pF and 0.8 to 9.0 degrees at
1 pF (the most at sf, -40 C and 1.98 V), from 1.57 MHz of crossover lost (fs, -40 C, 1.98 V) to
0.03 MHz gained, and up to 0.39 dB of DC gain. At tt, where the supply current moves by 0.03 uA at
most, the 1 pF margin still loses 4.5 to 5.0 degrees, so there the loss comes from the wiring. The
output carries 213.5 fF of its own, which is more than the whole 0.2 pF of the stretch row's load.
That extra load may be why the 0.2 pF margin is higher after extraction than on the schematic at
five of the seven corners, which we have not checked by a run.

The supply current moves by up to 1.45 uA either way, which wiring capacitance cannot do. Magic
extracts every finger as a transistor of its own, so the extracted netlist holds one-finger devices
and carries no finger factor, while the schematic's multi-finger instances in sign-off's ngspice
mode do. At tt, where the factor is 1, the two agree within 0.03 uA. Away from tt the extracted
layout draws 0.6 to 1.4 uA more at ff_ll, ff_hh and sf and as much less at ss_hh, ss_ll and fs, so
the mirror ratios move with the corner. At the hottest points (125 C, 1.98 V) it draws 1.24% more
than the schematic at ff_ll and 1.15% less at ss_ll, inside the 1.5% supply reserve.

At tt, where the finger factor is 1 and the supply current does not move, the crossover still loses
4.8 to 5.0%, and that much is the wiring. It loses the most at fs, ss_ll and ss_hh (6.4 to 9.8%),
where the extracted layout draws less current, and the least at ff_hh and sf (2.5% at most), where
it draws more. At ss_hh, -40 C and 1.62 V it loses 0.91 MHz, or 7.5%, and the grid's slowest point
moves there from ff_hh. That is three times the 2.5% extraction reserve, which came from an earlier
layout's 2.3% at ff_hh, where this layout loses 1.4%. With the card resistor the extracted layout
crosses just under the row at that point (see Resistor temperature coefficient).

The step bench reads less slew than the sizer predicts. With the flat resistor that sign-off sees,
the sizer gives 5.09 V/us at ff_ll, -40 C and 1.98 V, where the bench reads 3.45 V/us, and the bench
reads 27 to 32% under the sizer at the three corner points on the sizer's grid where it prints a
figure. We have not traced that gap. It does not change the verdict, as the row misses either way.
At ss_ll (-40 C, 1.62 V) the output ends 18.4 mV from its target, outside the 5 mV band (1% of the
step) in which the bench reads a slew. The sizer lists that point as blocked at both extremes of the
step (see Headroom at 1.62 V).

Rejection and noise
-------------------

Three benches measure the stretch rows on supply rejection, common-mode rejection and noise, each
with the buffer in unity gain into 5 pF. ``benches/psrr.spice`` puts a 1 V AC source on vdd, so the
output carries A_dd/(1 + A_dm), the inverse of the PSRR. ``benches/cmrr.spice`` puts one AC source in
series with each input while the loop holds the DC point, so the output carries
A_cm/(1 + A_dm - A_cm/2), the inverse of the CMRR to within 1/A_dm. ``benches/noise.spice`` runs
``.noise`` from the input source to out from 10 Hz to 1 MHz and reads the densities at 1 kHz and
100 kHz between their neighbouring points. The table gives the sign-off run of 2026-12-25 on commit
b4527f6 ("SIGNOFF PASS sensor_buffer: 8 passed; not applicable: goals"), on the extracted layout.
The figures at 10 kHz and 1 MHz, and the total noise, are read from the same run's logs.

.. list-table::
   :header-rows: 1

   * - corner
     - PSRR at 10 Hz, 10 kHz, 1 MHz (dB)
     - CMRR at 10 Hz, 10 kHz (dB)
     - noise at 1 kHz, 100 kHz (nV/rtHz)
     - noise, 10 Hz to 1 MHz (uV)
   * - tt
     - 79.8, 63.9, 24.2
     - 91.1, 91.0
     - 96.1, 24.5
     - 24.9
   * - ss_hh
     - 80.2, 62.3, 22.6
     - 85.1, 85.0
     - 107.3, 30.0
     - 30.5
   * - ff_ll
     - 80.7, 65.7, 25.9
     - 90.1, 90.1
     - 89.6, 20.4
     - 20.9
   * - ss_ll
     - 65.8, 62.4, 25.3
     - 70.6, 70.6
     - 90.5, 20.9
     - 21.4
   * - ff_hh
     - 91.7, 62.5, 22.7
     - 78.3, 78.3
     - 106.9, 29.7
     - 30.2
   * - sf
     - 73.6, 63.6, 24.2
     - 84.2, 84.3
     - 95.9, 24.4
     - 24.9
   * - fs
     - 83.5, 63.9, 24.1
     - 84.7, 84.6
     - 96.4, 24.5
     - 25.0

All four rows are met at the seven corners, each at its own temperature and supply, which is where
sign-off runs them. Inside the operating conditions PSRR and CMRR both miss at sf, -40 C and 1.62 V.
The operating point there leaves M1 and M2 less V_DS than at ss_ll, so their output conductance, and
with it the common-mode and supply gains, is higher. At the corners the worst figures are 65.79 dB
of PSRR (row: 60 dB) and 70.56 dB of CMRR (row: 70 dB), both at ss_ll (-40 C, 1.62 V), and 107.3 and
29.97 nV/rtHz of noise (rows: 300 and 50 nV/rtHz) at ss_hh (125 C, 1.62 V). The CMRR has only
0.56 dB of room at ss_ll. There the input pair's gate-source voltage at the cold, slow corner leaves
0.23 V across the tail M5 and 0.23 V across M1, against 0.36 and 0.39 V at tt, so M5's output
conductance rises by 40% and the pair's by 30%, and the common-mode gain with them. Both rejections
are nominal figures. The bench runs without mismatch, so the CMRR of a sample, which mismatch of the
pair and the mirror sets in silicon, will be lower. That is not measured here.

The DC rejection swings from 65.8 to 91.7 dB between corners, while the figure at 10 kHz stays
within 62.3 to 65.7 dB. We have not traced the cause of that swing.

The noise at 100 kHz is mostly white. At tt, ngspice's own breakdown of the noise by device gives
the pair 63% of the power there and the mirror 37%, with flicker noise 13% of the total. The density
falls to its white floor of about 23 nV/rtHz near 1 MHz, and flicker noise equals the white part near
15 kHz. Note that the textbook 4kT(2/3)/g_m per device gives only 16.6 nV/rtHz at tt. The kit's
BSIM4 thermal-noise model (tnoimod = 1) gives the lvt pair 1.5 times that density at its bias (g_m/I_D
of 21 per volt).

Each bench is held to a second method at tt, 27 C and 1.8 V on the schematic (``tests/test_rejection.py``).
``benches/rejection_dc.spice`` reads the output's slope in DC sweeps of the supply and of a shift of
both inputs, over 0.1 V each. It gives 79.73 dB of PSRR and 90.98 dB of CMRR, 0.07 dB under the AC
benches. The hand value of the noise at 100 kHz counts the drain-current noise of both pair devices
and both mirror devices, each read from a lone copy of M1 or M3 biased at its own terminal voltages,
and refers it to the input through the pair's g_m of 136.9 uS from the operating point. It gives
24.44 nV/rtHz against the bench's 24.46 nV/rtHz. The bounds are 0.5 dB and 10%, so a factor of 2, a
sign swapped in dB or a mirror left out would fail. Each bench also reads its closed-form answer on a
behavioural stand-in: a set supply gain, a set common-mode gain, and a 10 kOhm resistor's 4kTR shaped
by a 10 kHz pole.

Prediction against ngspice
--------------------------

``doc/method.rst`` holds the sizer's predictions of the written design against the schematic run
above at every corner, under "Predictions at every corner". With ngspice's flat resistor and the
wiring left out, so that both see the same circuit, they differ by at most 0.41 MHz (2.5%) of
crossover, 0.55 degrees of margin at 5 pF, 2.77 degrees at 1 pF, 1.01 dB of DC gain and 0.36 uA
(0.8%) of supply current. On the sizing before, whose tables were not yet made in sign-off's ngspice
mode with the finger factor, the same comparison gave 7.7%, 0.54 degrees, 6.16 degrees, 1.03 dB and
5.1%. The tables now carry the finger factor, so the 1 pF case that was listed as
``ondel:miss:finger_shift`` is closed and gone from ``signoff/pending``. The DC gain stays listed as
``ondel:miss:dc_gain_pair_gds``. It is predicted up to 1.01 dB low at 1.62 V (sf at 27 C, ff_ll and
ss_ll at 125 C) and 0.62 dB high at sf, -40 C and 1.62 V, where the input pair's V_DS falls between
two rows of the tables.

Resistor temperature coefficient
--------------------------------

ngspice runs the body of the kit's res_xhigh_po as a behavioural resistor and drops its tc1 and
tc2, so every sign-off figure sees RB and R_Z at their 25 C value at every temperature. Only the
heads keep their coefficient, and they are about 1% of R_Z. On silicon the body follows the model
card, with tc1 = -2.47e-3/K at the typical corner, so RB is 17% higher at -40 C and 22% lower at
125 C, and the bias follows it.

``ondel resistor-tc designs/sensor_buffer`` (``make resistor-tc``) runs the loop bench twice at
nine points at 5 pF. These are tt at -40, 27 and 125 C and 1.8 V, the four corners ss_hh, ff_hh, sf
and fs at -40 C and 1.62 V, and the two points of highest supply current (ff_ll and ss_ll at 125 C
and 1.98 V). The first run is the block as sign-off sees it. For the second we swap the model of
XRZ and XRB in a copy of the netlist for a subcircuit of our own, in which the characterised heads
and body are two linear resistors whose models carry the card's tc1 and tc2 for that resistor
corner, with the kit's end capacitances to the substrate. It leaves out the kit's voltage
coefficients. R_Z is read from a lone copy of RZ at 1 uA in the same deck, and it equals the sizer's
card value to the printed digit at every point. g_m2 is M6's g_m in the same ``.op``. The full table
of the run of 2026-12-25 on this sizing is in ``doc/resistor_tc.md``. These are the figures that the
datasheet must qualify:

.. list-table::
   :header-rows: 1

   * - point
     - crossover, flat (MHz)
     - crossover, card (MHz)
     - crossover, predicted with the card (MHz)
     - supply, flat (uA)
     - supply, card (uA)
     - supply, predicted with the card (uA)
   * - tt, -40 C, 1.8 V
     - 14.76
     - 13.15
     - 13.26
     - 37.38
     - 31.84
     - 32.07
   * - tt, 27 C, 1.8 V
     - 16.16
     - 16.22
     - 16.19
     - 48.01
     - 48.25
     - 48.60
   * - tt, 125 C, 1.8 V
     - 17.82
     - 20.64
     - 20.35
     - 64.26
     - 82.49
     - 82.83
   * - ss_hh, -40 C, 1.62 V
     - 12.22
     - 10.82
     - 11.04
     - 31.79
     - 26.85
     - 27.06
   * - ff_hh, -40 C, 1.62 V
     - 11.90
     - 10.49
     - 10.60
     - 30.88
     - 26.07
     - 26.25
   * - sf, -40 C, 1.62 V
     - 13.16
     - 11.71
     - 11.92
     - 34.87
     - 29.67
     - 29.89
   * - fs, -40 C, 1.62 V
     - 14.63
     - 13.04
     - 13.20
     - 37.38
     - 31.84
     - 32.09
   * - ff_ll, 125 C, 1.98 V
     - 21.05
     - 24.09
     - 23.55
     - 76.48
     - 96.32
     - 96.67
   * - ss_ll, 125 C, 1.98 V
     - 20.94
     - 23.89
     - 23.59
     - 77.72
     - 97.83
     - 98.26

At the hot end sign-off understates the supply current by about a fifth. At ss_ll, 125 C and
1.98 V the block draws 97.83 uA with the card resistor against the 77.72 uA of the flat one, still
under the 100 uA row. The crossover is 2.95 MHz higher there and the margin 1.65 degrees lower, with
64.47 degrees left, the lowest of the nine points.

At the cold end sign-off overstates the crossover by 1.41 to 1.61 MHz. The lowest card crossover is
10.49 MHz at ff_hh, -40 C and 1.62 V, over the 10 MHz row, where the sizing before read 9.93 MHz.
The test that holds the card crossover to the row (``test_committed_card_crossover_meets_the_limit``
in ``tests/test_resistor_tc.py``) passed in a pytest run of 2026-12-25 on this report, so the
expected failure ``ondel:miss:tc_crossover_cold`` stays closed. The supply current at the cold
points is about 5 uA lower than on the flat resistor and the margin about 1 degree higher, so
neither row is at risk there.

The sizer's predictions with the card agree with the card bench within 0.8% of supply current at
all six points away from tt, and the prediction is the higher one at each. The crossover is 1.0 to
2.3% apart at all six, the bench lower than the prediction when cold and higher when hot, with the
most at ff_ll, 125 C and 1.98 V. It is also 1.4% apart at tt, 125 C, where the finger factor is 1,
so the finger factor does not explain the whole gap. The crossover's agreement stays listed as
``ondel:miss:crossover_card_agreement``. The acceptance step measures this gap at the two slow
points and keeps it as reserve, which is where the 2.3% in the crossover's 4.8% comes from.

R_Z*g_m2 does not hold exactly as T/RB suggests. When the card resistor falls by 22% from 27 C to
125 C, g_m2 rises by 23% (tt, 1.8 V), short of the 28% that 1/RB would give, because M6 is not deep
in weak inversion. With the card resistor R_Z*g_m2 goes from 5.38 at -40 C to 5.04 at 125 C, where
the flat resistor gives 5.20 and 5.39, so the zero drifts the other way from what sign-off shows.
Over the nine points the card resistor moves the margin by at most 1.65 degrees.

The card bench above runs the schematic. To see the extracted layout on the card resistor, we
extracted it (``signoff extract signoff/sensor_buffer.toml sensor_buffer --to /tmp/ex2``, the same
netlist as sign-off's), named RZ, RB and one finger of M6 as the card bench expects, and ran it
through ``ondel.resistor_tc.card_runs`` at the two cold and the two hot acceptance points, as
``test_extracted_layout_on_the_card_resistor_crosses_above_the_row`` in
``tests/test_resistor_tc.py`` does at the cold ones. This one-off run of 2026-12-25 gives the
figures below, from the logs of its four loop runs.

.. list-table::
   :header-rows: 1

   * - point
     - figure
     - card bench, schematic
     - card bench, extracted layout
     - row
   * - ss_hh, -40 C, 1.62 V
     - crossover
     - 10.82 MHz
     - 9.995 MHz
     - at least 10 MHz
   * - ff_hh, -40 C, 1.62 V
     - crossover
     - 10.49 MHz
     - 10.371 MHz
     - at least 10 MHz
   * - ff_ll, 125 C, 1.98 V
     - supply current
     - 96.32 uA
     - 97.45 uA
     - at most 100 uA
   * - ss_ll, 125 C, 1.98 V
     - supply current
     - 97.83 uA
     - 96.74 uA
     - at most 100 uA

At ss_hh, -40 C and 1.62 V the extracted layout on the card resistor crosses at 9.995 MHz, 0.05%
under the row. This is the closest we get to silicon, and it misses. It is listed as
``ondel:miss:extracted_card_crossover``, and the test above is an expected failure. Extraction costs
7.6% of the card crossover at that point (7.5% with the flat resistor in the sign-off run), against
the 2.5% reserve that was measured at ff_hh, where it costs 1.1% here. The cause is the one given
under Figures after extraction. The wiring costs about 5% of crossover at tt, and Magic's one-finger
devices lose the kit's finger factor, which at ss and -40 C is above 1, so the extracted layout
carries less current there as well. At ff the factor is below 1 and the two effects partly cancel,
so a reserve measured at ff_hh understates the loss at ss_hh. The supply current moves by 1.2% up at
ff_ll and 1.1% down at ss_ll, inside its 1.5% reserve, and stays under the 98.5 uA that the sizer
held.

Raising the crossover reserve to cover ss_hh does not fit. The least sizing already draws 96.55 of
the 98.5 uA at ss_ll, 125 C and 1.98 V. By our estimate, which no sizing run has checked, another 5%
of crossover takes roughly 5% more bias at every point, which passes the supply row at the hot end.
The crossover and the supply current sit at the two ends of the bias's 3.6-fold span over
temperature, so the bias's temperature behaviour is the next lever.
