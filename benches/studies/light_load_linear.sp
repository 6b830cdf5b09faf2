Light load: phase margin of the first-cut loop against load capacitance
* Linear small-signal loop of the plan's first cut: g_m1 110 uS, g_m2 100 uS, R_Z 55 kOhm,
* C_C 1.1 pF, 100 fF on the first-stage output, mirror pole at 40 MHz with its zero at 80 MHz,
* and 39 dB in each stage. The loop is broken at the input pair's gate, so v(out) is -T.

.param cl = 5p
.param gm1 = 110u gm2 = 100u rz = 55k cc = 1.1p c1 = 100f
.param pmirror = {2*3.14159265*40e6}

verr err 0 dc 0 ac 1

* Input pair: half the current straight, half through the mirror pole
gdirect 0 n1 err 0 {gm1/2}
gmirror 0 n1 mirror 0 {gm1/2}
emirror_in min 0 err 0 1
rmirror min mirror 1
cmirror mirror 0 {1/pmirror}

* First stage
ro1 n1 0 {90/gm1}
c1 n1 0 {c1}
rz n1 n2 {rz}
cc n2 out {cc}

* Second stage
g2 out 0 n1 0 {gm2}
ro2 out 0 {90/gm2}
cl out 0 {cl}

.control
set num_threads=1
foreach load 5p 1p 0.2p
  alterparam cl = $load
  reset
  ac dec 200 1 10g
  let loop = -v(out)
  meas ac ugf when vdb(out) = 0 fall = 1
  let phase = 180/pi*cph(loop)
  meas ac pm find phase at = ugf
  let pm_deg = pm + 180
  echo "load = $load"
  print ugf pm_deg
end
.endc
.end
