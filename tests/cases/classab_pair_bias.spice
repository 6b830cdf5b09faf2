* Hand-written stand-in: a behavioural follower beside XMN1 and XMP1, diode-connected kit lvt devices,
* XMN1 fed 2 uA plus 10 uA per volt of v(inp) and XMP1 a constant 5 uA, so that XMN1's g_m rises with
* the common mode and XMP1's holds
.subckt classab_buffer inp inn out vdd vss
Eout out vss inp inn 1e4
Bfeed vdd nd I = 2u + 10u*v(inp)
XMN1 nd nd vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1
Ifeed pd vss dc 5u
XMP1 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1
* Nets pg and ng, which the benches' starting guess names
Rpgtie pg vss 1meg
Rngtie ng vss 1meg
.ends classab_buffer
