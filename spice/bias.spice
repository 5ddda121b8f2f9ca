* bias: bias generator of davit-delay (IHP SG13G2, sg13_lv devices, one supply).
*
* iref  reference current flowing into the pin: 10 uA from the bench (a current source
*       from vdd). Cell tails get 17 x iref = 170 uA at tt.
* vbn   gate of every 48u/1u cell tail (and the output stages' tails)
* vbp   gate of every cell's load bias half; the loop sets it so that a cell's low level
*       sits at vdd - I_tail * R (swing 0.646 V at tt, 0.675 V at ss_cold, 0.607 V at
*       ff_hot: bias_op figures)
*
* Blocks (figures at tt, 1.2 V, 25 C, schematic, from the bias_op bench unless a line says
* scratch, i.e. a one-off .op deck run while sizing):
*  1. low-voltage cascoded mirror, input branch: iref enters at the top of a rppd (Rc),
*     runs down through a cascode (Mc) into M1, a copy of the cell tails' 1 um fingers
*     whose gate is taken from the cascode's drain (vbn), under Rc. Rc's drop, iref * Rc,
*     is the cascode's gate bias above vbn: the branch biases its own cascode, and M1's
*     drain sits at vbn + iref * Rc - Vgs(Mc), 0.22-0.24 V at every corner and supply,
*     where the simple mirror had it at vbn itself (0.31 V at ff_hot to 0.44 V at
*     ss_cold). A held Vds narrows the corner spread of I_tail / iref: at one supply it
*     is within 0.9 % over the three corners (16.26 / 16.32 / 16.40 at 1.08 V, 17.02 /
*     16.99 / 17.00 at 1.2 V for ss_cold / tt / ff_hot, bias_op itail_over_iref_*), and at
*     each corner's own vdd I_tail is 162.6 / 169.9 / 175.6 uA, against 158.3 / 170.0 /
*     179.6 uA with the simple mirror.
*     What it cannot do: flatten I_tail / iref over vdd. vbn does not move with vdd (the
*     input branch never sees vdd), so I_tail / iref moves only with the cell tails' own
*     drain voltage, vdd - swing, by their output conductance (bias_op figures
*     itail_over_iref_*: about 7.7 % from 1.08 to 1.32 V at tt). The replica's and the
*     swing reference's tail copies see the same drain voltage, so the swing follows I_tail
*     and the delay stays R * C over vdd (block 3, review R1/V1); that is where vdd
*     tracking is made, not in the mirror.
*     No room for a cascode at the output side: the cell tails (82 mV of headroom at
*     ss_cold, bias_op tail_headroom_mv) and the two tail copies stay single devices
*     (review V1).
*  2. quarter-size replica of one half cell (review R9): input copy with its gate at vdd,
*     a quarter copy of the tail at vbn, a quarter symmetric load with its bias half at
*     vbp. Its output vrep is the low level of every cell.
*  3. swing reference (review R1): rppd 4R from vdd carrying a quarter tail copy stacked
*     under a quarter input-device copy (gate at vdd), so vref = vdd - (I_tail/4) * 4R and
*     the copy sees the same Vds as a cell tail at every vdd (bias_op at tt: 4 x copy /
*     tail = 1.0007, moving -0.05 % from 1.08 to 1.32 V; that shift has sigma 0.08 % over
*     20 fixed-seed mismatch samples at tt, worst -0.24 %).
*  4. error amplifier, current-mirror OTA with a PMOS input pair, output vbp. Its bias
*     branch is the mirror's second cascoded copy: XEB at vbn under XEBC, whose gate is
*     the input branch's cascode bias (the iref pin), so XEB's drain sits near M1's and
*     the amp's current no longer follows vdd through the PMOS diode's drain voltage.
*     Why PMOS and not the plan's long-L NMOS pair: the inputs sit at vdd - swing, 0.41 V
*     at ss_cold (1.08 V - 0.67 V) and 0.70 V at ff_hot. A .op of the NMOS version (8u/2u
*     pair, 1u/1u tail at vbn, PMOS mirror; former cell sizes, inputs at 0.38 V) put its
*     tail node at 48 mV at ss_cold: tail Vds - Vdsat = -140 mV, 3.9 uA of its 9 uA (fine
*     at ff, bcs, -40 C: +203 mV).
*     A PMOS pair with its bulk on its sources, 40u/0.5u at about 1.6 uA a side (weak
*     inversion) keeps its tail's |Vds| - |Vdsat| at 154 mV (ss_cold), 189 mV (tt) and
*     226 mV (ff_hot), and 61 mV at ss -40 C with bcs passives, where the swing is 0.58 V
*     and the inputs sit at 0.50 V (bias_op; that crossing is run outside CI).
*     Why a current-mirror OTA and not a five-transistor one: vbp must span 0.34 V
*     (ss_cold) to 0.75 V (ff_hot), 0.06 V above the inputs at ff_hot, and 0.28 V (ss,
*     bcs passives) at the crossings; a five-transistor PMOS-pair OTA cannot rise above
*     its input common mode + Vsg - Vdsat (it ran out at ff_hot: 11 mV error). Here vbp
*     swings from one NMOS Vdsat to vdd minus one PMOS Vdsat.
*  5. compensation: vbp is the only high-impedance node and holds the dominant pole: the
*     18 load gates of the line, the replica, 25 fF of wire and a 0.76 pF cmim to vdd (so
*     vbp follows vdd at high frequency, as the load gates want).
*
* Current from vdd at tt: replica 42.5 + reference 42.5 + amp 9.7 uA (tail 6.5, bias 3.2),
* with iref 0.112 mA (bias_op idd_bias_ma; budget 0.12 mA).
* There is no self-biased loop: iref sets vbn (the input branch's cascode takes its bias
* from iref's own drop in Rc, so it has no zero-current state while iref flows), vbn sets
* every current in the block.
* The only loop is the replica loop, whose zero-current-like state (vbp at vdd, load bias
* half off) drives the amp the right way: vrep falls below vref and vbp is pulled down.
*
* `bias_core` holds the whole circuit with the amp output (vbpa) and the loaded vbp net
* as two ports, so that the replica bench can put its double injection between them
* with every load in place; `bias` joins them.

.subckt bias iref vbn vbp vdd vss
Xcore iref vbn vbp vbp vdd vss bias_core
.ends bias

.subckt bias_core iref vbn vbpa vbp vdd vss
* ---- 1. low-voltage cascoded mirror, input branch ----
* Rc: 0.5 um rppd, 4 legs of 9 um, about 20 kOhm at typ: iref * Rc = 0.20 V sets the
* cascode's gate above vbn so that M1's Vds is 0.227 V (tt), 0.229 (ss_cold), 0.220
* (ff_hot): PSP Vdsat + 64 / 95 / 30 mV. It cannot go higher: M1 and Mc share vbn (0.31 V
* at ff_hot), and what Rc gives M1 it takes from Mc.
XRC   iref vbn  vss  rppd w=0.5u l=9u b=3
* Mc: cascode, 8/0.5 in two 4 um fingers, weak-moderate inversion at 10 uA for a low
* Vgs. Vds 0.148 V at tt, 0.214 at ss_cold (Vdsat + 21 / + 113 mV); at ff_hot 0.087 V,
* 64 mV under its PSP Vdsat of 0.15 V: there the cascode runs in its linear region and
* still holds M1's drain (the series branch carries iref whatever Mc's state; wider or
* longer Mc did not lower its Vdsat below 0.14 V at 85 C, scratch 8/0.5 to 40/1).
XMC   vbn  iref d1   vss  sg13_lv_nmos w=8u l=0.5u ng=2
* M1: L = 1 um as the cell tails; W = 3.36 um, one finger, set by a secant search for
* 170 uA a tail at 10 uA and tt (48/17 = 2.82 um would be exact only at equal Vds; the
* tails sit at vdd - swing, 0.47 V at tt). vbn 0.374 V (tt), 0.443 (ss_cold), 0.307
* (ff_hot).
XM1   d1   vbn  vss  vss  sg13_lv_nmos w=3.36u l=1u ng=1
* No resistor between M1's gate and the vbn line (the simple mirror had 4.6 kOhm there):
* the line's 4 pF of tail gates then sits on the branch's own 1/gm, so vbn returns from a
* supply or switching disturbance in some 10 ns rather than 30-100 ns. With it and a
* 1.7 uA amplifier bias, vbn and vbp were still drifting at 400 ns in the start-up deck
* at ss_cold; without it, 223 ns (scratch runs of that deck). The branch
* is a diode seen through its cascode: one pole at vbn, the cascode's source node far
* above it.
* ---- 2. quarter-size replica of one half cell ----
* input-device copy, gate at vdd: one of the cell pair's four 3/0.25 fingers, at I/4
XRI   vrep vdd  rt   vss  sg13_lv_nmos w=3u l=0.25u ng=1
* tail copy: three of the cell tail's twelve 4/1 fingers, I/4
XRT   rt   vbn  vss  vss  sg13_lv_nmos w=12u l=1u ng=3
* quarter symmetric load: diode half and bias half, each one of the cell load's four
* 1.75/0.25 fingers
XRL   vrep vrep vdd  vdd  sg13_lv_pmos w=1.75u l=0.25u ng=1
XRP   vrep vbp  vdd  vdd  sg13_lv_pmos w=1.75u l=0.25u ng=1
* ---- 3. swing reference ----
* 4R = 15.1 kOhm at typ (R = 3.78 kOhm): 0.64 V at 42.5 uA; rppd 1 um wide, 4 legs
XSR   vdd  vref vss  rppd w=1u l=13.7u b=3
* input-device copy (gate at vdd) and tail copy, as in the replica
XSI   vref vdd  st   vss  sg13_lv_nmos w=3u l=0.25u ng=1
XST   st   vbn  vss  vss  sg13_lv_nmos w=12u l=1u ng=3
* ---- 4. error amplifier ----
* bias branch, cascoded as the input branch: XEB at vbn, 1.24/1, under XEBC, a copy of
* Mc at about its current density (2.56/0.5), gate on the cascode bias (the iref pin), so
* XEB's drain sits near M1's Vds, not at vdd - Vsg(XEPD), and the amp's current no longer
* follows vdd: 3.23 uA at tt, 2.91 (ss_cold), 3.49 (ff_hot), bias_op ea_bias_ua. The
* single 1/1 copy it replaces sat at 0.6-0.8 V of drain. 3 uA and not less: at 1.7 uA
* vbp slewed too slowly after power-up for the start-up bench at ss_cold (scratch runs).
XEB   ebd  vbn  vss  vss  sg13_lv_nmos w=1.24u l=1u ng=1
XEBC  pb   iref ebd  vss  sg13_lv_nmos w=2.56u l=0.5u ng=1
XEPD  pb   pb   vdd  vdd  sg13_lv_pmos w=16u l=1u ng=2
* tail: 2 x the diode, 6.5 uA at tt; 32/1 in four fingers for a low Vdsat. The amp's
* headroom is tightest at ss -40 C with bcs passives (swing 0.58 V, inputs at 0.50 V):
* there the former 8/1 tail and 16/0.5 pair left 3.6 mV; 16/1 and 24/0.5 left 34 mV;
* 32/1 and 40/0.5 leave 61 mV (bias_op at that crossing; scratch sweep of pair 16-40 um,
* tail 8-32 um, bias 0.6-1.24 um). Cost: phase margin 64 deg at that crossing (72 with
* the 24 um pair), 80-84 deg at the three corners (replica bench).
XEPT  cs   pb   vdd  vdd  sg13_lv_pmos w=32u l=1u ng=4
* input pair, bulk on the common source (no body effect): 40/0.5 in ten fingers, weak
* inversion at 1.6 uA a side for a low Vsg; L = 0.5 um for matching
* vrep drives the side that pulls vbp down (vrep up -> less pull-down -> vbp up ->
* replica load weaker -> vrep down: negative feedback)
XEA   na   vrep cs   cs   sg13_lv_pmos w=40u l=0.5u ng=10
XEB2  nb   vref cs   cs   sg13_lv_pmos w=40u l=0.5u ng=10
* mirrors: 0.7u/0.7u (NMOS), 1.4u/0.7u (PMOS) keep their poles well above the loop's
* unity gain (10-14 MHz at the corners; 1u/1u had cost 3-8 deg). Loop offset under
* mismatch: sigma 5.6 mV (mean -3.1 mV, worst -14 mV) of replica output minus reference,
* about 0.9 % of the swing (bias_op, 20 fixed-seed samples at tt)
XNA   na   na   vss  vss  sg13_lv_nmos w=0.7u l=0.7u ng=1
XNA2  vbpa na   vss  vss  sg13_lv_nmos w=0.7u l=0.7u ng=1
XNB   nb   nb   vss  vss  sg13_lv_nmos w=0.7u l=0.7u ng=1
XNB2  pm   nb   vss  vss  sg13_lv_nmos w=0.7u l=0.7u ng=1
XPM   pm   pm   vdd  vdd  sg13_lv_pmos w=1.4u l=0.7u ng=1
XPO   vbpa pm   vdd  vdd  sg13_lv_pmos w=1.4u l=0.7u ng=1
* ---- 5. compensation and wire loads ----
* 22.6u x 22.6u cmim, 0.76 pF. The switching line kicks vbp at every edge (through the
* load bias halves' gate-drain capacitance): with 0.38 pF the kicks were 4-5 mV peak to
* peak at ss_cold with the line's twin stage loaded as the line (about 1.3 % of vbp, and
* the start-up bench holds vbp to 1 %); 0.76 pF leaves 2.8 mV (scratch runs of the
* startup deck at ss_cold). Phase margin 80-84 deg at the three corners, 64 deg at the
* worst crossing (ss -40 C, bcs passives, where the replica's gain is highest) (replica
* bench, whole dcdl as load); 0.2 pF with 1u/1u mirrors gave 39 deg there (former sizes)
XCC   vbp  vdd  cap_cmim w=22.6u l=22.6u
* estimated wire loads of the two nets that run along the line
XCWN  vbn  vss  cparasitic c=25f
XCWP  vbp  vss  cparasitic c=25f
.ends bias_core
