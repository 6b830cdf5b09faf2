The sensor buffer
=================

``sensor_buffer`` is a unity-gain buffer for a capacitive sensor load of 1 pF to 5 pF, built as the
classic two-stage Miller amplifier with a constant-g_m bias. The first stage is an NMOS pair with a
PMOS mirror load, the second a PMOS common source (M6) with an NMOS sink (M7), and a MiM capacitor
CC in series with the nulling resistor RZ closes the Miller loop. Every size comes from
``ondel size specs/sensor_buffer.toml``, which writes ``designs/sensor_buffer/sizing.toml``, and
``ondel build`` turns that into ``designs/sensor_buffer/sensor_buffer.spice``, the layout and its
LEF (``designs/sensor_buffer/sensor_buffer.lef``). Sign-off holds the extracted layout to every row.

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
     - 47.7 / 0.5, 10
     - second stage
   * - M7
     - nfet_01v8
     - 390 / 4, 78
     - second-stage sink
   * - CC
     - cap_mim_m3_1
     - 23.04 x 23.04
     - Miller capacitor, 1.08 pF, bottom plate (met3) on out
   * - RZ
     - res_xhigh_po
     - 1.41 x 8.39
     - nulling resistor, 12.4 kOhm, from the first-stage output to CC's top plate
   * - MB1, MB2
     - nfet_01v8
     - 40 / 2, 8 and 320 / 2, 64
     - beta multiplier, K = 8
   * - RB
     - res_xhigh_po
     - 1.41 x 105.13
     - beta multiplier resistor, 155 kOhm, RZ's width and orientation
   * - MB3, MB4, MB5
     - pfet_01v8
     - 10 / 4, 2
     - bias mirror; MB5 copies the core current into MB6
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
1 um. The sizer's loop model then showed, and ngspice confirmed (47.8 degrees against 70.8 degrees
for a 40 um pair on the same netlist), that such a pair's own charges feed the output back into the
mirror and the first-stage output and cost 12 to 26 degrees of margin. The low-threshold pair keeps
the tail at 0.24 V there. Its mismatch is worse than nfet_01v8's, so the input area is 64 um2 per
device against the mirror's 25 um2 (the offset run below gives 1.69 mV). The
mirror is 1 um long while M6 is 0.5 um, so that M6, sized to the mirror's V_GS, is a quarter of
the gate area that a shared length would give it, which keeps C_1 small.

Bias and start-up
-----------------

MB1 to MB4 and RB form a beta multiplier with K = 8 in weak inversion. MB2's source sits I_B*RB
above the bulk, so its V_GS includes the body effect, and the sizer solves V_GS(MB1) - V_GS(MB2) =
I_B*RB with the characterised tables, including a sweep at V_SB = 0.2 V. I_B is 0.44 uA at tt,
27 C. MB5 copies it into MB6, the diode of the sink group, and M5 and M7 mirror MB6 at 24 and 78
fingers for 10.5 uA in the tail and 34.0 uA in M7. The core and its copy are 4 um long, because a
shorter mirror lets the bias follow the supply and the supply row is the one that binds.

The bias follows T/RB, so every g_m that it feeds scales with 1/RB and R_Z*g_m2 stays between 5.6 and 6.7 over
the grid. GBW still moves with RB*C_C, so the nominal crossover sits near 15 MHz to keep 10 MHz at
the slowest point. With the model card's temperature coefficient for RB the bias spans 0.55 to
2.03 times its tt, 27 C value over the grid. ngspice does not apply that coefficient, so the sizer
evaluates crossover, supply current and slew on the card's span itself. The body's tc1 is
-1.47e-3 - 5e-7*R_s per kelvin with the corner's sheet resistance (1700, 2000 or 2300 Ohm), as the
combined library that the benches load writes it. The kit's reference model file writes the same
term with a factor that is zero at the typical corner, which would give -1.47e-3; we follow the
library that ngspice reads.

The beta multiplier also rests at zero current. MS1 to MS3 pull the start node up weakly (0.19 uA
at tt and 1.62 V in ngspice), and while it is high MS5 pulls the mirror gate pbias down, which turns
on MB3, MB4 and MB5 at once, so the core and the sink diode both get current. Once nbias rises, MS4
pulls the start node to vss and MS5 turns off. An earlier version injected into the core's diode
instead of pulling pbias to ground, and at ss_hh, -40 C and 1.62 V it took 21.3 us after the ramp
to charge the 12 pF of gate on nbias, past the 20 us row.

Headroom at 1.62 V
------------------

With the input at V_DD/2 = 0.81 V, the sizer predicts 0.237 V on the tail at ss_ll, -40 C and
1.62 V, the worst of the ss points, against the 0.2 V it must keep. The prediction includes the
pair's body effect from the V_SB sweep, and takes the lower of the two values with and without the
resistor card's temperature coefficient, because less bias at the cold point leaves more V_DS. The step bench's extremes are another matter. At V_DD/2 -
0.25 V the tail falls under its saturation voltage, and at V_DD/2 + 0.25 V the pair's drains
(held near V_DD - V_SG of the mirror) leave it too little V_DS. The sizer lists 21 of the 42 grid
points as blocked at one extreme or both, every point at 1.62 V among them. Such points are listed,
not bought with current. An lvt mirror and M6 would lift the mirror node by about 0.5 V. The lvt
pfet is now drawn and signed off as a primitive, so that choice is open to the designers.

Sizing
------

``ondel size`` first finds the method's optimum (see ``method.rst``), then searches the targets that
it gives the method: the GBW, the Eq. 7 margin, the floor under x = I_2/I_1 and the limit on
V_GS1. At each step it turns the optimum into devices and predicts the loop at all 42 points of the
grid (7 corners, -40, 27 and 125 C, 1.62 and 1.98 V) and at 5 pF and 1 pF. The loop model is the
full nodal solve of the mirror, first-stage output, CC and RZ, output and tail nodes, with every
transistor's g_m, g_mbs, g_ds and BSIM4's non-reciprocal charges from the tables, and 20 fF of
wiring on the first-stage output. The loop is opened as the loop bench opens it, by both injections
of Tian's probe, so M1's gate loads the output. Once the least-current sizing meets every constraint, the slew
that the method is given is raised as far as the supply row allows, less 5% for extraction.
A separate step then writes C_C by Eq. 6, R_Z by Eq. 2 at 5 pF and the devices, and predicts the
written sizing once more.

The constraints of ``make sizing`` of 2026-12-25, from ``designs/sensor_buffer/sizing.toml``:

.. list-table::
   :header-rows: 1

   * - constraint
     - limit
     - worst predicted
     - at
     - binds
   * - crossover
     - at least 10 MHz
     - 10.10 MHz
     - ss_hh, -40 C, 1.62 V
     - yes
   * - phase margin, 5 pF
     - at least 58 degrees
     - 58.4 degrees
     - ss_ll, 125 C, 1.62 V
     - yes
   * - phase margin, 1 pF
     - at least 58 degrees
     - 68.5 degrees
     - ff_hh, 125 C, 1.98 V
     -
   * - supply current
     - at most 95 uA
     - 94.8 uA
     - ff_ll, 125 C, 1.98 V
     - yes
   * - tail V_DS
     - at least 0.2 V
     - 0.237 V
     - ss_ll, -40 C, 1.62 V
     -
   * - DC gain at ff, 125 C
     - at least 66 dB
     - 74.7 dB
     - ff_ll, 125 C, 1.62 V
     -
   * - input and mirror area
     - 64 and 25 um2
     - 64.0 and 25.02 um2
     -
     - yes
   * - slew
     - at least 5 V/us
     - 3.11 V/us
     - ss_hh, -40 C, 1.62 V
     - missed

The slew cannot hold together with the supply row. The bias is at its lowest at the cold, high-R
point and at its highest at the hot, low-R one, 3.7 times apart on the card's span, so 5 V/us at
the one would take far more than 95 uA at the other. The sizer sizes to the supply row and prints
the best slew, which is the 3.11 V/us above. The slew row is a stretch row.

Schematic figures
-----------------

``signoff run signoff/sensor_buffer.toml`` of 2026-12-25 held the schematic to every row
(``spec/table.md``), with ngspice 45, the loop rows at all 7 corners and the 6 grid points:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst on the schematic
     - at
   * - dc_gain
     - at least 60 dB
     - 73.0 dB
     - sf, -40 C, 1.62 V
   * - ugf, 5 pF
     - at least 10 MHz
     - 11.35 MHz
     - ff_hh, -40 C, 1.62 V
   * - phase_margin, 5 pF
     - at least 55 degrees
     - 60.5 degrees
     - ss_ll, -40 C, 1.62 V
   * - phase_margin_min_load, 1 pF
     - at least 55 degrees
     - 65.4 degrees
     - fs, 125 C, 1.98 V
   * - supply_current
     - at most 100 uA
     - 75.4 uA
     - ss_ll, 125 C, 1.98 V
   * - startup
     - at most 20 us
     - 0 us (settled by the end of the ramp)
     - every point
   * - offset_sigma
     - at most 2 mV
     - 1.69 mV
     - tt, 30 samples
   * - phase_margin_no_load, 0.2 pF (stretch)
     - at least 55 degrees
     - 47.6 degrees, missed
     - ss_hh
   * - slew (stretch)
     - at least 5 V/us
     - 4.21 V/us, missed, and no figure at ss_ll, where the output stays 16.4 mV off
     - ff_ll

The supply current in ngspice peaks at 75.4 uA, well under the sizer's 94.8 uA, because ngspice
leaves RB at its 27 C value: on silicon RB falls by about 22% at 125 C and the current rises with
it. The loop at 0.2 pF misses its stretch row at two of the seven corners (ss_hh and ff_hh). It
lost 5.4 degrees against the sizing before the loop model was mended (the two sign-off runs of
2026-12-25). The mended model crosses
lower at 5 pF, because M1's gate now loads the output, so the search raised g_m1 by 4% to keep
10 MHz at the slowest point, while g_m2 stayed where the slew put it, and nothing in the sizer
holds the 0.2 pF margin.

Layout
------

.. image:: sensor_buffer_layout.png

The layout is 135.42 um by 86.12 um, 11662 um2 against the 15000 um2 of the area row (the
sign-off runs of commits 1179842 and 76ced06 under "Figures after extraction"). It is drawn by
``ondel build`` from the same block as the netlist, and ``make figures`` redraws the picture from
the GDS. From the bottom up the rows hold the sink group (M5, MB6 and M7 in islands of at most 26
fingers, over three rows), the beta multiplier with MS4 and MS5, RZ and RB along x in one guard
ring, the input pair and the PMOS row (mirror, M6, the bias core and MS1 to MS3). Devices of one kind
side by side share a tap ring, and each matched group has its two dummies at its ends. M1 and M2
are cut into two-finger units in the order ABBAABBA, so their centroids meet, and the mirror is
interdigitated.

Every terminal reaches the channel over or under its row by a straight met2 stub, and each net has
one met1 track in a channel. Nets that reach several channels climb a met2 trunk beside the rows.
CC sits over the lowest rows, at the end where RZ is, with its bottom plate (out) facing the
devices below. Putting RZ at the left end of its ring and CC beside it took the wiring on the
first-stage output from 61.2 to 46.1 fF and on the node between RZ and CC from 62.0 to 59.9 fF,
and the worst margin at 5 pF from 57.4 to 58.3 degrees. These figures are ``ondel wiring`` on
``signoff extract`` of the layouts of commits c5eadcc and 1179842, and ``signoff sim`` of the loop
bench at ss_ll, 27 C and 1.62 V on each.

Magic's extraction of the committed layout gives these wiring capacitances on the nodes that the
loop is sensitive to, each the sum of its capacitance to ground and to other nets. ``ondel wiring``
printed them from the netlist of signoff's pex step
(``build/signoff/sensor_buffer/netlists/sensor_buffer.spice``) in the sign-off run of commit 76ced06
on a clean clone, whose layout is that of commit 1179842:

.. list-table::
   :header-rows: 1

   * - node
     - wiring
     - the sizer's allowance
   * - first (first-stage output)
     - 46.1 fF
     - 20 fF
   * - comp (between RZ and CC)
     - 59.9 fF
     - none
   * - out
     - 224.8 fF
     - none, beside the 1 pF to 5 pF load
   * - mirror
     - 39.2 fF
     - none
   * - tail
     - 68.7 fF
     - none

The whole buffer holds 1113.9 fF of wiring in 89 capacitors, and the report of the same run gives
1113.9 fF as ``sensor_buffer.wiring_fF``.

The buffer is extracted with wiring capacitance only. With wire resistance as well Magic gave
107,264 resistors, and one loop run at tt had not finished after 11 minutes.

Figures after extraction
------------------------

``signoff run signoff/sensor_buffer.toml`` of 2026-12-25 on the layout of commit 1179842 held the
extracted layout to every row, and the run on a clean clone of commit 76ced06 gave the same figures. The schematic column is the schematic sign-off run above
(``tests/fixtures/sensor_buffer_schematic_values.csv``).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst after extraction
     - at
     - worst on the schematic
   * - dc_gain
     - at least 60 dB
     - 72.7 dB
     - sf, -40 C, 1.62 V
     - 73.0 dB
   * - ugf, 5 pF
     - at least 10 MHz
     - 10.74 MHz
     - ss_hh, -40 C, 1.62 V
     - 11.35 MHz
   * - phase_margin, 5 pF
     - at least 55 degrees
     - 58.3 degrees
     - ss_ll, 27 C, 1.62 V
     - 60.5 degrees
   * - phase_margin_min_load, 1 pF
     - at least 55 degrees
     - 63.2 degrees
     - ff_hh, 125 C, 1.98 V
     - 65.4 degrees
   * - supply_current
     - at most 100 uA
     - 75.1 uA
     - ff_ll, 125 C, 1.98 V
     - 75.4 uA
   * - startup
     - at most 20 us
     - 0 us
     - every point
     - 0 us
   * - offset_sigma
     - at most 2 mV
     - 1.61 mV
     - tt, 30 samples
     - 1.69 mV
   * - area
     - at most 15000 um2
     - 11662 um2
     -
     - no layout
   * - phase_margin_no_load, 0.2 pF (stretch)
     - at least 55 degrees
     - 56.7 degrees, met
     - ff_hh
     - 47.6 degrees, missed
   * - slew (stretch)
     - at least 5 V/us
     - 4.02 V/us, missed, and no figure at ss_ll, where the output stays 16.1 mV off
     - ff_ll
     - 4.21 V/us

Point by point, extraction costs 1.7 to 3.6 degrees of margin at 5 pF and 0.3 to 8.3 degrees at
1 pF, and 0.07 to 1.6 MHz of crossover. The wiring on the first-stage output, more than twice the
sizer's allowance, accounts for a good part of it: taking 15 fF off that node gave 0.9 degrees back
at ss_ll (the two layouts above). The supply current moves by up to
1.5 uA either way, which wiring capacitance cannot do. Magic extracts every finger as a transistor
of its own, and in sign-off's ngspice mode one-finger devices carry a slightly different current
from the multi-finger instances of the schematic (``ondel:miss:finger_shift``), so the mirror ratios
move. The 0.2 pF margin moves by up to 10 degrees either way, under both effects. Note that the
output carries 224.8 fF of its own wiring, which more than doubles the load of that stretch row.

Prediction against ngspice
--------------------------

``method.rst`` holds the sizer's predictions of the written design against this sign-off run at
every corner. With the card's coefficient and the wiring left out, so that both see the same
circuit, they differ by at most 7.7% of crossover, 0.54 degrees of margin at 5 pF, 1.0 dB of DC gain
and 5.1% of supply current. At 1 pF the prediction is up to 6.2 degrees low at the ff and sf
corners, where the kit gives a finger of a wide device less current than the one-finger tables
(``ondel:miss:finger_shift``).

Resistor temperature coefficient
--------------------------------

ngspice runs the body of the kit's res_xhigh_po as a behavioural resistor and drops its tc1 and
tc2, so every sign-off figure sees RB and R_Z at their 25 C value at every temperature. Only the
heads keep their coefficient, and they are about 1% of R_Z. On silicon the body follows the model
card, with tc1 = -2.47e-3/K at the typical corner, so RB is 17% higher at -40 C and 22% lower at
125 C, and the bias follows it.

``ondel resistor-tc designs/sensor_buffer`` (``make resistor-tc``) runs the loop bench twice at seven
points at 5 pF: tt at -40, 27 and 125 C, the sizer's slowest point (ss_hh, -40 C, 1.62 V), sign-off's
own slowest point (ff_hh, -40 C, 1.62 V) and the two points of highest supply current (ff_ll and
ss_ll at 125 C and 1.98 V). The first run is the block as sign-off sees it. For the second we swap
the model of XRZ and XRB in a copy of the netlist for a subcircuit of our own, in which the
characterised heads and body are two linear resistors whose models carry the card's tc1 and tc2
for that resistor corner, with the kit's end capacitances to the substrate. It leaves out the kit's
voltage coefficients, which move R_Z by about 0.05% at the block's voltages. R_Z is read from a lone
copy of RZ at 1 uA in the same deck, and g_m2 is M6's g_m in the same .op. A lone card resistor
agrees with the sizer's card value within 0.5% at -40 C and 125 C. The full table, from the run of
2026-12-25 on the committed sizing, is in ``resistor_tc.md``, and these are the figures that the
datasheet must qualify:

.. list-table::
   :header-rows: 1

   * - point
     - figure
     - sign-off (flat)
     - card resistor
     - sizer (card)
   * - tt, -40 C, 1.8 V
     - supply current
     - 36.2 uA
     - 30.9 uA
     - 31.2 uA
   * - ss_hh, -40 C, 1.62 V
     - crossover
     - 11.68 MHz
     - 10.24 MHz
     - 10.10 MHz
   * - ff_hh, -40 C, 1.62 V
     - crossover
     - 11.35 MHz
     - 9.93 MHz
     - 10.42 MHz
   * - tt, 125 C, 1.8 V
     - supply current
     - 62.3 uA
     - 79.9 uA
     - 80.4 uA
   * - ff_ll, 125 C, 1.98 V
     - supply current
     - 74.1 uA
     - 93.3 uA
     - 94.8 uA
   * - ss_ll, 125 C, 1.98 V
     - supply current
     - 75.4 uA
     - 94.9 uA
     - 94.2 uA
   * - ss_ll, 125 C, 1.98 V
     - phase margin
     - 62.2 degrees
     - 60.8 degrees
     - 59.5 degrees

At the hot end sign-off understates the supply current by about a quarter. At ss_ll, 125 C and
1.98 V the block draws 94.9 uA with the card resistor against the 75.4 uA that sign-off reports,
which is still under the 100 uA row but leaves little for extraction. The crossover is 3.3 MHz
higher there and the margin 1.4 degrees lower, with 60.8 degrees left.

At the cold end sign-off overstates the crossover by about 1.4 MHz. At ss_hh, -40 C and 1.62 V the
card resistor gives 10.24 MHz, as the sizer predicted. At ff_hh, -40 C and 1.62 V, which sign-off
reports at 11.35 MHz, the loop crosses at 9.93 MHz, under the 10 MHz row, where the sizer predicted
10.42 MHz. The sizer is optimistic there for the reason that makes it pessimistic at 1 pF: away from
tt a finger of a wide device carries less current than the one-finger tables say. The test that
holds the card crossover to the row stays in as the expected failure ``ondel:miss:tc_crossover_cold``.
The supply current at the cold points is about 5 uA lower than sign-off's and the margin about
0.9 degrees higher, so neither row is at risk there.

R_Z*g_m2 does not hold exactly as T/RB suggests. When the card resistor falls by 22% at 125 C, g_m2
rises by 25% (tt, 1.8 V), short of the 28% that 1/RB would give, because M6 is not deep in weak
inversion. With the card resistor R_Z*g_m2 goes from 6.28 at -40 C to 5.96 at 125 C, where the flat
resistor gives 6.03 and 6.33, so the zero drifts the other way from what sign-off shows. Over the
seven points the card resistor moves the margin by at most 1.4 degrees.
