* dcdl_stage: one delay cell with its two switched-capacitor banks (davit-delay).
* Each output (tap node) carries 18 unit cap_cmim slots: 8 for bit 6, 4 for bit 5,
* 2 for bit 4, 1 for bit 3, and three single-unit slots (gla, glb, glc) that the line
* gives to bits 2, 1, 0 on its middle cells and ties off elsewhere, so every stage is
* drawn alike. A 1 on a gate connects its units' switched (top) plates to vss (R6).
.include dcdl_cell.spice
.include dcdl_bank.spice
.subckt dcdl_stage inp inn outp outn g6 g5 g4 g3 gla glb glc vbn vbp vdd vss
Xcell inp inn outp outn vbn vbp vdd vss dcdl_cell
Xp6 outp g6 vss dcdl_bank8
Xp5 outp g5 vss dcdl_bank4
Xp4 outp g4 vss dcdl_bank2
Xp3 outp g3 vss dcdl_bank1
Xpa outp gla vss dcdl_bank1
Xpb outp glb vss dcdl_bank1
Xpc outp glc vss dcdl_bank1
Xn6 outn g6 vss dcdl_bank8
Xn5 outn g5 vss dcdl_bank4
Xn4 outn g4 vss dcdl_bank2
Xn3 outn g3 vss dcdl_bank1
Xna outn gla vss dcdl_bank1
Xnb outn glb vss dcdl_bank1
Xnc outn glc vss dcdl_bank1
.ends dcdl_stage
