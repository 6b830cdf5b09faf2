# ondel-sizer

ondel-sizer sizes two-stage Miller-compensated op amps on SKY130 by the minimum-power method of
Meghdadi and Sharif Bakhtiar ("Minimum power Miller-compensated CMOS operational amplifiers",
Scientia Iranica), and writes the SPICE netlist, GDS and LEF of the sized block from one typed
description of its devices, nets and pins. The default block is `sensor_buffer`, a unity-gain
buffer for a 5 pF sensor load.

This release holds the typed description, the SPICE writer, our own drawings of the kit devices
that the buffer uses (nfet_01v8, nfet_01v8_lvt, pfet_01v8, cap_mim_m3_1 and res_xhigh_po) and of
pfet_01v8_lvt, each signed off as a primitive cell in two sizes, the sizer (device tables from ngspice, the method's optimum
at every corner, and the buffer's devices with their predicted loop at every grid point), the
sized `sensor_buffer` with its layout, LEF and benches. signoff holds the extracted layout to every
row of the specification. What is not met yet is listed in `signoff/pending`, which CI prints
whole. `doc/sensor_buffer.rst` describes the buffer and its figures.

## Set-up

On a fresh machine, from the repository's root:

```
make          # builds the device tables, the sizing, every layout and netlist into build/
make test     # pytest, then the whole sign-off
```

`make` runs the chain from source: `make characterise`, `make sizing` (about four minutes) and
`make buffer`, and `make designs` copies the results over the committed files. It creates a Python virtual environment in `build/venv` and installs the package with its
dependencies (numpy, scipy, klayout, jinja2, matplotlib, and pytest for the tests) from PyPI. It
needs Python 3.11 or newer.

The project also needs these tools on the path, as the machine provides them: `signoff`, ngspice,
Magic, Netgen and KLayout, with the SkyWater sky130A kit under `$PDK_ROOT`.

## Sign-off

`signoff` is the project's sign-off command, and the project needs it. `make test` ends with
`signoff run signoff/sensor_buffer.toml`, which runs DRC (the kit's KLayout deck and Magic's full
rules), LVS with device sizes, extraction, the LEF against the layout, the specification's benches
at every corner, the planted faults and the lock of the specification. Only a last line of `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that every failure is on the pending list. CI (`.ci/run`) fails on
`SIGNOFF FAIL` or `SIGNOFF ERROR`.

The specification `signoff/sensor_buffer.limits.toml` is a locked copy and is never edited here.
`signoff/pending` started from the locked list. Rows are dropped or narrowed as parts are built,
and the only rows we may add are those whose reason starts with `tool:`.

## Sizing

The sizer reads the specification `specs/sensor_buffer.toml` and device tables that it makes
itself in ngspice:

```
ondel characterise            # build/char/*.npz, one ngspice process per corner
ondel size specs/sensor_buffer.toml     # designs/sensor_buffer/method.toml and sizing.toml
ondel plot designs/sensor_buffer/method.toml --out doc/method_tt_27.png
```

`ondel characterise` sweeps V_GS for nfet_01v8, pfet_01v8 and their lvt versions at four lengths,
three temperatures and five drain voltages, at tt, ss, ff, sf and fs, and measures res_xhigh_po and
cap_mim_m3_1 at their low, typical and high corners. It runs the corners in parallel, one ngspice
thread each, and prints a line as each corner ends. `ondel size` finds the method's optimum at every
process corner and temperature of the specification, compares it with Eq. 21 and with the
conventional split I_2 = 5*I_1, names the constraints that bind, and writes
`designs/sensor_buffer/method.toml`. It then searches the targets that it gives the method until
its own loop model of the sized buffer meets every constraint at the 42 points of the grid (seven
corners, three temperatures, two supplies) and at both ends of the load range, and writes the
devices, C_C by Eq. 6, R_Z by Eq. 2, RB, the operating point and the predicted figures to
`designs/sensor_buffer/sizing.toml`. Each constraint is printed
with its worst value, where it falls and whether it binds, as the search goes. A specification that
no sizing meets is refused with every constraint that fails. signoff compares both committed files
with the ones that `make` rebuilds. `doc/method.rst` explains the method as we apply it, with a
worked example, and `doc/sensor_buffer.rst` the sizing of the buffer. `make figures` redraws the
method's figure.

Every corner runs in its own folder under `build/char/run`, with signoff's own start-up file
(`.spiceinit`, which sets `ngbehavior=hsa`) written next to the deck, as the benches do. The mode
matters for wide devices. In hsa mode a multi-finger transistor of the kit carries a different
current per finger than the same number of lone fingers. The kit's subcircuits scale their corner
shift of the threshold (`delvto`) with the device's total width, so the 78 fingers of M7 (nfet_01v8,
5 um by 4 um each) carry 2.9% less than 78 lone fingers at sf and 27 C, and as much at tt, where
the threshold is not shifted. A lone finger carries the same current in both modes at tt, sf and
fs. At ss and ff, the corners that also move the oxide thickness and the poly and active widths,
it does not: between V_GS = 0.3 and 0.9 V our tables moved by up to 3.8% in I_D and 11% in g_ds
when they were first made in hsa mode, and we have not traced that part to its source. Tables and
benches must therefore see the same mode.

Each transistor table also holds the finger ratio, the current of 2 and of 64 fingers over that of
as many lone fingers, against V_GS at every V_DS row with the source on the bulk. The device model
(`ondel.operating.Device`) turns it into a finger factor F(nf), interpolated in 1/nf through
F(1) = 1 and the two measured counts and carried on along the last segment above 64 fingers. F is
close to linear in 1/nf, above 1 where the corner makes the device slower than tt and below 1
where it makes it faster, and furthest from 1 when cold. `current_at`, `vgs_at` and `at_current`
take the number of fingers and apply F to I_D, g_m, g_mbs and g_ds, but not to the charges or
junctions. With one finger they read the plain table.

The search works in order, and a later step never takes margin from an earlier one:

1. The least sizing that meets every binding row at every grid point, predicted once with the
   resistor model card's temperature coefficients and once with ngspice's flat resistor. The
   slowest crossover keeps the specification's extraction reserve (`crossover_reserve_pct`) above the
   row, and the hottest supply current keeps `supply_reserve_pct` under it.
2. Its acceptance. The sizer builds the least sizing's netlist and runs the loop bench with RZ and
   RB on the card resistor (as `ondel resistor-tc` does) at the slowest points (high resistor,
   coldest, lowest supply) and the hottest (low resistor, hottest, highest supply), one ngspice run
   each. Where the bench reads the crossover lower or the supply higher than predicted, that gap,
   rounded up to 0.1%, joins the reserve and step 1 runs again, at most three times. The least
   sizing is written as `[least]`, with its search targets in `[least.exact]`, the reserves in
   `[reserves]` and each bench figure in `[[acceptance]]`.
3. Only then does current left under the supply row buy the stretch rows that `[stretch] buy` names
   (slew, and the margin at `cload_light_pf`). The method's slew bounds apply in this step alone, so
   a stretch row never makes a specification infeasible. The sizer takes the least slew target that
   meets every row bought, or the most that the supply row allows, and prints the rows it misses.
   The shipped sizing's figures are in `[shipped]` beside `[least]`.

Where the crossover at the slowest point and the supply current at the hottest cannot both hold, the
sizer refuses the specification with both figures. The acceptance runs go to
`build/BLOCK/acceptance/`. `ondel size SPEC --from sizing.toml --least --out DIR` writes the least
sizing on its own, which `ondel build DIR` turns into a netlist.

A specification names its block and its topology at the top, and the sizer copies both into
`sizing.toml`:

```
block = "sensor_buffer"
topology = "miller"
```

`miller` (`ondel.topologies.miller`) is the only topology so far, and a specification without a
topology or with an unknown one is refused with the known names. The block may take any name that is
a SPICE identifier. The tests size and build `tests/cases/spec_second.toml` (probe_buffer, 2 pF, 5 MHz)
this way.

The feedback factor f (`load.feedback`) sets the loop that is sized and predicted. The method sizes
to f*tan(PM), as in the paper's appendix, and the loop model feeds out back to inn through an ideal
divider of gain f, opened by Tian's probe at the divider's output. We model the divider as an ideal
transformer, so M1's gate loads out by f squared and f = 1 is exactly the unity-gain loop. Below
f = 1 every predicted loop figure is the loop's own, the DC gain row included, so the choice of lengths
asks the block for 20*log10(1/f) dB more. Such a design must be measured with
`benches/loop_feedback.spice` (see Benches), not in unity gain. By Eq. 7, f = 0.5 and 55 degrees put
p3 at 0.71 GBW, which is only about 35 degrees in unity gain.

Before any length is tried, `ondel size` bounds Eq. 11's bracket 1 - f*tan(PM)*GBW*C_1/g_m2 at the
nominal point. C_1/g_m2 is never below 1/omega_T2, so the bracket is at most 1 - f*tan(PM)*GBW/omega_T2
with the largest omega_T2 of stage 2 over V_GS2 and the characterised lengths. A specification whose
GBW reaches omega_T2/(2*pi*f*tan(PM)) is refused with that bracket and the GBW at which it closes, and
nothing short of it is refused. `make sizing` of 2026-12-25 printed 1440 MHz for the buffer (pfet_01v8
at 0.5 um, 71.6 degrees). The check is sound only because a Miller sizing must meet its crossover and
margin rows at every point.

`ondel size specs/sensor_buffer.toml --from designs/sensor_buffer/sizing.toml` skips the search and
writes the sizing again from the search targets that the file records to every digit, in about 3 s.
It writes no `method.toml`.

`ondel agreement specs/sensor_buffer.toml` holds the sizer's predictions against the `values.csv` of
a sign-off run on the schematic, corner by corner, and `doc/method.rst` gives the table of the
committed sizing. `tests/test_pz.py` checks the sizer's poles and zeros against ngspice's `.pz` on a
linear netlist (see Benches).

The planted fault gamma_swap exchanges Gamma1 and Gamma2 in Eq. 14. signoff runs the method's
long-channel acceptance tests (`make check-method`) on the patched copy, and they must fail. The
faults rz_uncancelled (R_Z written as 1/g_m2) and cc_halved (C_C halved ahead of Eq. 2) patch the
step that writes the sizing after the search. signoff rebuilds the sizing with `--from`, the netlist
and the layout, and both must fail `spec:phase_margin` on the extracted layout. startup_missing takes
the start-up branch out of the topology and must fail `spec:startup`. mim_shorted joins the MiM's
plates with a via stack in the drawer, and fails the LVS of the primitive MiM cells and, as
mim_shorted_block, of sensor_buffer.

## The conventional design

`ondel size specs/sensor_buffer.toml --conventional` runs the same search with x = I_2/I_1 held at 5,
the conventional choice, and writes it as `sensor_buffer_conventional`
(`designs/sensor_buffer_conventional/`). It is a comparison for the datasheet and gates nothing.
`make buffer` writes it again from its committed targets with `--from`, and `make designs
CONVENTIONAL_FROM=` runs its whole search.

## Datasheets

The datasheets are `doc/datasheet/sensor_buffer.rst` and `doc/datasheet/classab_buffer.rst`, with
their pictures beside them. `make datasheet` writes them from the last sign-off run
(`build/signoff/sensor_buffer`) through `ondel datasheet BLOCK`. That command also runs our own design
benches (the Bode, step, start-up and noise curves, the input range, the offset's mean and the
conventional design) and keeps every figure it collects in `build/datasheet/BLOCK/figures.csv`, so
`ondel datasheet BLOCK --from FOLDER` builds the same page from the collected files alone.
`tests/fixtures/datasheet/` holds those files from the run that made the committed pages, and a test
builds each page from them. `make test` builds both pages again from the run that CI has just made
and fails if any figure differs from the committed page (`make datasheet-check`).

A verdict is sign-off's, at the worst point of the conditions that the row names. Where that claims
more than holds, because sign-off runs a row at the seven corners only or on the flat resistor, the
block's caveats in `src/ondel/datasheet.py` give the verdict and say under "Rows that miss" where the
row fails. A row without a figure is printed as not measured only while sign-off has no bench of that
name (the class-AB start-up row, for now); otherwise the page is not built.

## The class-AB variant

`classab_buffer` is the rail-to-rail class-AB buffer, shipped as a netlist with its corner benches
and no layout in this release (see `doc/classab_buffer.rst`). `ondel size specs/classab_buffer.toml`
sizes it by the same method, with the output pair (nfet_01v8_lvt and pfet_01v8_lvt at the same g_m/I_D)
as stage 2, and writes `sizing.toml` with its predictions at the seven sign-off corners.
`ondel build` on that sizing writes `classab_buffer.spice` only. Every class-AB row of the
specification is stretch, so the specification names a budget (crossover and margin at 5 pF, supply
current) that the sizer holds, and `make buffer` prints the worst predicted figure of each.

## Building the buffer

```
ondel build designs/sensor_buffer      # build/sensor_buffer/sensor_buffer.spice
make buffer                            # the same from the sizing that make sizing just wrote
```

`ondel build` reads the sizer's `sizing.toml` in the design folder (or a sizing file named
directly) and writes the block's netlist, whose second line names the command, its GDS and its LEF.
The sizing's `topology` picks the module that wires the devices, and the cell is named after its
`block`. `--name` gives the cell another name, as `make buffer` does for
`tests/cases/sizing_small.toml` (`buffer_small`). A sizing with no topology or an unknown one is
refused with the known names. Apart from `block` and `topology`, only the `[devices.NAME]` tables are read, one for each of M1
to M7, CC, RZ, RB, MB1 to MB6 and MS1 to MS5, with the fields below. Every other table is left to
the sizer.

| field | devices | meaning |
|---|---|---|
| kind | all | kit device, as the topology places it (nfet_01v8, pfet_01v8, cap_mim_m3_1, res_xhigh_po; the input pair may be nfet_01v8_lvt) |
| w, l | all | um. A transistor's w is the total over its fingers, and a resistor's w is a kit width |
| nf | transistors | fingers, a whole number |
| count | CC, RZ, RB | instances in parallel (CC, CC2, CC3 and on), 1 if left out |
| group | optional | must be the topology's own group if given |

The topology (`ondel.topologies.miller`) wires the devices, gives each its matching group (input,
mirror, sink, beta or core) and adds two one-finger dummies to every group, at the finger width and
length of the group's first device, with all terminals on vss (nfet) or vdd (pfet). A sizing is
refused, with the file and the device named, when a device or field is missing, unknown or of the
wrong type. The block is refused when a device breaks a kit rule, when a transistor's length or
finger width differs from its group's, when a group mixes kinds, or when RB is not as wide as RZ.

## Layout

The layout is drawn from the same `Block` as the netlist, by `ondel.layout.block` with the
topology's list of segments (`SEGMENTS` in `ondel.topologies.miller`), bottom row first.

| row, bottom up | devices |
|---|---|
| sink | MDS1, M5, MB6, M7, MDS2 in islands of at most 26 fingers, over several rows |
| beta and start-up | MDB1, MB1, MB2, MDB2, then MS4 and MS5 |
| resistors | RZ and RB, both along x, in one guard ring |
| input | MDI1, M1 and M2 in two-finger units as ABBAABBA, MDI2 (nfet_01v8_lvt) |
| PMOS | MDM1, M3 and M4 interdigitated, MDM2, then M6, the core MDC1, MB3, MB4, MB5, MDC2 and MS1 to MS3 |

Devices of one kind that sit side by side in a row share one tap ring, and an lvt ring holds one
lvtn box. Every terminal is a bar: a gate or source strap on met1, a drain strap on met2, a ring's
lower side or a resistor head. A met2 stub runs straight from each bar into the channel above or
below its row, and there each net has a met1 track. Stubs in one channel never share a column, so
the two routing layers cross freely. Nets that reach more than one channel climb a met2 trunk beside
the rows. CC sits over the lowest rows at the side of RZ, with its bottom plate (met3, out) facing
the devices, and reaches its trunks on met3 and met4. No other met3 or met4 is drawn. vss and vdd
are met1 rails along the bottom and top edges, inp and inn are labelled on the left edge and out on
the right, and a prBoundary with its lower-left corner at the origin encloses the block. Two builds
give the same GDS bytes.

`ondel build` refuses a layout that breaks one of our placement rules: the input pair's centroids
meet and its order reads the same backwards, each matched group begins and ends with its two
dummies, and RB and RZ run the same way in one row. The same floorplan also draws the small
sizing `tests/cases/sizing_small.toml` as the cell `buffer_small`, which signoff holds to DRC, LVS and
extraction, so that the generator is not fitted to one design.

`ondel.layout.lef` writes the LEF from the labelled pin shapes and the boundary (CLASS BLOCK, OBS over
the rest of the metal), and signoff judges it against the layout. The committed
`designs/sensor_buffer/sensor_buffer.lef` is compared with the rebuilt one. `ondel.layout.picture`
draws a GDS as a PNG with KLayout, and `make figures` redraws `doc/sensor_buffer_layout.png`.

The buffer is extracted with wiring capacitance only (signoff's `parasitics = "c"`). With "rc",
Magic gave 107,264 wire resistors, and one loop run at tt had not finished after 11 minutes against
about 3 s with "c", so the 250-odd runs of a sign-off would not fit the CI budget.

`ondel wiring build/signoff/sensor_buffer/netlists/sensor_buffer.spice --nets first,comp,out,mirror,tail`
prints the wiring capacitance of each named net of a netlist that Magic extracted, its capacitance
to ground plus its coupling to other nets, and the total of every wiring capacitor. Without `--nets`
it prints every net, largest first.

## Benches

The benches in `benches/` are plain ngspice decks that signoff runs at every corner: `loop` (loop
gain by Tian's probe, load `{cload}` from the row), `startup` (supply ramp from 0 V in 10 us),
`offset` (unity gain, 30 mismatch samples), `step` (a 0.5 V step around V_DD/2, no slew figure
where the output does not settle), `psrr` (an AC source on vdd in unity gain, read at 10 Hz, 10 kHz
and 1 MHz), `cmrr` (one AC source in series with both inputs while the loop holds the DC point, read
at 10 Hz and 10 kHz) and `noise` (`.noise` referred to the input in unity gain, densities at 1 kHz and
100 kHz and the total from 10 Hz to 1 MHz). Every bench but `loop` loads the output with 5 pF.
`benches/rejection_dc.spice` is a design deck of our own that reads the same two rejections from
the output's slope in DC sweeps of the supply and of both inputs. `ondel.crosscheck` runs it, and a
hand value of the 100 kHz noise from the input pair's g_m and the drain-current noise of lone copies
of M1 and M3 at their bias, and the tests hold the three benches to them at tt.
`benches/loop_open.spice` is a design deck of our own, the
open-loop `.ac` that the tests hold the probe and the sizer's prediction against.
`benches/loop_feedback.spice` is also ours: the loop bench with out fed back to inn through a divider
of gain `{feedback}` around a mid-supply reference, probed at the divider's output. The divider is an
`e` source with an `f` source that returns the divided current to out. `ondel.feedback.measure` puts
the block's name on its `Xdut` line and refuses a run that does not print all of dc_gain_db, ugf_mhz,
phase_margin_deg and supply_current_ua. At f = 1 it reads what `benches/loop.spice` reads.
`benches/smallsignal_op.spice` is another, the operating point from which `ondel.smallsignal` builds a
linear netlist for ngspice's `.pz` (see `doc/method.rst`).
`ondel.bench` runs any deck outside signoff with the same models and start-up file.

`ondel resistor-tc designs/sensor_buffer` (`make resistor-tc`) is a design bench of our own, not
signed off. ngspice drops the temperature coefficient of res_xhigh_po's body, so it runs the loop
bench at seven points twice, once on the kit's resistor and once with RZ and RB on a linear copy
that carries the model card's tc1 and tc2, and writes both next to the sizer's prediction in
`build/resistor_tc/resistor_tc.md`. The make target copies that report to `doc/resistor_tc.md`.
`--point CORNER:TEMP:VDD` runs other points instead.

`make crossings` (outside CI) runs the crossing study on the extracted layout: the loop bench at
5 pF and 1 pF and the start-up bench at every transistor corner, each of the kit's five passive
corners, -40, 27 and 125 C and both supply ends, and again with RZ and RB on the card resistor at
-40 and 125 C, 250 points in all. `JOBS` sets how many ngspice processes run at once (2 by default),
each worker reusing one run folder, and a failed run's deck and log are kept in
`build/crossings/failed/`. `ondel crossings` judges every binding row at every point, writes every
figure to `build/crossings/crossings.csv` as it arrives and the worst points to `doc/crossings.rst`,
and exits with an error when a row misses or a run fails. The study takes about 5 minutes on 4 cores.

Every transistor line carries ad, as, pd and ps from the drawn geometry. A device with nf fingers
of width w_f has int((nf+1)/2) drain strips and int((nf+2)/2) source strips, each reaching 0.285 um
past its gate, so for example ad = int((nf+1)/2)*w_f*0.285 and pd = 2*int((nf+1)/2)*(w_f + 0.285),
as the kit's own symbols count them.

## Primitive cells

| cell | device | size |
|---|---|---|
| nfet_w0p42_l0p15 | nfet_01v8 | W = 0.42 um, L = 0.15 um |
| nfet_w10_l1_nf4 | nfet_01v8 | W = 10 um in 4 fingers, L = 1 um |
| pfet_w0p42_l0p15 | pfet_01v8 | W = 0.42 um, L = 0.15 um |
| pfet_w16_l1p6_nf4 | pfet_01v8 | W = 16 um in 4 fingers, L = 1.6 um |
| nlvt_w0p42_l0p15 | nfet_01v8_lvt | W = 0.42 um, L = 0.15 um |
| nlvt_w8_l2_nf2 | nfet_01v8_lvt | W = 8 um in 2 fingers, L = 2 um |
| plvt_w0p42_l0p35 | pfet_01v8_lvt | W = 0.42 um, L = 0.35 um |
| plvt_w8_l2_nf2 | pfet_01v8_lvt | W = 8 um in 2 fingers, L = 2 um |
| mim_w2_l2 | cap_mim_m3_1 | 2 um by 2 um |
| mim_w25_l25 | cap_mim_m3_1 | 25 um by 25 um |
| rxh_w0p35_l0p51 | res_xhigh_po | 0.35 um wide, 0.51 um long |
| rxh_w1p41_l20 | res_xhigh_po | 1.41 um wide, 20 um long |

`ondel primitives --out build/primitives` (or `make primitives`) draws each cell and writes its
schematic. The transistor cells have ports d, g, s and b, the MiM cells c0 (top plate, met4) and
c1 (bottom plate, met3), and the resistor cells r0, r1 and b (substrate). The schematics are also
committed in `designs/primitives/`, and signoff compares them with the rebuilt ones.

The resistor drawer refuses a body shorter than 0.51 um, although the kit allows 0.5 um: Magic's
DRC of our head geometry fails P+ poly.1a on a 0.5 um body. The near-minimum resistor cell is
therefore 0.51 um long, and the case at 0.5 um stays in the tests as the listed miss
`ondel:miss:rxh_minimum_length`.

Transistors are drawn with one via per drain stripe, and the drains are joined on met2. A primitive
cell has its own tap ring. An lvt transistor is the same drawing with one lvtn box that fills the
ring, 0.1 um inside it, so every gate is enclosed by at least 0.53 um, over the 0.18 um of lvtn.4b.
Neither sky130A_mr.drc nor Magic's rules check that enclosure, so the layout tests hold it instead.
The nlvt_w8_l2_nf2 cell has the 4 um fingers and 2 um length of the buffer's input pair.

## Layout of the repository

| path | holds |
|---|---|
| `src/ondel/` | the package: typed description, netlist writer, layout, characterisation, method, sizer |
| `specs/` | the sizer's input specifications |
| `designs/` | committed schematics, views and the method's results, each naming its generator |
| `benches/` | ngspice decks, with studies in `benches/studies/` |
| `signoff/` | signoff configuration, the locked specification and the pending list |
| `tests/` | pytest, with our inputs in `cases/`, outside files in `fixtures/` and planted faults in `faults/` |
| `doc/` | design notes, the method and the design review table |
