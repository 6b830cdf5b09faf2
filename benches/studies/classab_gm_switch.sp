Class-AB current switch: summed input g_m with both pairs on and with one pair at four times the tail
* One device of each input pair, nfet_01v8_lvt and pfet_01v8_lvt at W = 20 um, L = 1 um, tt, 27 C,
* V_DS of 0.4 V. With both pairs on, each pair runs from the tail current I, so each device carries
* I/2 and the summed g_m is g_mn(I/2) + g_mp(I/2). Near a rail one pair is off and a 1:3 switch gives
* the other pair 4 I, so each of its devices carries 2 I and the summed g_m is g_mn(2 I) or g_mp(2 I).
* The deck sweeps V_GS, takes g_m as dI_D/dV_GS, and prints both sums for I = 9 uA, the plan's
* first-cut tail, with the spread of each rail against mid common mode. For comparison it also prints
* the sums with one shared tail of 2 I and a 1:1 switch, where the lone pair's devices carry I each.
* Run: ngspice -b benches/studies/classab_gm_switch.sp (with PDK_ROOT set)
.lib "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice" tt
.option temp=27

vdn dn 0 dc 0.4
vgn gn 0 dc 0
XMN dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=1
vdp dp 0 dc -0.4
vgp gp 0 dc 0
XMP dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1

.control
set num_threads=1
let itail = 9u
dc vgn 0 0.8 1m
let idn = -i(vdn)
let gmn = deriv(idn)
meas dc gmn_half find gmn when idn=4.5u
meas dc gmn_double find gmn when idn=18u
meas dc gmn_full find gmn when idn=9u
dc vgp 0 -0.9 -1m
let idp = i(vdp)
let gmp = -deriv(idp)
meas dc gmp_half find gmp when idp=4.5u
meas dc gmp_double find gmp when idp=18u
meas dc gmp_full find gmp when idp=9u
* The measurements of the first sweep sit in plot dc1
let mid = dc1.gmn_half + gmp_half
let gmn_alone = dc1.gmn_double
let spread_n = 100 * (gmn_alone / mid - 1)
let spread_p = 100 * (gmp_double / mid - 1)
let gmn_shared = dc1.gmn_full
let shared_n = 100 * (gmn_shared / mid - 1)
let shared_p = 100 * (gmp_full / mid - 1)
echo "mid common mode, both pairs at I:  g_m = $&mid S"
echo "NMOS pair alone at 4 I:            g_m = $&gmn_alone S, spread $&spread_n %"
echo "PMOS pair alone at 4 I:            g_m = $&gmp_double S, spread $&spread_p %"
echo "shared tail 2 I, 1:1, NMOS alone:   g_m = $&gmn_shared S, spread $&shared_n %"
echo "shared tail 2 I, 1:1, PMOS alone:   g_m = $&gmp_full S, spread $&shared_p %"
.endc
.end
