# supply_shift: attempts

The specification's row: the mean locked code moves at most 3 LSB over 1.08-1.32 V at
typical, on transistors, with the sensor set so that lock falls inside the line's span.
The row holds at every sensor delay inside the span, not at one code.

## The bench

Until revision 4 bench loop_supply calibrated the sensor for code 64 and read 2 LSB there:
the 63-64 carry (about 1.55 LSB) took up part of the move. benches/loop_supply.py now
locks the whole top (extracted line, schematic receivers, bias and arbiter, the logic's
d_cosim view) at fixed sensor delays in ps, each at 1.08 V and 1.32 V from that
condition's own lock, and reads the largest move (tests/test_loop_supply.py: the worst
delay in either order, refused inputs).

On the circuit before revision 4 (signoff sim, 2026-12-23 20:49-20:53, tt): 3 / 3 / 3.5 /
3.5 / 4 codes at 2060 / 3250 / 3520 / 3585 / 3660 ps (codes 36 / 100 / 115 / 118 / 122.5 at
1.2 V): **4 LSB at 3660 ps**, over the limit.

## Measured cause

Scratch decks on the extracted line at tt (the blocks without the logic, every tap's
differential crossing at 1.08 and 1.32 V, codes held; `signoff sim` of a scratch bench and
ngspice on edited copies of its netlist, 2026-12-23). a - b (the path difference at the
arbiter, each receiver from its input's zero crossing) fell by 47.7 / 57.1 / 60.4 ps over
the range at codes 0 / 64 / 120 with a and b 1.2 ns apart, and by 70.5 ps at code 120 with
a and b together, as at lock. By part, at code 120 (edges apart):

- the seven CML-driven stages (2-8): -43 ps (-5.5 ps a stage at code 0, -8.5 at code 64);
- the CMOS-driven first stage against the twin: -4 ps (the first stage +8.8, the twin
  +12.9; at code 0 +8.3 against +17.7);
- the output stages a against b: -5 ps; the receivers: -8 ps (ref -47, sense -40).

Of the CML stages' term, by emulation on the same netlist:
1. the input pair's body effect (bulk on the substrate, source on the tail node, which
   rises with vdd): with the pairs' bulk on their tails, -3.8 ps a stage at code 0 (from
   -5.5), and the twin's term from +17.7 to +1.7 ps;
2. the cells' current, I_tail / iref +0.70 % over the range (bias_op): with iref scaled
   against vdd to hold I_tail, a - b's fall became flat over the codes (-40 / -44 / -41 ps);
   the code-growing part was this term. Its source: I_b's copy XBN, whose drain rose
   8.8 mV over the range under a cascode of gain about 27 (vbp moves 1:1 with vdd);
3. with ideal tail current sources and (1), the CML stages' term vanished (within 0.4 ps):
   what is left of it is the tails' response to the tail node's dip at each crossing;
4. with a and b together, the sense path's edges (the CMOS-driven twin's tail falls about
   vdd/2) kick vbn, the replica loop's high-impedance output, through the tails' Cgd, and
   the line stages switching at that moment run up to 9 ps slow at 1.08 V and 3 at 1.32 V.

Closed-loop emulations (bench loop_supply on edited netlists): (2) alone 2.5 / 3 / 3 / 2 /
2 codes (worst 3); (1) and (2) 1 / 2 / 2 / 1 / 1.

## Attempt 1: revision 4 (adopted)

Plan reviewed before design by one fresh reader with the specification and the plan only
(its own netlists, 35 ngspice runs); findings R4-1 to R4-7 and what covers each are below.

Changes:
- spice/dcdl_cell.spice and layout/dcdl.py: each cell's input pair in an isolated p-well
  (nBuLay under an NWell ring at vdd), its bulk on the tail; one P+ tap in the pair's
  middle gap. DRC (with the kit's nBuLay and nmosi rules) and LVS clean.
- layout/merge_extracted.py: each well's junction to the ring, from the drawn hole and the
  kit's isolbox junction model at 0.85 V reverse bias (41.0 fF a cell), added to the
  simulation view (Magic extracts none).
- spice/bias.spice: I_b's cascode XBC (now 64/1) held by a booster (five-transistor OTA,
  3.2 uA; bench booster, row booster_stability); the replica's input copy with its bulk on
  its source; vbn decoupled to vss by 3.8 pF of cmim.

Result (bench loop_supply, clean-clone CI run of 2026-12-24 06:26-07:03, extracted line,
schematic rx, bias, pd; three delays): 35.5 / 36.5 at 1910 ps, 113.5 / 115.5 at 3335 ps,
120.5 / 122.5 at 3460 ps at 1.08 / 1.32 V: **2 LSB worst, at 3335 ps (code 114.5)**, the
row met. With a fourth delay, 3075 ps (code 100), 99.5 / 101 (clean-clone CI run of
2026-12-24 00:21-00:56; dropped for CPU). On the blocks alone (scratch, tt): a - b falls
25.3 / 32.8 / 36.2 ps over the range at codes 0 / 64 / 120 with a and b apart (47.7 /
57.1 / 60.4 before). The other rows at every corner hold (README's table): span 1.77 ns
worst (ff_hot 85 C, 1.82 before: the wells' junction on the tails speeds the stages), the
project's supply_slope met everywhere for the first time (worst -0.144 / +0.141 ps/mV),
r1_tail_current 0.20-0.21 % (0.70-0.73 before), the stretch row temp_drift 2 LSB (6
before). What it cost: bias start-up 583 ns at ss_cold (133 before; the decoupled vbn),
supply current 3.561 mA (3.557), and CI time (signoff/pending, cpu_budget).

## Review of the plan (R4-1 to R4-7)

| id | failing case (as found) | severity | fix, and what covers it now |
|---|---|---|---|
| R4-1 | The well's junction is about 3x the plan's estimate: 52-56 fF a tail from the kit's isolbox model (the plan: 10-20 fF); in the reviewer's own netlists the body tie then gained nothing. | serious | The hole made 25 % smaller (one tap in the pair's middle gap): 41 fF. Measured on the extracted line with the junction: a - b's fall at code 120, edges apart, 36.2 ps (with both changes) against 60.4; closed loop below. Covered by loop_supply and dcdl at every corner, on a netlist that holds the junction. |
| R4-2 | Magic's extraction has no isolbox and no well junction: the simulated line would lack it (span about 5 % high). | serious | layout/merge_extracted.py adds it from the GDS with a count check (tests/test_merge_extracted.py); signoff's schematic reader has no isolbox kind, so the schematic cannot carry the device (signoff/pending, iso_well_junction). |
| R4-3 | XBC in its linear region at ss 1.08 V 85 C wcs (-15 mV). | moderate | The booster holds bd there; bias_op prints bd_d1_mv beside ib_headroom_mv; the crossings run (outside CI). |
| R4-4 | The booster output's margin was quoted as Vsd, not Vsd - Vdsat. | minor | bias_op bst_out_headroom_mv (Vsd - Vdsat) at every corner. |
| R4-5 | The booster (1.4-2.2 MHz) was slower than the ripple square's half period. | minor | Tail current doubled, the gate capacitor made 2/1 um: unity gain 9.8-11.7 MHz, 66-68 deg (bench booster); row supply_ripple at every corner. |
| R4-6 | The nmosi rules sit in the kit's optional extra deck. | minor | signoff's DRC runs that deck (its extra.log lists nmosi.b-g, 0 errors) and the FEOL deck with connectivity (NBL.b-f). |
| R4-7 | The kit's full isolbox subcircuit started a transient in a false state. | minor | The junction is a linear capacitor in the simulation view (its reverse bias moves by about 2 % in C over the range). |

The vbn decoupling (cause 4) came after the review, from the first closed-loop run of
revision 4 (3 LSB at 3460 ps, the limit); it was not reviewed as a plan.
