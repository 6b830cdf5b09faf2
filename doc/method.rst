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
nfet_01v8_lvt and pfet_01v8_lvt at L = 0.5, 1, 2 and 4 um, at -40, 27 and 125 C, and at two
drain voltages: |V_DS| = 0.9 V (half the supply, as the paper biases its devices) and 0.25 V
(what the input pair sees under the mirror). Each device is one finger 5 um wide, with source and
drain areas of our drawn transistor (0.285 um of diffusion past the gate). Source and bulk are
grounded, so the tables hold no body effect. One ngspice process serves each corner (tt, ss, ff,
sf, fs, and ll and hh for the passives) and loops over everything in its control block, because
loading the kit's models costs about 4 s a process. In the runs of 2026-12-25 the seven corners
took about 10 s with ``--jobs 4`` and each corner 3.4 to 3.9 s in the two-core CI run.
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
model card gives about -2.5e-3/K. The sizer will carry the card's coefficient in its own predictions.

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

The paper's Eq. 14 counts I_1 + I_2 of a half circuit. Our buffer has a single-ended output, so
its first stage draws 2*I_1 from the tail. The optimiser takes the stage weights as a parameter:
(1, 1) for the paper's form and (2, 1) for the buffer. The bias branch is not counted yet.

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
     - W1*L1 of an input device at least 25 um2
     - the offset budget
   * - area_mirror
     - W*L of a mirror device at least 25 um2; it carries I_1 at the second stage's V_GS and L
     - the offset budget
   * - vgs1_max
     - V_GS1 at most V_DD,min/2 - 0.2 V, so the tail keeps 0.2 V at the input common mode
     - design.tail_vds_min_v
   * - slew
     - I_2 at least SR*(C_L + C_C), and the tail 2*I_1 at least SR*C_C
     - limits.slew_v_per_us

The tail's slew is I_tail/C_C = 2*GBW/Gamma1 whatever the current, so it bounds Gamma1 alone.
The lengths come from the DC gain row. For each pair of characterised lengths, the sizer finds the
buffer's optimum at tt, 27 C and at ff, 125 C, estimates the DC gain at the hot point as a quarter
of the two stages' intrinsic gains (each stage loaded by an equal g_ds), and keeps the cheapest pair
that reaches the row plus 6 dB.

The sizer checks headroom only through vgs1_max so far. The input pair's saturation under the
mirror, the step's extremes and the body effect come with the sized schematic.

Worked example
--------------

The figures below are from ``designs/sensor_buffer/method.toml``, written by ``make method``
(``ondel size specs/sensor_buffer.toml``) on the tables of ``make characterise``, both run on
2026-12-25. The target is 15 MHz into 5 pF with tan(PM) = 3.006 (71.6 degrees on Eq. 7), which
leaves room for the mirror pole and wiring that Eq. 7 does not see.

The lengths came out as 1 um for the input pair and 0.5 um for the second stage. At tt and 27 C
the input device (nfet_01v8, L = 1 um, V_DS = 0.25 V) peaks at (Gamma*omega_T)max = 6.65e10 1/s at
V-hat = 0.755 V, with xi = 0.134 there. The second stage (pfet_01v8, L = 0.5 um, V_DS = 0.9 V)
peaks at 8.52e10 1/s at V-hat = 1.21 V. Eq. 21 then asks for

    I_tot,min = 4*sqrt(0.134)*3.006*(2*pi*15 MHz)^2*5 pF / sqrt(6.65e10*8.52e10) = 2.60 uA

.. list-table::
   :header-rows: 1

   * - design
     - V_GS1
     - V_GS2
     - x
     - current
     - binds
   * - Eq. 21
     - 0.755 V
     - 1.21 V
     - 1
     - 2.60 uA
     -
   * - Eq. 14, no limits
     - 0.747 V
     - 1.31 V
     - 0.82
     - 2.68 uA
     - phase_margin
   * - exact form, no limits
     - 0.752 V
     - 1.32 V
     - 0.85
     - 2.77 uA
     - phase_margin
   * - buffer, 2*I_1 + I_2 with its limits
     - 0.596 V
     - 0.940 V
     - 4.45
     - 48.2 uA
     - phase_margin, area_input, area_mirror, slew
   * - conventional, x = 5 at the buffer's V_GS
     - 0.596 V
     - 0.940 V
     - 5
     - 52.3 uA
     -

Eq. 21 is 3% below the numerical optimum of Eq. 14 here, and the exact form needs 3.5% more
than Eq. 14. Both unconstrained optima are far from buildable. The second stage would be 0.15 um
wide, below the kit's minimum, so the buffer sits in the physical-limit regime of section 6.1 of the
paper. The gate areas that the offset budget needs and the 5 V/us slew row set its current: I_2 is
33.2 uA, which slews 5 pF plus C_C = 1.65 pF at 5 V/us. I_1 is 7.47 uA with g_m1 = 155 uS, so both
devices run well below V-hat, in moderate inversion, as the figure shows. At the buffer's own point
the bracket of the exact form is 0.75, so the exact current is 1.33 times Eq. 14 there. That is more
than the 18% that finding R7 of the design review estimated for a first cut, because M6 is wide
and C_1 reaches 496 fF. R_Z by Eq. 2 is 7.12 kOhm.

.. figure:: method_tt_27.png

   Gamma, omega_T and their product against V_GS for both stages at tt, 27 C. The dashed lines are
   V-hat, the squares the optimum of Eq. 14 without limits and the dots the buffer's optimum.
   Written by ``make figures`` (``ondel plot designs/sensor_buffer/method.toml``).

Over the grid of 5 process corners and 3 temperatures the buffer needs 45.7 to 51.0 uA, the most
at fs, 125 C. Eq. 21 lies 1% to 6% below the optimum of Eq. 14 at every point.

Comparison with the paper
-------------------------

The paper reports that Eq. 21 lies 6% from the numerical optimum in its design example. On the
sky130 tables at 200 MHz into 0.5 pF (tt, 27 C, both lengths 0.5 um), where only the phase margin
binds, Eq. 21 is 7% below the optimum of Eq. 14. That case stays in the tests as the listed miss
``ondel:miss:eq21_high_gbw``. Eq. 21 replaces Gamma*omega_T by its maximum, so it can only fall
below the optimum. The paper's own Table 1 shows 742 uA against 791 uA, which is 6.2% below.

With long-channel curves (Gamma = 2/V_OD, omega_T = 3*mu*V_OD/(2L^2), Eq. 15) the optimiser
finds x = 1.000 and V_OD2/V_OD1 = 1.900 for mu1/(xi1*mu2) = 3.61, as Eq. 17 says. These are the
method's acceptance tests, and the planted fault gamma_swap, which exchanges Gamma1 and Gamma2 in
Eq. 14, moves x to 0.53 and fails them.

Commands
--------

.. list-table::
   :header-rows: 1

   * - command
     - writes
   * - ``ondel characterise [--corners ...] [--jobs N]``
     - ``build/char/*.npz``, and each corner's deck and log in ``build/char/run/``
   * - ``ondel size specs/sensor_buffer.toml``
     - ``designs/sensor_buffer/method.toml``
   * - ``ondel plot designs/sensor_buffer/method.toml --out doc/method_tt_27.png``
     - the figure above
