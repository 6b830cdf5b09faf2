The minimum-power method
========================

We size the two-stage Miller amplifier by the method of Meghdadi and Sharif Bakhtiar,
"Minimum power Miller-compensated CMOS operational amplifiers". With R_Z on the first non-dominant
pole (Eq. 2), the loop has GBW = g_m1/C_C (Eq. 6) and one more pole p3 (Eq. 5), and the phase
margin follows Eq. 7. The stability condition Eq. 11 then fixes the total current once each
stage's Gamma = g_m/I_D, omega_T = g_m/C_gg and xi = C_dd/C_gg are known as functions of V_GS.
The paper's Eq. 14 gives that current for a split x = I_2/I_1, and the method minimises it over
V_GS1, V_GS2 and x. For a feedback factor f every tan(PM) becomes f*tan(PM), as in the paper's
appendix. The buffer is a follower, so f = 1.

Characterisation
----------------

``ondel characterise`` sweeps V_GS from 0 to 1.8 V in 10 mV steps for nfet_01v8, pfet_01v8,
nfet_01v8_lvt and pfet_01v8_lvt at L = 0.5, 1, 2 and 4 um, at -40, 27 and 125 C, and at five
drain voltages: |V_DS| = 0.15, 0.25, 0.5, 0.9 and 1.3 V, and once more at 0.25 V with the source
0.2 V above the bulk, which gives the body effect. The method reads the 0.9 V row (half the
supply, as the paper biases its devices) and the 0.25 V row (what the input pair sees under the
mirror). The sizer's loop model interpolates between the two rows around each device's V_DS. With
the 0.25 and 0.9 V rows alone its DC gain was up to 3.3 dB off the loop bench, because g_ds and
C_dd of the output devices and of the input pair near 0.15 V do not follow a straight line between them. Each device is one finger 5 um wide, with source and drain
areas of our drawn transistor (0.285 um of diffusion past the gate). One ngspice process serves each corner (tt, ss, ff,
sf, fs, and ll and hh for the passives) and loops over everything in its control block, because
loading the kit's models costs about 4 s a process. In the two-core CI run of 2026-12-25, two
corners at a time, each transistor corner took 7.0 to 8.0 s and each passive corner about 4.6 s.
The tables go to ``build/char/`` as one ``.npz`` file per device, length, corner and temperature.

The figures come from BSIM4's operating-point outputs:

.. list-table::
   :header-rows: 1

   * - figure
     - from
   * - Gamma
     - gm / id
   * - omega_T
     - gm / (cgg + cgso + cgdo)
   * - xi
     - (cgdo + capbd) / (cgg + cgso + cgdo)
   * - intrinsic gain
     - gm / gds
   * - I_D/W
     - id / W
   * - the buffer's loop model
     - gm, gmbs, gds, BSIM4's intrinsic charges (cgg, cgs, cgd, cdg, cdd, cds, csg, csd, css),
       cgso, cgdo, capbd and capbs

BSIM4's cgg leaves out the overlaps, which are about 15% of C_gg on a 5 um by 0.5 um nfet near
V-hat in the tt tables of 2026-12-25, so we add cgso and cgdo. Its cdd is the intrinsic part alone (a few attofarads in saturation), so C_dd is
built from the overlap and the junction (cgdo and capbd). The tests hold both against an ``.ac``
measurement of the gate and the drain of the same device.

res_xhigh_po is run at two lengths (10 and 20 um) for each kit width, which gives the resistance
per micrometre and the heads' share. The MiM capacitor is run at two sizes, which gives the
capacitance per area and the growth of each plate edge. From the run of 2026-12-25 (``make
characterise``, ngspice 45):

.. list-table::
   :header-rows: 1

   * - corner
     - res_xhigh_po 0.35 um
     - res_xhigh_po 1.41 um
     - cap_mim_m3_1
   * - low
     - 6270 Ohm/um
     - 1256 Ohm/um
     - 1.78 fF/um2, edge +0.055 um
   * - typical
     - 7376 Ohm/um
     - 1477 Ohm/um
     - 2.00 fF/um2, edge +0.15 um
   * - high
     - 8482 Ohm/um
     - 1699 Ohm/um
     - 2.23 fF/um2, edge +0.245 um

At 0.35 um the resistor reads 2.58 kOhm per drawn square rather than 2 kOhm, because of its
effective width and the model's current-crowding term. Its temperature coefficient does not show
in ngspice: the resistance per micrometre is flat within 0.001% from -40 to 125 C, while the
model card gives about -2.5e-3/K. The sizer carries the card's coefficients in its own predictions.

How we apply the equations
--------------------------

``ondel.method`` holds the equations as functions (Eq. 1, 2, 5, 6, 7, 11, 14, 17a, 21, 23 and 26)
and an optimiser over V_GS1, V_GS2 and x. At any point every constraint is a lower bound on the
current, so the current there is the largest of them and the optimiser minimises that. It starts
from a coarse grid and refines the best points with SLSQP.

Eq. 14 assumes that C_C is much smaller than C_2. Solving Eq. 11 exactly gives Eq. 14 divided by
the bracket 1 - f*tan(PM)*GBW*C_1/g_m2, and where the bracket is zero or negative no current
reaches the margin. The sizer minimises this exact form and refuses such a specification, naming
the bracket. At 2 GHz into 5 pF, for example, Eq. 14 still returns a current, but the bracket
never rises above -1.07. Eq. 14 stays for the comparison with the paper.

The method sees the buffer through Eq. 7 only. The sizer (``sensor_buffer.rst``) therefore searches
the targets that it gives the method, the GBW, the Eq. 7 margin and a floor under x, until its own
loop model of the sized buffer meets the crossover and margins at every grid point.

The paper's Eq. 14 counts I_1 + I_2 of a half circuit. Our buffer has a single-ended output, so
its first stage draws 2*I_1 from the tail. The optimiser takes the stage weights as a parameter:
(1, 1) for the paper's form and (2, 1) for the buffer. The bias branch is left to the sizer,
which counts it in its predicted supply current.

Eq. 23 as printed puts V_T*GBW under the square root, which does not give a current. Deriving it
from Eq. 11 with Gamma = 1/(eta*V_T) puts V_T*GBW outside the root, and that is the form we use.

Constraints
-----------

The buffer adds the constraints of section 6 of the paper and of the specification:

.. list-table::
   :header-rows: 1

   * - name
     - constraint
     - source
   * - phase_margin
     - the exact form of Eq. 11
     - design.phase_margin_deg, f
   * - width1, width2
     - W of each stage at least 0.42 um
     - design.min_width_um
   * - area_input
     - W1*L1 of an input device at least 64 um2
     - design.min_input_area_um2, for the offset row
   * - area_mirror
     - W*L of a mirror device at least 25 um2; it carries I_1 at the second stage's V_GS, at the
       mirror's own length of 1 um
     - design.min_mirror_area_um2, for the offset row
   * - vgs1_max
     - V_GS1 at the nominal point at most V_DD,min/2 - 0.2 V, lowered by the sizer where the
       tail would keep less than 0.2 V at ss, -40 C and 1.62 V
     - design.tail_vds_min_v
   * - slew
     - I_2 at least SR*(C_L + C_C), and the tail 2*I_1 at least SR*C_C
     - limits.slew_v_per_us

The tail's slew is I_tail/C_C = 2*GBW/Gamma1 whatever the current, so it bounds Gamma1 alone.
The lengths come from the DC gain row. For each pair of characterised lengths, the sizer finds the
buffer's optimum at tt, 27 C and at ff, 125 C, estimates the DC gain at the hot point as a quarter
of the two stages' intrinsic gains (each stage loaded by an equal g_ds), and keeps the cheapest pair
that reaches the row plus 6 dB.

The headroom at the lowest supply, the step's extremes and the body effect are checked by the
sizer on its predictions of the sized buffer (``sensor_buffer.rst``).

Worked example
--------------

The figures below are from ``designs/sensor_buffer/method.toml``, written by ``make sizing``
(``ondel size specs/sensor_buffer.toml``) on the tables of ``make characterise``, both run on
2026-12-25. The target is the specification's starting point, 15 MHz into 5 pF with tan(PM) =
3.006 (71.6 degrees on Eq. 7). The sizer's search then moves these targets for the buffer itself
(``designs/sensor_buffer/sizing.toml``), so the buffer row below is the method at the starting
targets, not the built design.

The lengths came out as 2 um for the input pair and 0.5 um for the second stage. At tt and 27 C
the input device (nfet_01v8_lvt, L = 2 um, V_DS = 0.25 V) peaks at (Gamma*omega_T)max = 1.81e10
1/s at V-hat = 0.624 V, with xi = 0.0637 there. The second stage (pfet_01v8, L = 0.5 um, V_DS =
0.9 V) peaks at 8.52e10 1/s at V-hat = 1.21 V. Eq. 21 then asks for

    I_tot,min = 4*sqrt(0.0637)*3.006*(2*pi*15 MHz)^2*5 pF / sqrt(1.81e10*8.52e10) = 3.43 uA

.. list-table::
   :header-rows: 1

   * - design
     - V_GS1
     - V_GS2
     - x
     - current
     - binds
   * - Eq. 21
     - 0.624 V
     - 1.21 V
     - 1
     - 3.43 uA
     -
   * - Eq. 14, no limits
     - 0.627 V
     - 1.26 V
     - 0.88
     - 3.46 uA
     - phase_margin
   * - exact form, no limits
     - 0.634 V
     - 1.28 V
     - 0.92
     - 3.60 uA
     - phase_margin
   * - buffer, 2*I_1 + I_2 with its limits
     - 0.439 V
     - 1.00 V
     - 10.2
     - 34.1 uA
     - phase_margin, area_input, area_mirror, slew
   * - conventional, x = 5 at the buffer's V_GS
     - 0.439 V
     - 1.00 V
     - 5
     - 46.5 uA
     -

Eq. 21 is 0.9% below the numerical optimum of Eq. 14 here, and the exact form needs 4% more than
Eq. 14. Both unconstrained optima are far from buildable: the second stage would carry 1.6 uA
at 10 uS, and its device would be narrower than the kit allows. So the buffer sits in the
physical-limit regime of section 6.1 of the paper. The gate areas that the offset row needs and
the 5 V/us slew row set its current: I_2 is 28.5 uA, which slews 5 pF plus C_C = 0.69 pF at
5 V/us, and I_1 is 2.80 uA in a 64 um2 input device, deep in weak inversion. At the buffer's point
the exact current is 1.14 times Eq. 14.

.. figure:: method_tt_27.png

   Gamma, omega_T and their product against V_GS for both stages at tt, 27 C. The dashed lines are
   V-hat, the squares the optimum of Eq. 14 without limits and the dots the buffer's optimum.
   Written by ``make figures`` (``ondel plot designs/sensor_buffer/method.toml``).

Over the grid of 5 process corners and 3 temperatures the buffer needs 32.8 to 35.3 uA at these
targets, the most at ss, 125 C. Eq. 21 lies between 3.4% below and 0.4% above the optimum of
Eq. 14. It is not a strict lower bound, because it takes xi at V-hat while the optimum sits
elsewhere, and the optimiser's own result can lie a fraction of a percent above the true minimum.

Comparison with the paper
-------------------------

The paper reports that Eq. 21 lies 6% from the numerical optimum in its design example. On the
sky130 tables at 200 MHz into 0.5 pF (tt, 27 C, both lengths 0.5 um), where only the phase margin
binds, Eq. 21 is 7% below the optimum of Eq. 14. That case stays in the tests as the listed miss
``ondel:miss:eq21_high_gbw``. Eq. 21 replaces Gamma*omega_T by its maximum, so at a fixed xi it
can only fall below the optimum. The paper's own Table 1 shows 742 uA against 791 uA, which is 6.2% below.

With long-channel curves (Gamma = 2/V_OD, omega_T = 3*mu*V_OD/(2L^2), Eq. 15) the optimiser
finds x = 1.000 and V_OD2/V_OD1 = 1.900 for mu1/(xi1*mu2) = 3.61, as Eq. 17 says. These are the
method's acceptance tests, and the planted fault gamma_swap, which exchanges Gamma1 and Gamma2 in
Eq. 14, moves x to 0.53 and fails them.

Predictions at every corner
---------------------------

The sizer predicts the written design at every grid point before it is built, so we hold those
predictions against sign-off's loop bench on the schematic. ``ondel agreement`` reads
``spec/values.csv`` of a sign-off run and predicts each of its points as the schematic stands, with
ngspice's flat resistor (no card coefficient) and without the 20 fF of wiring that the sizer allows
for the layout. For each corner the tables below give the point where prediction and simulation lie
furthest apart, and the last line gives the grid's worst point for the row. A corner is marked
apart where the two differ by more than 3 degrees of margin or 10% of the other figures (for the
DC gain, 10% of the gain itself, 0.83 dB).

Now that the buffer has a layout, sign-off holds its rows after extraction, so the schematic run is
``signoff run build/schematic_run.toml --only spec`` of 2026-12-25 on the committed sizing, where
``build/schematic_run.toml`` is a copy of ``signoff/sensor_buffer.toml`` whose sensor_buffer cell
names no layout. Its ``values.csv`` is kept as ``tests/fixtures/sensor_buffer_schematic_values.csv``. The tables were
written by ``ondel agreement specs/sensor_buffer.toml --values
tests/fixtures/sensor_buffer_schematic_values.csv``, and ``tests/test_agreement.py`` holds every
figure to the same limits on the same run.

.. Written by ondel agreement from tests/fixtures/sensor_buffer_schematic_values.csv and designs/sensor_buffer/sizing.toml; do not edit.

Crossover, 5 pF (MHz)
~~~~~~~~~~~~~~~~~~~~~

===========  ==================  =========  =========  ============
Corner       Where               Predicted  Simulated  Difference
===========  ==================  =========  =========  ============
tt           tt 125 C 1.98 V     18.12      18.39      -0.26 (1.4%)
ss_hh        ss_hh -40 C 1.62 V  12.52      12.22      +0.29 (2.4%)
ff_ll        ff_ll 125 C 1.98 V  20.67      21.05      -0.37 (1.8%)
ss_ll        ss_ll -40 C 1.62 V  16.88      16.63      +0.25 (1.5%)
ff_hh        ff_hh 125 C 1.98 V  16.04      16.45      -0.41 (2.5%)
sf           sf -40 C 1.62 V     13.43      13.16      +0.27 (2.0%)
fs           fs 125 C 1.98 V     18.56      18.91      -0.35 (1.8%)
worst point  ff_hh -40 C 1.62 V  12.03      11.90      +0.13 (1.1%)
===========  ==================  =========  =========  ============

Phase margin, 5 pF (deg)
~~~~~~~~~~~~~~~~~~~~~~~~

===========  ==================  =========  =========  ==========
Corner       Where               Predicted  Simulated  Difference
===========  ==================  =========  =========  ==========
tt           tt -40 C 1.62 V     69.99      70.30      -0.30
ss_hh        ss_hh -40 C 1.62 V  75.15      75.46      -0.30
ff_ll        ff_ll -40 C 1.62 V  63.98      64.54      -0.55
ss_ll        ss_ll 125 C 1.62 V  65.21      65.51      -0.30
ff_hh        ff_hh -40 C 1.62 V  75.27      75.77      -0.50
sf           sf 125 C 1.98 V     72.08      71.66      +0.41
fs           fs 27 C 1.62 V      70.32      70.79      -0.47
worst point  ss_ll -40 C 1.62 V  63.86      64.15      -0.29
===========  ==================  =========  =========  ==========

Phase margin, 1 pF (deg)
~~~~~~~~~~~~~~~~~~~~~~~~

===========  ==================  =========  =========  ==========
Corner       Where               Predicted  Simulated  Difference
===========  ==================  =========  =========  ==========
tt           tt -40 C 1.62 V     84.69      86.09      -1.40
ss_hh        ss_hh -40 C 1.62 V  82.98      85.74      -2.77
ff_ll        ff_ll -40 C 1.62 V  83.25      84.50      -1.25
ss_ll        ss_ll -40 C 1.62 V  79.95      81.92      -1.97
ff_hh        ff_hh -40 C 1.62 V  87.81      89.58      -1.77
sf           sf 27 C 1.62 V      80.05      81.45      -1.39
fs           fs -40 C 1.62 V     80.63      82.55      -1.92
worst point  ss_hh 125 C 1.98 V  65.20      65.57      -0.37
===========  ==================  =========  =========  ==========

DC gain (dB)
~~~~~~~~~~~~

===========  ==================  =========  =========  ====================
Corner       Where               Predicted  Simulated  Difference
===========  ==================  =========  =========  ====================
tt           tt 125 C 1.62 V     75.38      76.23      -0.85 (9.3%)
ss_hh        ss_hh 125 C 1.62 V  75.86      76.61      -0.75 (8.3%)
ff_ll        ff_ll 125 C 1.62 V  74.78      75.77      -0.98 (10.7%), apart
ss_ll        ss_ll 125 C 1.62 V  75.27      76.25      -0.98 (10.7%), apart
ff_hh        ff_hh 125 C 1.62 V  75.30      76.08      -0.78 (8.6%)
sf           sf 27 C 1.62 V      73.72      74.73      -1.01 (11.0%), apart
fs           fs 27 C 1.62 V      76.21      76.78      -0.57 (6.4%)
worst point  sf -40 C 1.62 V     73.17      72.55      +0.62 (7.4%)
===========  ==================  =========  =========  ====================

Supply current (uA)
~~~~~~~~~~~~~~~~~~~

===========  ==================  =========  =========  ============
Corner       Where               Predicted  Simulated  Difference
===========  ==================  =========  =========  ============
tt           tt -40 C 1.62 V     36.40      36.11      +0.29 (0.8%)
ss_hh        ss_hh 27 C 1.62 V   41.41      41.07      +0.34 (0.8%)
ff_ll        ff_ll -40 C 1.62 V  42.33      42.01      +0.33 (0.8%)
ss_ll        ss_ll -40 C 1.62 V  43.57      43.21      +0.36 (0.8%)
ff_hh        ff_hh 27 C 1.62 V   40.42      40.13      +0.30 (0.7%)
sf           sf -40 C 1.62 V     35.15      34.87      +0.28 (0.8%)
fs           fs -40 C 1.62 V     37.67      37.38      +0.30 (0.8%)
worst point  ss_ll 125 C 1.98 V  77.99      77.72      +0.27 (0.3%)
===========  ==================  =========  =========  ============

Over all 42 points the largest differences are 0.41 MHz (2.5%) of crossover, 0.55 degrees of margin
at 5 pF, 2.77 degrees at 1 pF, 1.01 dB of DC gain and 0.36 uA (0.8%) of supply current. Before the
tables were made in sign-off's ngspice mode and the device model took the finger factor, the same
comparison on the sizing of that time gave 7.7%, 0.54 degrees, 6.16 degrees, 1.03 dB and 5.1%.

Three causes were found and mended in the loop model. On the sizing before these changes they
brought the largest 1 pF difference from 16.7 to 5.5 degrees and the DC gain's from 3.3 to 1.0 dB
(``ondel agreement`` on that sizing's sign-off run of 2026-12-25, before and after), and the sizing
was then redone with the mended model. The shares of the first and third below come from the loop
model against the loop bench (``ondel.bench`` on ``benches/loop.spice``, 1 pF) at tt, 125 C and
1.98 V on the same day.

- The model used to drive M1's gate from an ideal source, so M1's gate capacitance never loaded
  the output. It now solves both injections of Tian's probe on the nodal model and combines them as
  the loop bench does. At 1 pF, where M1's gate is a good part of the load, this was worth 4.0
  degrees at tt, 125 C and 1.98 V.
- With two V_DS rows (0.25 and 0.9 V) g_ds and C_dd were interpolated on a straight line far from
  the device's own V_DS. The tables now hold five rows.
- The sizer's 20 fF of wiring on the first-stage output is not in the schematic. It cost 3.9
  degrees at 1 pF at the same point, and is now left out of the comparison (it stays in the sizer's
  constraints).

On the sizing before this one the 1 pF margin was predicted 3.4 to 6.2 degrees low at 12 of the 42
points, at the ff and sf corners. In sign-off's ngspice mode the kit gives a finger of a wide
transistor a different current from a lone finger away from tt, for example 2.9% less for the 78
fingers of M7 at sf and 27 C (``tests/cases/finger_shift.spice``, run by
``tests/test_operating.py``), and the tables then held one finger only, so the mirror ratios came
out a few percent off. The device model now takes the finger factor, and the largest 1 pF
difference is the 2.77 degrees above.

One case stays listed. The DC gain is predicted 0.57 to 1.01 dB low at 1.62 V at every corner's
farthest point, three of them more than 10% of the gain apart (``ondel:miss:dc_gain_pair_gds``). At
1.62 V the input pair's V_DS falls between the 0.15 and 0.25 V rows of the tables, and on the sizing
before this one an ``.op`` of the loop bench put its g_ds 11% under the interpolated value at sf,
27 C. We have not repeated that ``.op`` on this sizing. The worst DC gain is still 12.5 dB above
the row.

Poles and zeros against ngspice
-------------------------------

ngspice's ``.pz`` gives up on the buffer's sky130 transistor netlist ("Pole-zero iteration limit
reached", with spurious zeros), so we check the sizer's poles and zeros on a linear netlist built
from the operating point. ``benches/smallsignal_op.spice`` runs the operating point in unity gain,
as ``loop_open.spice`` does, and prints g_m, g_ds, g_mbs, BSIM4's nine intrinsic capacitances,
cgso, cgdo, capbd and capbs of M1 to M7, the node voltages, C_C, R_Z's end capacitances and the
load. R_Z itself comes from a 1 A drive at 1 Hz, because the body of res_xhigh_po is a behavioural
source whose conductance ngspice does not report. ``ondel.smallsignal`` writes all of this to a
values file and builds a netlist from it that holds only resistors, capacitors and linear
controlled sources.

The intrinsic capacitances are not reciprocal (cdg is far from cgd in saturation), so they cannot
be drawn as capacitors. Instead a VCVS copies each controlling node onto a 1 pF sensing capacitor,
a 0 V source reads its current s*C_sense*V_j, and a CCCS with gain C_ij/C_sense draws s*C_ij*V_j
from node i. Only a positive capacitance from a node to itself is drawn as a capacitor. When we
build the netlist from the sizer's own devices, ``.pz`` gives the loop model's eigenvalues within
1%, which is a test of the builder.

The sizer's poles are the eigenvalues of the same G and C matrices that ``sizing.loop_gain``
solves, and its zeros follow from Cramer's rule with out's column replaced by the drive. We name
them with closed forms: p2 = g_m2/C_2 (Eq. 3), z = 1/(C_C*(R_Z - 1/g_m2)) from Eq. 1, p3 from
Eq. 5, the Miller pole p1, and the mirror and tail poles as each node's own conductance over its
own capacitance. Each name goes to one eigenvalue, chosen so that the total distance between
|s| and the closed forms on a log scale is least. ngspice's roots then take the name of the
nearest predicted root in the same way, so the order in which ngspice prints them does not
matter. A name that falls on a complex pair is compared by the pair's magnitude.

At tt, typical passives, 27 C, 1.8 V and 5 pF, from ``PYTHONPATH=src build/venv/bin/python -m
pytest -p no:cacheprovider -q -s tests/test_pz.py`` on 2026-12-25, on the committed sizing:

.. list-table::
   :header-rows: 1

   * - name
     - sizer (MHz)
     - ``.pz`` (MHz)
     - ratio
   * - p2
     - 15.66
     - 15.41
     - 0.984
   * - z
     - 14.18
     - 14.20
     - 1.001
   * - p3
     - 110.5
     - 109.7
     - 0.993
   * - mirror pole
     - 67.19, pair of Q 0.50
     - 68.03, pair of Q 0.50
     - 1.012

Every pole lies in the left half-plane. z sits at 0.92 of p2 in ``.pz`` and at 0.91 in the
sizer. The sizer's prediction here leaves out the 20 fF of wiring that it allows on the first-stage
output, because the schematic has none. The mirror pole and the tail pole form one complex pair
with Q right at 0.5, so a small change (more tail capacitance, or the wiring) splits it into two
real poles, and the naming then has to tell them apart again. The linear netlist's ``.ac`` crosses 0 dB at 16.12 MHz and the
transistor netlist's (``loop_open.spice``) at 16.05 MHz, so the linear netlist stands for the
circuit. The tests hold every named root within 25% of the sizer, z within 25% of p2 and the two
crossovers within 5%.

Commands
--------

.. list-table::
   :header-rows: 1

   * - command
     - writes
   * - ``ondel characterise [--corners ...] [--jobs N]``
     - ``build/char/*.npz``, and each corner's deck and log in ``build/char/run/``
   * - ``ondel size specs/sensor_buffer.toml [--out DIR]``
     - ``method.toml`` and ``sizing.toml`` in ``designs/sensor_buffer/`` or DIR
   * - ``ondel size specs/sensor_buffer.toml --from SIZING [--out DIR]``
     - ``sizing.toml`` again from the search targets of SIZING, without the search (about 3 s)
   * - ``ondel agreement specs/sensor_buffer.toml [--values CSV]``
     - the tables of predictions against a sign-off run, in ``build/sensor_buffer/agreement.rst``
   * - ``ondel resistor-tc designs/sensor_buffer``
     - the loop with the card resistor against the kit's, in ``build/resistor_tc/resistor_tc.md``
   * - ``ondel build DIR [--out build/sensor_buffer]``
     - ``sensor_buffer.spice`` from ``DIR/sizing.toml``
   * - ``ondel plot designs/sensor_buffer/method.toml --out doc/method_tt_27.png``
     - the figure above
