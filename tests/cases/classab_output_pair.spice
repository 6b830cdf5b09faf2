* Hand-written stand-in: the output pair XMOP and XMON of the kit's lvt devices, XMOP with its gate held
* 0.6 V below the supply and XMON diode-connected at out, and 5 uA drawn from out inside the cell, so that
* XMOP carries exactly 5 uA more than XMON
.subckt classab_buffer inp inn out vdd vss
Vgate vdd pg dc 0.6
XMOP out pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1
XMON out out vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1
Idraw out vss dc 5u
* Nets pg and ng, which the benches' starting guess names
Rngtie ng vss 1meg
.ends classab_buffer
