Design review
=============

Three reviews of the plan found the faults below. Each row gives the case that fails, how much it
matters, what we do about it, and the test or run that covers it. Most fixes sit in parts that are
not built yet. Those rows say "not built yet" and name the part that brings the check, and the part
stays on ``signoff/pending`` until then.

First review
------------

The figures in these rows are the reviewers' own, from "Design review of the plan", its table of
findings: hand calculations, Eq. 1 evaluated numerically, and small ngspice runs on the plan's
first-cut sizes, schematic only. This project has not rerun them; each row's last column names the
run of ours that will.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The phase margin by Eq. 7 leaves out the mirror pole and most of C_1. A first cut designed
       to 65 degrees gave 53.7 degrees in ngspice at tt, 27 C and 1.62 V, and 48.7 degrees with
       20 fF of wiring on the first-stage output.
     - high
     - The sizer's loop model is the full Eq. 1 plus the mirror pole and zero, with C_1 built
       from characterised capacitances and a wiring estimate. We design to 58 degrees at the worst
       grid point and keep R_Z at 1.41 um wide or narrower.
     - The sizer's loop model (``ondel.loop.loop_gain``) solves the mirror, first-stage output,
       CC and RZ, output and tail nodes with every transistor's charges from the tables and 20 fF
       of wiring, opened by Tian's probe as the loop bench opens it, and holds 58 degrees at both
       loads at every grid point. Over the 42 points at 5 pF it is within 0.54 degrees of the
       schematic's loop bench (``method.rst``, run of 2026-12-25), and a test holds it against the
       loop bench at tt. On the schematic ``spec:phase_margin/schematic`` is met at 60.5 degrees
       worst; after extraction it is not run yet.
   * - R2
     - The bandwidth was budgeted on Eq. 6, but above the doublet the crossover follows RB and
       R_Z. At ss_hh, -40 C and 1.62 V the loop crosses at 8.7 to 9.7 MHz.
     - high
     - The sizer constrains the predicted crossover to 10 MHz at the slowest grid point, with RB's
       corner and the model card's temperature coefficient, and holds the tail's V_DS at 0.2 V or
       more at ss, -40 C and 1.62 V.
     - The sizer's crossover constraint binds at 10.10 MHz predicted at ss_hh, -40 C, 1.62 V,
       and its tail V_DS at ss_ll there is 0.237 V, with the body effect from a V_SB sweep. Tests
       hold the prediction against the loop bench at tt and the tail voltage against ngspice at
       ss, -40 C, 1.62 V. ``spec:ugf/schematic`` is met at 11.35 MHz worst. With the card's
       coefficient the loop crosses at 9.93 MHz at ff_hh, -40 C, 1.62 V, where the sizer predicts
       10.42 MHz (``ondel:miss:tc_crossover_cold``).
   * - R3
     - The simulated res_xhigh_po reads 2.58 kOhm per drawn square at 0.35 um, not 2 kOhm, and
       its temperature coefficient is lost in ngspice.
     - high
     - Resistance per micrometre is characterised for each kit width and corner, and lengths are
       sized from it. The card's coefficient is carried in the sizer's predictions and in a design
       bench of our own. The datasheet states the gap.
     - Characterisation gives resistance per micrometre for each kit width at the low, typical
       and high corners. ``test_resistor_per_micrometre`` holds it against the card's 2000 Ohm
       per square over w - 0.056 um and against a third length in ngspice, and
       ``test_ngspice_drops_the_resistor_temperature_coefficient`` shows the flat table.
       ``ondel resistor-tc`` runs the loop bench with RZ and RB on a linear resistor that carries
       the card's coefficients, at seven points, and ``sensor_buffer.rst`` states the gap.
   * - R4
     - CI would take about 76 minutes on two cores with one ngspice process per
       characterisation point and the class-AB grid.
     - high
     - One ngspice process per corner for characterisation, class-AB rows at the seven corner
       points only, a bounded time step on transients, and a budget counted in ngspice runs.
     - ``ondel characterise`` runs one ngspice process per corner (seven, about 10 s on four
       cores). The two-core ``.ci/run`` time is in each closing note.
   * - R5
     - ngspice's ``.pz`` gives up on the sky130 transistor netlist ("Pole-zero iteration limit
       reached") and returns spurious zeros.
     - high
     - ``.pz`` runs on a linear small-signal netlist built from the ``.op`` values. An
       iteration-limit message fails the test.
     - ``ondel.smallsignal`` builds the linear netlist from the ``.op`` of
       ``benches/smallsignal_op.spice`` and runs ``.pz`` on it. ``tests/test_pz.py`` holds p2, z,
       p3 and the mirror pole within 25% of the sizer's at tt (they lie within 1.6%), z within 25%
       of p2, and the linear netlist's crossover within 5% of the transistor netlist's.
   * - R6
     - Halving C_C in the netlist alone leaves the margin at 58.7 to 62.9 degrees, because the
       crossover above the doublet does not depend on C_C.
     - medium
     - The fault cc_halved patches Eq. 6 ahead of Eq. 2, so R_Z follows the halved C_C. A test
       holds that the sizing's R_Z equals Eq. 2 of its own C_C.
     - The fault cc_halved halves C_C in ``devices_from_optimum`` ahead of Eq. 2, and signoff
       catches it on ``spec:phase_margin/schematic`` at all 42 points (34.9 to 43.5 degrees).
       ``test_rz_is_eq2_of_the_sizing_own_cc`` holds R_Z to Eq. 2 of the committed C_C.
   * - R7
     - Eq. 14 assumes C_C much smaller than C_2. Solving Eq. 11 exactly gives 18% more current
       for our block and no solution above about 740 MHz, where Eq. 14 still returns one.
     - medium
     - The sizer minimises the exact form and refuses a specification whose bracket is zero or
       negative. Eq. 14 stays for the comparison with the paper.
     - ``test_exact_against_eq14_by_hand`` and ``test_exact_solves_eq11`` in
       ``tests/test_method.py`` hold the exact form against a hand calculation and against a root
       of Eq. 11. ``test_bracket_at_zero_is_infeasible``, ``test_unreachable_bandwidth_is_refused``
       and ``test_an_unreachable_specification_is_refused`` (in ``tests/test_size.py``, 2 GHz into
       5 pF through ``ondel size``) hold the refusal. The sizer's own run puts the exact form at
       1.31 to 1.38 times Eq. 14 at the buffer's optimum (``designs/sensor_buffer/method.toml``).
   * - R8
     - BSIM4's cdd gives 7.8 aF on an input device whose drain carries 13.5 fF, so xi and C_1
       would come out near zero.
     - medium
     - C_dd is taken from the overlap and junction terms (cgdo and capbd).
     - ``test_gate_and_drain_capacitance_against_ac`` in ``tests/test_characterise.py`` holds
       C_dd (cgdo + capbd) within 3% and C_gg (cgg + cgso + cgdo) within 2% of an ``.ac``
       measurement of the drain and the gate of the same device.
   * - R9
     - An offset budget of 1.2 mV cannot be met with a mirror that phase margin and headroom
       allow. With 25 um2 per device sigma is 1.55 mV, and a 30-sample estimate reaches 1.88 mV
       at its 95th percentile.
     - medium
     - The budget is 1.55 mV. The mirror keeps 25 um2 or more per device, and phase margin is
       bought with g_m2 and C_C.
     - The mirror keeps 25 um2 per device (the sizer's area_mirror constraint binds). The input
       pair is nfet_01v8_lvt, whose mismatch is worse, so it gets 64 um2 per device.
       ``spec:offset_sigma/schematic`` is met at 1.69 mV over 30 samples.
   * - R10
     - The class-AB quiescent current and g_m follow the bias and the supply. A beta-multiplier
       reference spans 0.68 to 1.57 times nominal, and g_m changes 2:1 across the common mode at
       1.62 V, ss, -40 C.
     - medium
     - The class-AB loop takes its reference from a flatter branch, and g_m is measured by a
       rail-to-rail common-mode sweep at each point. The current switch is revised by S2 below.
     - Not built yet. The class-AB stretch rows come with the class-AB netlist and benches.
   * - R11
     - ``ondel:`` rows in our pending list would fail signoff's lock check unless the locked list
       holds them.
     - medium
     - The locked list holds every ``ondel:`` row, and ``ondel:miss:NAME`` narrows its
       ``ondel:miss`` row.
     - ``signoff lock`` in every CI run.

Second review
-------------

These cases came from reading the plan and the specification. S1 was checked by calculation. S2
and S3 were checked with the study decks named in their rows, each run as ``ngspice -b DECK`` with
ngspice 45 and the sky130A models under ``$PDK_ROOT``; their figures are those runs' output.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The sizer has no slew constraint. On a falling edge M6 turns off and M7 alone discharges
       C_L and C_C, so the first cut (I_2 = 10 uA into 5 pF + 1.1 pF) slews at
       10 uA / 6.1 pF = 1.6 V/us against the 5 V/us of the slew row. The case holds by this
       calculation.
     - high
     - The sizer must require I_2 >= 5 V/us x (C_L + C_C) and I_tail >= 5 V/us x C_C at every
       corner, which is at least 30.5 uA in M7 at the slowest one, and the step bench must run on
       the schematic before layout.
     - The sizer takes both slew constraints at every grid point on the card's bias span, as far
       as the supply row allows. They cannot both hold: the best is 3.11 V/us predicted at ss_hh,
       -40 C, 1.62 V, and ``sizing.toml`` lists slew as missed. The step bench runs on the
       schematic at the seven corners (stretch row).
   * - S2
     - A 1:3 current switch keeps the summed g_m of two input pairs flat only in strong
       inversion. In weak inversion g_m follows the current, so a lone pair at 4 I gives about twice
       the g_m of two pairs at I each, against the 15% row. The case holds: with one device of each
       lvt pair (W = 20 um, L = 1 um, tt, 27 C) and I = 9 uA, the NMOS pair alone gives 319 uS
       against 164 uS at mid common mode, a spread of 95%, while the PMOS pair alone gives 7%
       (``benches/studies/classab_gm_switch.sp``). With one shared tail of 2 I and a 1:1 switch the
       same deck gives +12% and -34%, so the two pairs' g_m/I_D must also be matched by their sizes.
     - medium
     - One constant tail current is shared between the two pairs through a single current switch
       and a mirror near 1:1, adjusted for the two slope factors, with the pairs sized so that
       each gives the same g_m at the same current.
     - Not built yet. The rail-to-rail common-mode sweep of ``ab_gm`` comes with the class-AB
       netlist and benches.
   * - S3
     - The port table says only "drives 5 pF", but R_Z is set for exactly 5 pF and the crossover
       rises as 1/C_L. On the linear loop of the first cut the margin is 58.3 degrees at 5 pF,
       30.0 degrees at 1 pF and 18.4 degrees at 0.2 pF (``benches/studies/light_load_linear.sp``).
     - high
     - The buffer gets a load range with a stated minimum, printed in the port table and the
       datasheet, and the loop bench checks phase margin at that minimum as well as at 5 pF.
     - The port table of ``sensor_buffer.rst`` states 1 pF to 5 pF, the sizer holds 58 degrees
       predicted at 1 pF as well as at 5 pF, and ``spec:phase_margin_min_load/schematic`` is met
       at 65.4 degrees worst. The 0.2 pF stretch row misses at 47.6 degrees (ss_hh) and 52.0
       degrees (ff_hh). The datasheet is not built yet.

Third review
------------

A third review took the plan's load range and slew rate, with a linear loop checked against an
ngspice linear deck and short sky130 runs on first-cut sizes. Its figures are the reviewer's own,
from "Design review of the plan", its review of the load range and slew rate.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The two compensation faults planted inside the optimiser are either sized around or stop
       the build. With Eq. 6 halved inside it, a reachable sizing doubles I_tail and gets 60.5 to
       67.1 degrees back; with R_Z = 1/g_m2 inside it no sizing is feasible. Planted after it,
       the same loop gives 41 to 47 and 46.5 to 53.7 degrees.
     - high
     - One step of its own turns the search's optimum into C_C, R_Z and the devices and writes
       the sizing, and both patches go there.
     - ``ondel.written.devices_from_optimum`` runs once, after the search, which predicts with its
       own ``search_design``. A test holds that both give the same devices for the same optimum.
       The faults rz_uncancelled and cc_halved patch that step and are rebuilt with ``ondel size
       --from`` the committed search targets. ``tests/test_faults.py`` holds that each faulted
       sizing differs from the clean one in RZ (and CC) alone, and signoff catches both on
       ``spec:phase_margin/schematic`` at all 42 points (32.6 to 43.0 and 34.9 to 43.5 degrees).
   * - T2
     - The supply row is met only because ngspice drops RB's temperature coefficient: a nominal
       58 uA is 91 uA on ngspice's span but 113 uA on the card's at 125 C, low R, 1.98 V.
     - high
     - Supply current and slew are evaluated on the card's span, as the crossover is.
     - The sizer's predictions carry the card's coefficients (``ondel.operating.card_factor``,
       held against the model card by a test). Its supply constraint binds at 94.8 uA predicted
       at ff_ll, 125 C, 1.98 V, where ngspice gives 75.4 uA at most over the grid. The
       temperature-coefficient bench gives 94.9 uA at ss_ll, 125 C, 1.98 V with the card
       resistor, against 75.4 uA with the kit's (``sensor_buffer.rst``).
   * - T3
     - A 0.5 V step does not fit the input range at ss, -40 C, 1.62 V, and a 10 to 90% slew can
       come from an output that does not follow.
     - medium
     - The step is centred on V_DD/2, its extremes belong to the headroom check, and the bench
       prints no slew where the output does not settle within 1% of the step.
     - ``benches/step.spice`` prints no slew for an output that does not settle, which its tests
       hold on stand-ins that clip and stick. The sizer lists the 21 grid points at 1.62 V as
       blocked at one step extreme or both. At ss_ll the step bench prints no slew on the
       schematic, and a test holds the headroom case at ss, -40 C, 1.62 V.

Fourth review
-------------

A fourth review took the sizer's order of work once the layout was signed off, with the resistor
temperature-coefficient bench of the sizing of that time and short ngspice runs of the kit's
multi-finger devices. Its figures are the reviewer's own, from "Design review of the plan", its
review of the sizer's order of work. The last column names our runs, all of 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - MB6 (one finger) is copied by M5 (24 fingers) and M7 (78), and MB2 (64) works against MB1
       (8). One finger factor for a whole group moves only V_GS, so the prediction at ff_hh,
       -40 C, 1.62 V stays at 10.42 MHz against 9.93 MHz on the card bench.
     - high
     - The tables hold the current of 2 and of 64 fingers over as many lone ones, and the device
       model takes F(nf) per type, corner and temperature at each device's own V_GS and V_DS.
       Every mirror then scales by F(nf_out)/F(nf_diode) and the beta multiplier's K by
       F(64)/F(8), at the finger counts of each candidate.
     - ``tests/test_operating.py`` holds ngspice's current of a 78-finger device of M7's kind
       against the one-finger table times F(78) within 0.5%, at sf and 27 C (F = 0.971) and at
       ss and -40 C (F above 1), and it passed in a pytest run of 2026-12-25. In the accepted
       attempt of ``ondel size`` the card bench read the crossover at ff_hh, -40 C, 1.62 V 1.0%
       under the prediction (10.52 against 10.63 MHz), where the sizing before this change was
       read 4.9% under it.
   * - U2
     - A factor per corner misses the temperature and the sign of the error. The card bench read
       the supply current 1.9% under the prediction at ff_hh, -40 C and 2.3% over it at ss_hh,
       -40 C.
     - high
     - F carries its sign for each corner, type and temperature, and is accepted only where
       prediction and card bench agree within 1% at the points of the resistor bench away from
       tt.
     - The resistor bench now runs six points away from tt (ss_hh, ff_hh, sf and fs at -40 C and
       1.62 V, ff_ll and ss_ll at 125 C and 1.98 V), and ``tests/test_resistor_tc.py`` holds the
       crossover and the supply current there within 1% of the prediction. On the shipped sizing
       (``doc/resistor_tc.md``, 2026-12-25) the supply current agrees within 0.8% at all six
       points. The crossover is 1.0 to 2.3% apart at all six, the bench lower when cold and
       higher when hot, and 1.4% at tt, 125 C, where the finger factor is 1. That case is an
       expected failure, listed in ``signoff/pending`` as
       ``ondel:miss:crossover_card_agreement``.
   * - U3
     - The order alone does not close the 9.93 MHz. Above the doublet the loop crosses at
       g_m1(g_m2*R_Z - 1)/C_L = g_m1/C_C by Eq. 2, so the slew bought with I_2 took nothing from
       it.
     - high
     - The least sizing keeps a reserve on the crossover at the slowest point and on the supply at
       the hottest: extraction from the specification plus the worst gap that the card bench
       measures, and the card bench at the two cold points is the step's acceptance.
     - ``ondel size`` runs the card bench at ss_hh and ff_hh, -40 C, 1.62 V and at ff_ll and
       ss_ll, 125 C, 1.98 V, and writes every run in ``[[acceptance]]`` of ``sizing.toml``. The
       first attempt read 10.13 MHz at ff_hh, under the 10.25 MHz bound, and the crossover 2.24%
       under the prediction at ss_hh, so the reserve became 2.5% for extraction plus 2.3%. The
       second attempt was accepted at 10.85 and 10.52 MHz. The supply reserve is the 1.5% that
       extraction was measured to move the supply current, and the bench read the supply 0.35 to
       0.43% under the prediction, so it gained nothing. The least sizing draws 96.55 uA
       predicted at ss_ll, 125 C, 1.98 V, more than the 85 to 89 uA that the review expected,
       because the search now holds the 1 pF margin with the flat resistor as well as with the
       card's, which the sizer before this change did not check, and that floor binds (58.94 degrees at ss_hh, 125 C, 1.98 V, from
       the least sizing written again by ``ondel size --from ... --least``). The
       stretch step spent the 1.95 uA left under the 98.5 uA cap on slew. The shipped sizing
       draws 98.26 uA there, with 2.83 V/us of slew against the least sizing's 2.75 V/us,
       both short of 5 V/us. ``tests/test_order.py`` holds the order on stand-ins of the
       search.
   * - U4
     - With f below 1 the method sizes to f*tan(PM), but the loop held and measured was unity
       gain. f = 0.5 and 55 degrees put p3 at 0.71 GBW, about 35 degrees in unity gain.
     - high
     - The loop model and a loop bench of ours (``benches/loop_feedback.spice``) take the
       feedback factor through an ideal divider.
     - ``tests/test_any_spec.py`` sizes ``tests/cases/spec_half_feedback.toml`` (f = 0.5) and
       measures it on the feedback bench at tt: 7.760 MHz and 72.66 degrees against 7.825 MHz and
       72.37 degrees predicted (``pytest tests/test_any_spec.py -k half`` of 2026-12-25).
   * - U5
     - Every class-AB loop and supply row is stretch, so a bracket refusal built from them would
       let a stretch row make the variant infeasible, and the first step would have no row to
       hold.
     - medium
     - ``specs/classab_buffer.toml`` names a budget (10 MHz and 55 degrees at 5 pF, 100 uA) that
       the sizer holds. Eq. 11's bracket refuses a specification only through that budget, and
       the sizer prints the worst predicted figure of each budget row at the seven corner points,
       missed or not.
     - ``tests/test_classab_sizer.py`` refuses a GBW of 3000 MHz at the bracket, and the sizing of
       ``make buffer`` prints each budget row with its worst point.
   * - U6
     - The datasheets called PSRR, CMRR and three class-AB rows met from the corner points alone,
       and the crossover met on the flat resistor.
     - medium
     - Each verdict names where it holds, and the listed miss.
     - ``tests/test_datasheet.py``
