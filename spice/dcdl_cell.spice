* dcdl_cell: one differential delay cell with Maneatis symmetric loads (davit-delay).
* Non-inverting: outp follows inp. Output high is vdd; the low level is set by the
* replica-bias loop in `bias` (through vbp) so that the swing vdd - low = I_tail * R(rppd).
* Figures below are from scratch runs of schematic netlists (no extraction) made while
* sizing for the R5 headroom window: an .op deck equal to benches/bias_op.sp, and a
* transient chain shaper -> driver -> middle cell -> two load cells at 160 MHz, the
* middle cell with 110 fF of cmim on each output (code-127 load) or none (code 0).
*   tt 1.2 V 25 C: I_tail 170 uA, swing 0.646 V, R_eff = swing / I = 3.8 kOhm;
*     middle-cell delay 128 ps at code 0, 434 ps at code 127: 306 ps added per cell
*   added per cell: 383 ps at ss 1.08 V -40 C wcs, 246 ps at ff 1.32 V -40 C bcs
*   The wider, longer pair and loads doubled the code-0 delay (60 ps a cell before).
.subckt dcdl_cell inp inn outp outn vbn vbp vdd vss
* Input pair: 12/0.25, 4 fingers of 3 um. L = 0.25 um, not minimum: the kit's lv NMOS
* has its highest threshold at minimum L (halo implant), so at ss -40 C a longer channel
* is the cheaper way to a low Vgs. Scratch DC, ss -40 C, 85 uA, Vsb 0.1 V, Vds 0.6 V:
* Vgs 0.655 V at 6/0.13, 0.524 V at 12/0.25, 0.505 V at 12/0.35. Here Vgs(I/2) at the
* differential crossing is 0.472 V (tt), 0.523 V (ss_cold); 3 um2 of gate for matching;
* the cost is input capacitance (most of the longer code-0 delay).
* Bulk on the tail (the pair's common source), in an isolated p-well (nBuLay under an
* NWell ring at vdd, drawn in layout/dcdl.py): with the bulk on the substrate the pair's
* source-bulk voltage (the tail node, about vdd - 0.8 V) followed vdd, and its body effect
* made each CML-driven stage 1.7 ps faster over 1.08-1.32 V at code 0 and the CMOS-driven
* first stage and twin 6-16 ps slower (scratch runs on the extracted line at tt,
* doc/attempts/supply_shift.md). The well's junction to the ring, on the tail node, is in
* the simulation view (layout/merge_extracted.py).
XM1 outn inp tail tail sg13_lv_nmos w=12u l=0.25u ng=4
XM2 outp inn tail tail sg13_lv_nmos w=12u l=0.25u ng=4
* Tail: 48/1, 12 fingers of 4 um, at 170 uA (3.5 uA/um, moderate inversion) for a low
* saturation voltage: PSP vdss 0.135 V at ss_cold (0.199 V at the former 16/1). At the
* crossing its Vds - Vdsat is 94 mV at ss 1.08 V -40 C and 75 mV at 1.055 V (R5 wants
* >= 50). L = 1 um kept for output resistance; its swing-reference copy in `bias` is
* 3 fingers of these (a quarter), so the copy tracks the tail over vdd (R1).
XMT tail vbn vss vss sg13_lv_nmos w=48u l=1u ng=12
* Symmetric load: a diode-connected PMOS beside an equal PMOS biased at vbp, 7/0.25,
* 4 fingers of 1.75 um (the replica's quarter is one such finger). L = 0.25 um because
* a minimum-L lv PMOS spreads its current over corners twice as much: at Vsg = each
* corner's swing (0.645 V ss -40 C wcs, 0.617 V ff 85 C bcs) a 4.5/0.13 device carries 35
* and 141 uA, a 4.5/0.25 device 30 and 66 uA (scratch .op). W = 7 um puts the diode
* half's share of I_tail at the low level at 33 % (ss_cold), 46 % (tt), 59 % (ff_hot) and
* 50 % (ff 1.32 V -40 C bcs) (R5: >= 30). Not met at ff 85 C wcs: the diode alone carries
* I_tail below the 0.71 V swing wanted there, and the loop saturates (vbp at vdd).
XL1 outn outn vdd vdd sg13_lv_pmos w=7u l=0.25u ng=4
XB1 outn vbp vdd vdd sg13_lv_pmos w=7u l=0.25u ng=4
XL2 outp outp vdd vdd sg13_lv_pmos w=7u l=0.25u ng=4
XB2 outp vbp vdd vdd sg13_lv_pmos w=7u l=0.25u ng=4
.ends dcdl_cell
