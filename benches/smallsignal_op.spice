Operating point of sensor_buffer for its linear small-signal netlist, a design deck of our own
* Not a sign-off bench. ondel.smallsignal runs it in unity gain, as loop_open.spice closes the loop
* for DC, and writes what it prints to a values file: each signal-path device's small-signal figures,
* the node voltages, R_Z, C_C with R_Z's end capacitances, and the load.

.param supply = {vdd}

* Supply and input
vsupply vdd 0 dc {vdd}
vground vss 0 dc 0
vcommon inp 0 dc {supply/2}

* Buffer and load
Xdut inp inn out vdd vss sensor_buffer
cload out 0 {cload}
.nodeset v(out)={supply/2}

* DC feedback
lfeedback out inn 1g

* R_Z's small-signal resistance: its body is a behavioural source whose conductance ngspice does not
* report, so we drive 1 A of AC through it at 1 Hz. The source reaches the subcircuit's own nodes by
* their flattened names, and carries no DC current, so the operating point is unchanged.
iprobe xdut.comp xdut.first dc 0 ac 1

.control
set num_threads=1

op

* Signal-path devices
foreach quantity id gm gds gmbs cgg cgd cgs cdg cdd cds csg csd css cgso cgdo capbd capbs
  let m1_{$quantity} = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[$quantity]
  let m2_{$quantity} = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[$quantity]
  let m3_{$quantity} = @m.xdut.xm3.msky130_fd_pr__pfet_01v8[$quantity]
  let m4_{$quantity} = @m.xdut.xm4.msky130_fd_pr__pfet_01v8[$quantity]
  let m5_{$quantity} = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[$quantity]
  let m6_{$quantity} = @m.xdut.xm6.msky130_fd_pr__pfet_01v8[$quantity]
  let m7_{$quantity} = @m.xdut.xm7.msky130_fd_pr__nfet_01v8[$quantity]
  print m1_{$quantity} m2_{$quantity} m3_{$quantity} m4_{$quantity} m5_{$quantity} m6_{$quantity} m7_{$quantity}
end

* Node voltages
let v_inp = v(inp)
let v_inn = v(inn)
let v_out = v(out)
let v_vdd = v(vdd)
let v_mirror = v(xdut.mirror)
let v_first = v(xdut.first)
let v_comp = v(xdut.comp)
let v_tail = v(xdut.tail)
let v_nbias = v(xdut.nbias)
print v_inp v_inn v_out v_vdd v_mirror v_first v_comp v_tail v_nbias

* Compensation and load; xc0 of the resistor sits on r0 (first), xc1 on r1 (comp)
let cc = @c.xdut.xcc.c1[capacitance]
let rz_end_first = @c.xdut.xrz.x0.xc0.c0[capacitance]
let rz_end_comp = @c.xdut.xrz.x0.xc1.c0[capacitance]
let cload = @cload[capacitance]
print cc rz_end_first rz_end_comp cload

ac lin 1 1 1
let rz = real(v(xdut.first) - v(xdut.comp))
print rz
.endc
.end
