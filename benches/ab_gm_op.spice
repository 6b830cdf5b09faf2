Input pairs' g_m of classab_buffer from the operating point at three common modes, a design deck of our own
* Not a sign-off bench. ondel.classab_benches compares the summed g_m of XMN1 and XMP1, one device of each
* pair, with the products that ab_gm.spice prints at the same common modes: 0.1 V, half the supply and
* 0.1 V below it.
.param supply = {vdd}
.csparam top = {supply}

* Supply and input
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vcommon inp 0 dc {supply/2}

* Buffer and load, with the output held at half the supply as in ab_gm.spice
Xdut inp inn out vdd vss classab_buffer
vshift inn out dc 0
cload out 0 5p
.nodeset v(out)={supply/2}

.control
set num_threads=1

* Common modes
let levels = vector(3)
let levels[0] = 0.1
let levels[1] = top/2
let levels[2] = top - 0.1
let point = 0

* g_m of each pair's first device in uS, and how far apart the inputs are
foreach place low mid high
  alter @vcommon[dc] = levels[point]
  alter @vshift[dc] = levels[point] - top/2
  op
  let gmn_{$place}_us = 1e6*@m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gmp_{$place}_us = 1e6*@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
  let miss_{$place}_mv = 1000*(v(inn) - v(inp))
  print gmn_{$place}_us gmp_{$place}_us miss_{$place}_mv
  let point = point + 1
end
.endc
.end
