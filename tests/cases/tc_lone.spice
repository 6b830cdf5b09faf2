Lone res_xhigh_po on the card model and on the kit's, for the resistor-tc tests, written by hand
* Each copy is fed 1 uA, so its voltage in volts is its resistance in MOhm

icard 0 card dc 1u
xcard card 0 0 ondel_res_xhigh_po_1p41_card L={length}
ikit 0 kit dc 1u
xkit kit 0 0 sky130_fd_pr__res_xhigh_po_1p41 L={length}

.control
set num_threads=1
op
let card_ohm = v(card)/1u
let kit_ohm = v(kit)/1u
print card_ohm
print kit_ohm
.endc
.end
