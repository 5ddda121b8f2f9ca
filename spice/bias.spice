* bias: bias generator of davit-delay (IHP SG13G2, sg13_lv devices, one supply).
*
* iref  reference current flowing into the pin: 10 uA from the bench (a current source
*       from vdd).
* vbn   gate of every 48u/1u cell tail (and of the output stages' 12u/1u tails): the
*       replica loop's output; each cell tail carries 8 I_b = 170 uA
* vbp   gate of every cell's load bias half: a reference, the gate-drain of a diode of two
*       load fingers carrying I_b = 42.5 uA (4.25 iref), so the swing vdd - vbp is the
*       Vsg of the load's own PMOS at 21.25 uA a finger
*
* Why this form (revision 3, doc/design_review.rst "Plan: the bias generator, revision
* 3", findings Y1-Y4): the earlier swing target 17 iref R followed the rppd corner while
* what the symmetric load can reach follows the PMOS corner, so at ff with wcs passives
* the loop ran to its rail (diode half 99 % of the current, span 1.24 ns) and at ss with
* bcs passives the diode half carried 12.9 %; and the cell tails' current followed vdd
* through their output conductance (7.7 % over 1.08-1.32 V at tt), which the line's delay
* did not cancel (its supply slope grew with the code). Here the loop regulates the
* replica's own current where it flows, so a tail's output conductance moves vbn and not
* the current, and the load's diode half carries half the cell current at the low level
* at every corner (R5: at least 30 %).
*
* Blocks (figures from bias_op, schematic, unless a line says scratch: a one-off .op deck
* run while sizing, 2026-12-23):
*  1. low-voltage cascoded mirror, input branch: iref enters at the top of a rppd (Rc),
*     runs down through a cascode (Mc) into M1, whose gate is taken from the cascode's
*     drain (vbn0), under Rc. Rc's drop, iref * Rc, is the cascode's gate bias above
*     vbn0: M1's drain is held at vbn0 + iref * Rc - Vgs(Mc), 0.22-0.24 V at every corner
*     and supply. vbn0 biases the copies that make I_b and the amplifier's current; it
*     does not drive the cells.
*  2. I_b: a copy of M1 at 4.25 x its width under its own cascode, whose gate an
*     amplifier (block 2a) drives so that the copy's drain sits at M1's drain: I_b does not
*     follow vdd through the copy's output conductance. It flows from vdd through the
*     reference diode (block 3), whose gate-drain vbp moves 1:1 with vdd.
*  2a. booster: a five-transistor OTA (PMOS pair, NMOS mirror) comparing the copy's drain
*     bd with M1's drain d1, its output gn on the cascode's gate (gain boosting). With the
*     cascode's gate on the iref pin (revision 3) bd rose 8.8 mV over 1.08-1.32 V (the
*     cascode's gain about 27 with vbp moving 1:1 with vdd) and I_b 0.53 %; the cells'
*     current followed (I_tail / iref +0.70 %) and with it every stage's delay: the line's
*     supply term grew with the code (doc/attempts/supply_shift.md).
*  3. vbp reference: two PMOS fingers equal to a load finger (1.75/0.25 um), gate and drain
*     at vbp, carrying I_b. A cmim to vdd holds vdd - vbp through supply steps.
*  4. quarter-size replica of one half cell (review R9): an input copy with its gate at
*     vdd, a quarter copy of the tail at vbn, a quarter symmetric load (one diode finger,
*     one bias finger at vbp). Its output vrep is the low level of every cell.
*  5. error amplifier, a current-mirror OTA with a PMOS input pair at vrep and vbp, output
*     vbn: the loop sets vbn so that vrep = vbp. There the replica's diode finger and its
*     bias finger both have Vsg = Vsd = vdd - vbp, the bias of the reference fingers, and
*     each carries I_b / 2: the replica 42.5 uA, a cell (four times the replica, its tail
*     a copy of the replica's tail at the switched cell's own Vds) 170 uA, and the diode
*     half half of it.
*     Sign: vrep above vbp (swing too small, current too small) -> the vrep-side input
*     conducts less -> its NMOS mirror pulls vbn down less -> vbn rises -> more current ->
*     vrep falls: negative feedback.
*  6. compensation: vbn, the gate line of the line's tails (about 4 pF) and its
*     decoupling capacitor (3.8 pF, block 7) on the amplifier's output resistance, is the
*     dominant pole. The booster's loop (block 2a)
*     is a local one: its output node gn (the cascode's gate and a small gate capacitor)
*     is its dominant pole, near 10 MHz (bench booster).
*
* There is no self-biased loop with a zero-current state: iref sets vbn0, vbn0 sets I_b
* and the amplifier's current; with vbn at 0 the replica carries nothing, vrep sits near
* vdd, above vbp, and the amplifier drives vbn up.
*
* `bias_core` holds the whole circuit with the amplifier output (vbna) and the loaded vbn
* net as two ports, and the booster's output (gna) and the cascode's gate (gn) as two
* more, so that the replica and booster benches can put a double injection between each
* pair with every load in place; `bias` joins them.

.subckt bias iref vbn vbp vdd vss
Xcore iref vbn vbn vbp vdd vss gn gn bias_core
.ends bias

.subckt bias_core iref vbna vbn vbp vdd vss gna gn
* ---- 1. low-voltage cascoded mirror, input branch ----
* Rc: 0.5 um rppd, 4 legs of 9 um, about 20 kOhm at typ: iref * Rc = 0.20 V sets the
* cascode's gate above vbn0 so that M1's Vds is about 0.22 V at every corner (PSP Vdsat
* + 30 to 95 mV). It cannot go higher: M1 and Mc share vbn0 (0.31 V at ff_hot), and what
* Rc gives M1 it takes from Mc.
XRC   iref vbn0 vss  rppd w=0.5u l=9u b=3
* Mc: cascode, 8/0.5 in two 4 um fingers, weak-moderate inversion at 10 uA for a low
* Vgs. At ff_hot it runs in its linear region and still holds M1's drain (the series
* branch carries iref whatever Mc's state).
XMC   vbn0 iref d1   vss  sg13_lv_nmos w=8u l=0.5u ng=2
* M1: L = 1 um as the cell tails, one 3.36 um finger at 10 uA.
XM1   d1   vbn0 vss  vss  sg13_lv_nmos w=3.36u l=1u ng=1
* ---- 2. I_b, a cascoded copy of M1 ----
* XBN: 4.25 x M1 (four fingers of 3.6 um against M1's 3.36: 14.4 um sets the cell tail
* at 170 uA at tt in a scratch .op; 14.28 gave 168.8), at M1's Vds because XBC holds its
* drain. XBC: cascode, 64/1 in sixteen fingers (weak inversion at 42.5 uA, for a low Vgs:
* its gate gn is the booster's output, which must stay below the booster pair's sources),
* drain vbp. At ss 1.08 V 85 C XBC runs in its linear region (vbp - d1 is below its
* Vdsat) and the booster still holds bd at d1 (bias_op bd_d1_mv).
XBN   bd   vbn0 vss  vss  sg13_lv_nmos w=14.4u l=1u ng=4
XBC   vbp  gn   bd   vss  sg13_lv_nmos w=64u l=1u ng=16
* ---- 2a. booster: holds bd at d1 ----
* tail: a copy of the error amplifier's bias diode XEPD (16/1, pb), about 3.2 uA
XGT   gs   pb   vdd  vdd  sg13_lv_pmos w=16u l=1u ng=2
* pair: 2/2, moderate inversion at 1.6 uA a side; bulk at vdd, whose body effect raises
* its Vsg and so the sources gs (0.74-0.95 V) above the output gn (0.43-0.62 V): the
* output-side device keeps 0.23-0.36 V of Vsd (bias_op bst_out_headroom_mv). bd drives
* the output side: bd low -> more current into gna -> gn rises -> XBC's source bd rises.
XGA   gna  bd   gs   vdd  sg13_lv_pmos w=2u l=2u ng=1
XGB   gd   d1   gs   vdd  sg13_lv_pmos w=2u l=2u ng=1
* mirror: 2/8, long for a low output conductance: its diode sits at about 0.3 V and its
* output at gn (0.43-0.62 V), a Vds difference fixed against ground, so the systematic
* offset (bd - d1 = -2 to -6 mV) does not follow vdd. Loop gain about 30 dB.
XGD   gd   gd   vss  vss  sg13_lv_nmos w=2u l=8u ng=1
XGN   gna  gd   vss  vss  sg13_lv_nmos w=2u l=8u ng=1
* a small gate capacitor on the output, the loop's dominant pole with XBC's gate: unity
* gain near 10 MHz, phase margin about 66 deg (scratch double injection, tt, ss 1.08 V
* -40 C, ff 1.32 V 85 C), so that the booster follows the ripple row's 10 MHz square
XGC   vss  gna  vss  vss  sg13_lv_nmos w=2u l=1u ng=1
* ---- 3. vbp reference ----
* Two fingers of the load's 1.75/0.25 um: their Vsg at I_b / 2 a finger is the swing.
XPR   vbp  vbp  vdd  vdd  sg13_lv_pmos w=3.5u l=0.25u ng=2
* 22.6u x 22.6u cmim, 0.76 pF, to vdd: the line's switching kicks vbp through the load
* bias halves' gate-drain capacitance, and a supply step must move vbp with vdd (the load
* bias halves see vdd - vbp); the diode's own 1/gm (about 2 kOhm) restores it.
XCC   vbp  vdd  cap_cmim w=22.6u l=22.6u
* ---- 4. quarter-size replica of one half cell ----
* input-device copy, gate at vdd: one of the cell pair's four 3/0.25 fingers, at I/4,
* bulk on its source as the cells' pairs (spice/dcdl_cell.spice; with its bulk on vss the
* cells' tail Vds left the replica's and I_tail followed vdd 0.30 % in a scratch .op)
XRI   vrep vdd  rt   rt   sg13_lv_nmos w=3u l=0.25u ng=1
* tail copy: three of the cell tail's twelve 4/1 fingers, I/4
XRT   rt   vbn  vss  vss  sg13_lv_nmos w=12u l=1u ng=3
* quarter symmetric load: diode half and bias half, each one of the cell load's four
* 1.75/0.25 fingers
XRL   vrep vrep vdd  vdd  sg13_lv_pmos w=1.75u l=0.25u ng=1
XRP   vrep vbp  vdd  vdd  sg13_lv_pmos w=1.75u l=0.25u ng=1
* ---- 5. error amplifier ----
* bias branch, cascoded as the input branch: XEB at vbn0, 1.24/1, under XEBC, a copy of
* Mc at about its current density (2.56/0.5), gate on the iref pin, so XEB's drain sits
* near M1's Vds and the amplifier's current does not follow vdd: about 3.2 uA.
XEB   ebd  vbn0 vss  vss  sg13_lv_nmos w=1.24u l=1u ng=1
XEBC  pb   iref ebd  vss  sg13_lv_nmos w=2.56u l=0.5u ng=1
XEPD  pb   pb   vdd  vdd  sg13_lv_pmos w=16u l=1u ng=2
* tail: 2 x the diode, about 6.5 uA; 32/1 in four fingers for a low Vdsat: the inputs sit
* at vdd - swing, 0.37 V at ss_cold (1.08 V - 0.71 V).
XEPT  cs   pb   vdd  vdd  sg13_lv_pmos w=32u l=1u ng=4
* input pair, bulk on the common source (no body effect): 40/0.5 in ten fingers, weak
* inversion at about 1.6 uA a side for a low Vsg; L = 0.5 um for matching.
* vrep drives the side whose NMOS mirror pulls vbn down (block 5's sign above).
XEA   na   vrep cs   cs   sg13_lv_pmos w=40u l=0.5u ng=10
XEB2  nb   vbp  cs   cs   sg13_lv_pmos w=40u l=0.5u ng=10
* mirrors: 0.7u/0.7u (NMOS), 1.4u/0.7u (PMOS), poles well above the loop's unity gain.
* vrep's side: XNA's diode and XNA2, whose drain is vbn (0.30-0.45 V over the corners,
* near XNA's own Vgs, so the two see close Vds); no cascode there: under vbn at ff_hot
* (0.30 V) a cascode and XNA2 do not both fit (review Y3).
XNA   na   na   vss  vss  sg13_lv_nmos w=0.7u l=0.7u ng=1
XNA2  vbna na   vss  vss  sg13_lv_nmos w=0.7u l=0.7u ng=1
* vbp's side: XNB's diode and XNB2 into the PMOS mirror XPM / XPO. XNB2's drain would
* sit at vdd - Vsg(XPM) and move with vdd, and XPO's at vbn, vdd - vbn from its source:
* each mirror's two devices would then differ in Vds by an amount that follows vdd, an
* offset that follows vdd (the loop error moved 2.1 mV from 1.08 to 1.2 V in a scratch
* .op without them). So XNB2 sits under a cascode XNB2C (a copy of XEBC, gate on the iref
* pin, room: its drain is near 0.6 V), and XPO under a PMOS cascode XPOC whose gate is vbp:
* XPO's drain is then held one Vsg(XPOC) above vbp, a fixed Vsd below vdd (swing -
* Vsg(XPOC), 0.1-0.2 V: bias_op xpo_headroom_mv). XPOC 2.8/0.5, twice XPO's width at
* half its length, for a low Vsg (review Y4: its size sets XPO's Vsd and so the loop's
* systematic error, +5 to +7 mV in the scratch .op).
XNB   nb   nb   vss  vss  sg13_lv_nmos w=0.7u l=0.7u ng=1
XNB2  pmc  nb   vss  vss  sg13_lv_nmos w=0.7u l=0.7u ng=1
XNB2C pm   iref pmc  vss  sg13_lv_nmos w=2.56u l=0.5u ng=1
XPM   pm   pm   vdd  vdd  sg13_lv_pmos w=1.4u l=0.7u ng=1
XPO   poc  pm   vdd  vdd  sg13_lv_pmos w=1.4u l=0.7u ng=1
XPOC  vbna vbp  poc  vdd  sg13_lv_pmos w=16u l=0.5u ng=4
* ---- 6. wire loads of the two nets that run along the line ----
XCWN  vbn  vss  cparasitic c=25f
XCWP  vbp  vss  cparasitic c=25f
* ---- 7. vbn's decoupling to vss ----
* Five 22.6 um cmim squares, 3.8 pF (about the line's own tail gates, 4 pF): vbn is the
* loop's high-impedance output, and each edge of the CMOS-driven stages (the first stage
* and the twin: their tail nodes fall about vdd/2) kicks it through their tails' Cgd, so
* that a line stage switching beside a sense-path edge ran up to 9 ps slow at 1.08 V and 3
* at 1.32 V: with a and b together, as at lock, a - b fell 43 ps over 1.08-1.32 V at code
* 120 against 36 ps with them 1.2 ns apart, and 34 ps with 4 pF on vbn (scratch runs on
* the extracted line at tt, doc/attempts/supply_shift.md). It also halves the replica
* loop's unity-gain frequency (bench replica: 4-5 MHz, 85 deg) and slows its start-up.
XCD1  vbn  vss  cap_cmim w=22.6u l=22.6u
XCD2  vbn  vss  cap_cmim w=22.6u l=22.6u
XCD3  vbn  vss  cap_cmim w=22.6u l=22.6u
XCD4  vbn  vss  cap_cmim w=22.6u l=22.6u
XCD5  vbn  vss  cap_cmim w=22.6u l=22.6u
.ends bias_core
