* dcdl: the digitally controlled delay line of davit-delay, with its sense-path twin,
* its two output stages and the logic's clock driver.
*
*   rp/rn -> stage1 -> ... -> stage8 -> dcdl_out -> a   (delayed reference, arbiter)
*                                    -> dcdl_out -> inverters -> clk (logic clock, R7)
*   sp/sn -> twin stage ------------> dcdl_out -> b   (sense, arbiter)
*                                    -> dcdl_out (unloaded twin of the clock driver's
*                                       input, so both paths see the same load)
*
* Delay rises with code: a 1 on c_k connects 2^k unit capacitors per side (R6). Bits 3-6
* spread evenly over all 16 tap nodes (1, 2, 4, 8 units per node), bits 0-2 over the
* middle cells: bit 2 on stages 3-6, bit 1 on stages 4-5, bit 0 on stage 4 (R8 layout).
* Unused single-unit slots are tied off (gate at vss). The block is drawn (layout/dcdl.py):
* its wire loads come from the extraction, so no estimated ones (cparasitic) stand here.
* The drawn dummies (a dummy cell at each end of the stage row, a ring of dummy units round
* the array) have every terminal on one rail (MOS on vdd or vss, both plates on vss), so LVS
* drops them as shorted and they need no line here; they load no live net.
* 127 units a side, 6.6 fF each (tt span 2.31-2.38 ns at 85 / 25 / -40 C, bench dcdl on the
* extracted line, CI run of 2026-12-22 21:36-21:54; 170 uA a cell).
.include dcdl_stage.spice
.include dcdl_out.spice
.subckt dcdl rp rn sp sn c0 c1 c2 c3 c4 c5 c6 vbn vbp a b clk vdd vss
*
* Code drivers: two inversions a bit, so a 1 on c_k drives g_k high (switch on).
* The second inverter is sized to the bit's switch gate (0.5 um of switch W a unit,
* 16 tap nodes): about 1 um of driver NMOS per 16 um of switch gate.
XB6AN n6 c6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XB6AP n6 c6 vdd vdd sg13_lv_pmos w=1u l=0.13u
XB6BN g6 n6 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XB6BP g6 n6 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XB5AN n5 c5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XB5AP n5 c5 vdd vdd sg13_lv_pmos w=1u l=0.13u
XB5BN g5 n5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XB5BP g5 n5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XB4AN n4 c4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XB4AP n4 c4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XB4BN g4 n4 vss vss sg13_lv_nmos w=1u l=0.13u
XB4BP g4 n4 vdd vdd sg13_lv_pmos w=2u l=0.13u
XB3AN n3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XB3AP n3 c3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XB3BN g3 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XB3BP g3 n3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XB2AN n2 c2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XB2AP n2 c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XB2BN g2 n2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XB2BP g2 n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XB1AN n1 c1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XB1AP n1 c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XB1BN g1 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XB1BP g1 n1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XB0AN n0 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XB0AP n0 c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XB0BN g0 n0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XB0BP g0 n0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
*
* The line: eight stages; ports inp inn outp outn g6 g5 g4 g3 gla glb glc.
X1 rp rn t1p t1n g6 g5 g4 g3 vss vss vss vbn vbp vdd vss dcdl_stage
X2 t1p t1n t2p t2n g6 g5 g4 g3 vss vss vss vbn vbp vdd vss dcdl_stage
X3 t2p t2n t3p t3n g6 g5 g4 g3 g2 vss vss vbn vbp vdd vss dcdl_stage
X4 t3p t3n t4p t4n g6 g5 g4 g3 g2 g1 g0 vbn vbp vdd vss dcdl_stage
X5 t4p t4n t5p t5n g6 g5 g4 g3 g2 g1 vss vbn vbp vdd vss dcdl_stage
X6 t5p t5n t6p t6n g6 g5 g4 g3 g2 vss vss vbn vbp vdd vss dcdl_stage
X7 t6p t6n t7p t7n g6 g5 g4 g3 vss vss vss vbn vbp vdd vss dcdl_stage
X8 t7p t7n t8p t8n g6 g5 g4 g3 vss vss vss vbn vbp vdd vss dcdl_stage
* Reference output stage (arbiter input a) and the clock driver's front end.
XOA t8p t8n a vbn vdd vss dcdl_out
XOC t8p t8n ck1 vbn vdd vss dcdl_out
* Clock driver: two more inverters for the logic's clock pins (about 42 fF with the
* cell netlist; R7 keeps this load off the arbiter's input a).
XC1N ck2 ck1 vss vss sg13_lv_nmos w=1u l=0.13u
XC1P ck2 ck1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XC2N clk ck2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XC2P clk ck2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
*
* Sense path: the twin stage and its two output stages, equal to the reference path's.
* The twin is a whole stage with its banks, loaded as every line stage is at mid-code
* (bit 6 on: 8 units a side connected, the other 10 slots' switches off), so the output
* stages for a and b see the same edges and the twin's own delay follows vdd as a line
* stage's does (R1; the unloaded twin cell gave 1.02 ps/mV of a - b at ss_cold -40 C).
XTW sp sn tsp tsn vdd vss vss vss vss vss vss vbn vbp vdd vss dcdl_stage
XOB tsp tsn b vbn vdd vss dcdl_out
XOD tsp tsn tdum vbn vdd vss dcdl_out
.ends dcdl
