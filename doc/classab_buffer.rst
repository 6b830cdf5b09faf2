The class-AB buffer
===================

``classab_buffer`` is the rail-to-rail variant of the sensor buffer: the same pins, supply range and
5 pF load, with inputs that work from rail to rail and a class-AB output that can source and sink far
more than its quiescent current. It ships as a netlist with its corner benches in this release, and
its layout comes later. Every class-AB row of the specification is a stretch row, so nothing here
gates a release, but each row is measured by sign-off at the seven corners and printed.

The sizing described here is the one that ``ondel size specs/classab_buffer.toml`` writes
(``designs/classab_buffer/sizing.toml``), and the netlist is what ``ondel build`` makes of it
(``designs/classab_buffer/classab_buffer.spice``). CI writes both again and holds them equal.

Circuit
-------

The input stage has an NMOS pair and a PMOS pair (nfet_01v8_lvt and pfet_01v8_lvt, L = 2 um) sized
to the same g_m/I_D, 16.8 per volt at tt. One constant tail current (MTP, 10.8 uA) feeds the PMOS
pair. The switch MSW, a third device of the PMOS pair's size with its gate at 0.45 of the supply
(RS1 and RS2), takes that current over as the common mode rises past the switch's gate and hands it
to the NMOS pair through the 1:1 mirror MW1 and MW2. Since both pairs run at the same g_m/I_D, each
gives the same g_m at the same current, so the mirror needs no correction for the two slope factors
beyond the equal g_m/I_D. The summed g_m then stays close to constant however the tail is shared.

Both pairs fold into a folded-cascode summing stage. The PMOS sources MP3 and MP4 carry 1.2 times
the tail each, the cascodes MP5, MP6, MN5 and MN6 run at a g_m/I_D of 6 per volt so that their gates
add little to the summing nodes, and the NMOS sinks MN3 and MN4 mirror the left branch. The left
branch carries a floating current source (MFP, MFN) that copies the class-AB control in the right
branch, so both branches see the same voltages.

In the right branch, MABP and MABN form the floating class-AB control between the output gates pg
and ng. Each closes a translinear loop with a stack of two diodes: V_SG of MQP1 and MQP2 equals V_SG
of MOP and MABP, and likewise on the NMOS side with MQN1, MQN2, MON and MABN. MQP1 is one finger of
MOP and MQN1 one finger of MON, so the output pair's quiescent current follows the stacks'
reference. Miller compensation runs from out to each gate through CC1 and RZ1, and CC2 and RZ2.

The stacks' reference is half the beta multiplier's current (MQS1, MQT1) and half a V_GS/R branch
(MV1 to MV4 and RV, MQS2, MQT2). The beta multiplier's current rises with temperature and the V_GS/R
branch's falls, so the sum drifts less than either. At tt the beta multiplier's copy reads 1.64,
2.12 and 2.87 uA at -40, 27 and 125 C, while the output pair's quiescent current reads 22.7, 24.2 and
27.2 uA (``.op`` runs of the committed netlist). MVS is a long, narrow pfet that leaks a few tenths
of a microampere into MV1's drain, so the V_GS/R branch cannot rest at zero current. The beta
multiplier keeps the buffer's start-up branch (MS1 to MS5).

.. list-table::
   :header-rows: 1

   * - devices
     - type
     - W / L (um), fingers
     - function
   * - MN1, MN2
     - nfet_01v8_lvt
     - 9.91 / 2, 2
     - NMOS input pair
   * - MP1, MP2, MSW
     - pfet_01v8_lvt
     - 170.1 / 2, 35
     - PMOS input pair and the current switch
   * - MTP
     - pfet_01v8
     - 25 / 4, 5
     - tail, five fingers of the beta multiplier's mirror
   * - MW1, MW2
     - nfet_01v8_lvt
     - 4 / 2
     - the switch's 1:1 mirror into the NMOS pair
   * - MP3, MP4
     - pfet_01v8
     - 30 / 4, 6
     - folded sources
   * - MP5, MP6 / MN5, MN6
     - pfet_01v8_lvt / nfet_01v8_lvt
     - 5.68 / 1, 2 / 2.07 / 1
     - cascodes
   * - MN3, MN4
     - nfet_01v8
     - 16.32 / 4, 4
     - sinks, mirrored from the left branch
   * - MFP, MABP, MQP2 / MFN, MABN, MQN2
     - pfet_01v8_lvt / nfet_01v8_lvt
     - 21.375 / 1, 5 / 2.595 / 1
     - floating source, class-AB control and its diodes
   * - MOP / MON
     - pfet_01v8_lvt / nfet_01v8_lvt
     - 16.15 / 0.5, 5 / 6.5 / 0.5, 5
     - output pair
   * - MQP1 / MQN1
     - pfet_01v8_lvt / nfet_01v8_lvt
     - 3.23 / 0.5 / 1.3 / 0.5
     - one finger of each output device, in the stacks
   * - CC1, CC2 / RZ1, RZ2
     - cap_mim_m3_1 / res_xhigh_po
     - 17.065 x 17.065 / 1.41 x 19.955
     - Miller capacitors and nulling resistors
   * - MB1 to MB4, RB, MS1 to MS5
     - nfet_01v8, pfet_01v8, res_xhigh_po
     - as the sensor buffer's
     - beta multiplier at 2.16 uA, with start-up
   * - MV1 to MV4, RV, MVS
     - nfet_01v8, pfet_01v8_lvt, res_xhigh_po
     - RV 1.41 x 196.1
     - V_GS/R branch, with its leak
   * - MCP, MCS, MCN, MCT, RS1, RS2
     - several
     -
     - cascode biases and the switch's reference

Every matched group has two one-finger dummies tied to its rail in the netlist, so that the layout
can place them.

Sizing
------

The sizer runs the method of the paper ("Minimum power Miller-compensated CMOS operational
amplifiers", sections 3 to 5) with the input pair as stage 1 and the output pair as stage 2. The
output pair's Gamma_2 is that of an NMOS and a PMOS device at the same current and the same g_m/I_D,
so it is twice one device's, and its omega_T is 2/(1/omega_Tn + 1/omega_Tp). The first stage draws
the tail and both folded sources, so I_1 weighs 7.2 times I_2 in the sum that the method minimises.

The method's own optimum at 12 MHz is I_1 = 4.36 uA and I_2 = 0.71 uA with C_C = 0.97 pF, because
it counts only the output pair's gates on the first-stage node. The real node also carries the
cascodes, the class-AB control and RZ's ends, so the sizer holds three floors:

* the input pairs at a g_m/I_D of 16 per volt at most, where the pfet still reaches the nfet's value,
* C_C of at least 1.2 pF, with both currents scaled to keep the GBW,
* a quiescent current of at least 25 uA, at a g_m/I_D of 7 per volt on each output device.

The last one sets the output gates' voltage. At a higher g_m/I_D the pfet's V_SG fell to 0.27 V at
ff, 125 C and 1.62 V, which leaves no room for the folded source and its cascode above pg.

Every class-AB row is stretch (design review U5), so the specification names a budget that the
sizer holds: 10 MHz and 55 degrees at 5 pF, and 100 uA, at the seven corner points. The sizer
predicts the loop at each point from the tables and raises the nominal GBW, trying at most three,
where the slowest crossover is short of the budget, as long as the supply budget still holds. Eq.
11's bracket refuses a specification only through that budget. For this sizing the prediction is
13.0 MHz at worst (ff_hh) and 95.0 uA (ss_ll), so no second attempt was needed.

The prediction is a linear loop of the summing node, RZ, C_C and the output, with each current from
the tables at its corner. At tt it gives 18.1 MHz, 83.4 dB and 85.3 uA against 15.6 MHz, 83.6 dB and
84.3 uA on ``ab_loop``, which the tests hold to 20%, 3 dB and 5%. Its phase margin is 100.5 degrees
against 63.3, because the folded cascode's poles and the class-AB control are not in the model. That
is listed as ``ondel:miss:classab_margin_prediction``.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - what it does
     - figures
   * - ``ab_loop``
     - Tian's probe in unity gain into 5 pF, as the sensor buffer's loop bench
     - dc_gain_db, ugf_mhz, phase_margin_deg, supply_current_ua
   * - ``ab_swing``
     - a follower into 10 kOhm to half the supply, the input stepped in 5 mV steps from rail to rail
       in a transient, and the output span where the incremental gain stays at 0.99 or more
     - swing_v, swing_low_v, swing_high_v, mid_gain
   * - ``ab_quiescent``
     - ``.op`` in unity gain, the mean of XMOP's and XMON's drain currents over the sizing's value
     - iq_ua, iq_ratio, iq_mismatch_pct
   * - ``ab_gm``
     - the loop gain at 100 kHz times 100 kHz at eleven common modes from 0.1 V to 0.1 V below the
       supply, with the output held at half the supply by a source in the feedback path
     - gm_spread_pct = 100 (max/min - 1), and each point
   * - ``ab_gm_op``, ``ab_quiescent_sense``
     - design decks of ours for the two second methods below
     -

``ab_swing`` steps in a transient because ``.dc`` in sign-off's ngspice mode solves every point
from scratch, which took a minute at ss and stopped with RZ's body out of range at tt. Each of the
four benches sets gmin to 1e-10 S and a starting guess at out and at both output gates. Without them
gmin stepping drove RZ's body out of range at fs and ngspice stopped with an error.

Each bench reads its closed-form answer on behavioural stand-ins (``tests/test_classab_benches.py``).
Two figures are also held to a second method at tt on the sized netlist: the g_m products at 0.1 V,
half the supply and 0.1 V below it against g_m of XMN1 plus XMP1 from the operating point, within
10%, and the quiescent ratio against the output devices' drain currents through zero-volt sources,
within 2%.

Figures
-------

``signoff run signoff/sensor_buffer.toml`` of 2026-12-25 on commit 193bc76 ("SIGNOFF PASS
sensor_buffer: 8 passed; not applicable: goals") measured every class-AB row at the seven corners,
each at its own temperature and supply, on the schematic. The swing ends are read from the same
run's logs.

.. list-table::
   :header-rows: 1

   * - corner
     - DC gain (dB)
     - crossover (MHz)
     - margin (deg)
     - supply (uA)
     - swing (V), from .. to
     - I_q ratio
     - g_m spread (%)
   * - tt, 27 C, 1.8 V
     - 83.5
     - 15.56
     - 63.3
     - 84.3
     - 1.686, 0.062 .. 1.748
     - 0.978
     - 7.3
   * - ss_hh, 125 C, 1.62 V
     - 66.0
     - 12.18
     - 61.2
     - 82.6
     - 1.409, 0.119 .. 1.529
     - 0.802
     - 10.7
   * - ff_ll, -40 C, 1.98 V
     - 93.0
     - 19.60
     - 63.8
     - 94.6
     - 1.903, 0.041 .. 1.944
     - 1.298
     - 8.9
   * - ss_ll, -40 C, 1.62 V
     - 91.7
     - 12.98
     - 56.9
     - 70.7
     - 1.510, 0.053 .. 1.563
     - 0.618
     - 13.6
   * - ff_hh, 125 C, 1.62 V
     - 51.2
     - 10.63
     - 68.4
     - 84.0
     - 0.081, 0.798 .. 0.879
     - 0.980
     - 22.6
   * - sf, 27 C, 1.8 V
     - 91.2
     - 14.80
     - 63.7
     - 80.4
     - 1.683, 0.058 .. 1.741
     - 0.866
     - 7.5
   * - fs, 27 C, 1.8 V
     - 70.4
     - 15.53
     - 61.6
     - 88.0
     - 1.677, 0.076 .. 1.752
     - 1.094
     - 6.6

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - at
     - verdict
   * - classab_dc_gain
     - at least 60 dB
     - 51.19 dB
     - ff_hh
     - missed
   * - classab_ugf
     - at least 10 MHz
     - 10.63 MHz
     - ff_hh
     - met
   * - classab_phase_margin
     - at least 55 degrees
     - 56.91 degrees
     - ss_ll
     - met
   * - classab_supply_current
     - at most 100 uA
     - 94.62 uA
     - ff_ll
     - met
   * - classab_swing
     - at least 1.4 V
     - 0.081 V
     - ff_hh
     - missed
   * - classab_iq_spread
     - 0.7 to 1.4
     - 0.618
     - ss_ll
     - missed
   * - classab_gm_spread
     - at most 15%
     - 22.6%
     - ff_hh
     - missed

Away from ff_hh and ss_ll every row holds. The swing at ss_hh, 1.409 V against 1.4 V, and the margin at
ss_ll, 56.9 degrees against 55, have the least room.

Causes of the misses
--------------------

**DC gain and swing at ff_hh.** At ff, 125 C and 1.62 V the output pfet's V_SG is 0.286 V (pg at
1.334 V), so the folded source MP4 and its cascode MP6 share 0.286 V above pg. MP6 is left with
0.094 V and MP4 with 0.19 V, against 0.26 and 0.27 V at tt. The cascode leaves saturation, the
first stage's output resistance collapses, and the DC gain falls to 51.2 dB. With so little loop gain
the follower's gain at mid-supply is 0.990, right at the swing row's 1% loss, so the bench finds a
span of only 0.081 V. A lower g_m/I_D on the output pair raises its V_SG, and the sizer already holds
it to 7 per volt for this reason. A regular-threshold output pfet, or a summing stage without the PMOS
cascode, would be the next step. Neither has been tried.

**Quiescent current at ss_ll.** At ss, -40 C and 1.62 V the PMOS stack (MQP1 and MQP2, two lvt V_SG
in series from vdd) leaves 0.085 V across its reference sinks MQS1 and MQS2. They leave saturation,
the stack's reference falls from 4.54 uA at tt to 2.94 uA, and the output pair's current falls to
15.3 uA, 0.618 of its design value. That is the supply headroom of the translinear loop, not the
reference's temperature behaviour. At tt the quiescent current moves only from 22.7 to 27.2 uA
between -40 and 125 C. At ff_ll it reads 1.298, inside the row, because the low resistor corner
raises both references.

**g_m spread at ff_hh.** The operating point at ff, 125 C and 1.62 V gives 94.5 uS on the PMOS pair
alone (0.1 V of common mode) and 85.6 uS on the NMOS pair alone (1.52 V), 10.4% apart. Of that, 5.5%
is the switch's mirror, which hands the NMOS pair 5.85 uA a device against the PMOS pair's 6.19 uA
(MW2 works at 0.91 V of V_DS, its diode MW1 at its own V_GS), and 4.5% is the two pairs' g_m/I_D, 14.6 against 15.3 per volt
there, since the pairs are matched at tt. The bench reads 22.6% because at that corner the DC gain is
51 dB, so 100 kHz is not yet in the integrator region and the product follows the first stage's gain
as well as its g_m. At the other corners the spread is 6.6 to 13.6%, the most at ss_ll.
