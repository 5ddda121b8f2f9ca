# supply_slope: attempts

The project's row `supply_slope` (bench dcdl, figure supply_ps_per_mv: the slope of the
path difference a - b over a 50 mV step inside each corner's supply range, at -40 and
85 C, at code 64 until attempt 3 and the worst of codes 8, 64 and 120 since attempt 4;
limit 0.15 ps/mV in magnitude) is not met at every corner. The dcdl bench
prints the slope of each part (benches/lib/part_times.ctl), so each term is measured:
the two receivers (which work at 200 and 100 mV in use and no longer cancel), the line's
eight stages against the twin's one, and the two output stages. Figures are schematic.

## Attempt 1: the twin loaded as a line stage (adopted)

- Change: the twin is a whole dcdl_stage with bit 6's units connected (spice/dcdl.spice,
  XTW), so the output stages for a and b see the same edges.
- Result (signoff sim of bench dcdl at each corner and temperature, 2026-12-22
  18:35-19:15, schematic, landed receiver and bias): out_a minus out_b within 0.013
  ps/mV at every corner (was the largest term: the unloaded twin fed faster edges to
  b's stage). Left: the receivers' term (-1.14 ps/mV at ss_cold -40 C, +0.11 to +0.19
  elsewhere) and the line's term (+0.46 at ss_cold -40 C, +0.29 at tt -40 C, +0.20 at
  ff_hot -40 C, +0.19 / +0.09 / +0.04 at 85 C). supply_ps_per_mv then: -0.67 (ss_cold
  -40 C), +0.10 (ss_cold 85 C), +0.45 (tt -40 C), +0.28 (tt 85 C), +0.35 (ff_hot
  -40 C), +0.15 (ff_hot 85 C).

## Attempt 2: a regulated input branch for a supply-independent tail current (not built)

- Cause it aimed at: the line's term. A scratch chain of loaded stages
  (build/scratch_line/line.sp, tt -40 C) showed each stage 2.2 ps slower over 50 mV
  because the tail current rises 1.77 % with vdd (its drain is at vdd minus the pair's
  Vgs); with iref trimmed to hold I_tail, the stage did not move (doc/design_notes.md).
- Plan: M1 under a cascode copy of the input device (gate at vdd), iref at the
  cascode's drain, a source follower to vbn (doc/design_review.rst).
- Result: the plan's review (B1-B7, doc/design_review.rst) showed it blocked: no
  follower fits the headroom at both corner ends (I_tail / iref still +7.1 % over the
  range at ff 85 C), and the fixed form (an amplifier holding M1's drain at a tail
  copy's drain, 3-4 pF of compensation) leaves 0.69 % per 50 mV at the differential
  crossing at ss -40 C (about 0.19 ps/mV over seven stages) and crosses near the ripple
  row's 10 MHz. Not built.

## Attempt 3: longer tails (scratch, not adopted)

- Change (scratch only, build/scratch_line/l_*_2.sp): cell tails 96/2 um in place of
  48/1, the bias copies likewise, for a lower output conductance.
- Result (ngspice on the scratch chain, code-64 load, iref fixed): stage delay slope
  0.018 ps/mV at tt -40 C (0.044 with 48/1) and 0.037 ps/mV at ss_cold -40 C (0.064):
  seven stages' term about 0.13 and 0.26 ps/mV, against 0.31 and 0.45. The swing fell to
  0.54 V (out of R5's 0.57-0.70 V window) and would need the mirror re-ratioed; twice
  the tail area. Not adopted: it halves the term without meeting the row, and the line
  is drawn with 48/1 tails.

## Attempt 4: the bias generator's revision 3 (adopted)

- Measured cause: the row read only code 64; copies of bench dcdl at codes 8 and 120 on
  the landed circuit showed the line's own term growing with the code (ss_cold -40 C:
  0.73 ps/mV at code 8, 1.18 at 120; a - b 0.215 / 0.45 / 0.65 at codes 8 / 64 / 120),
  and bias_op showed the cells' tail current following vdd (I_tail / iref +7.2 to +8.6 %
  over 1.08-1.32 V at every corner). A scratch copy of the bias with the swing from a PMOS
  diode and the current still from the mirror turned the line's term to -1.46 ps/mV at
  code 120 (the current's term, uncancelled): the current is the cause of the code-growing
  part.
- Change: spice/bias.spice revision 3 (doc/design_review.rst: plan, review Y1-Y4): the
  replica loop drives vbn and regulates the replica's own current at the switched cell's
  Vds; vbp is a diode of two load fingers at I_b, a cascoded copy of the mirror's input.
- Result (bench dcdl, now at codes 8, 64, 120 behind its settling guard, `signoff sim`,
  extracted line, schematic bias): at ss_cold -40 C (2026-12-23 06:15-06:18) the line's
  term 0.208 / 0.222 / 0.231 ps/mV and a - b -0.168 / -0.169 / -0.093 ps/mV at codes
  8 / 64 / 120; at tt -40 C (06:21-06:28) line -0.105 / -0.097 / -0.057, twin +0.13 to
  +0.16, a - b -0.217 / -0.230 / -0.241; at ff_hot 85 C (scratch copy of the same bias,
  06:07-06:13) a - b -0.061 / -0.100 / -0.131. The code-growing term is gone; the row is
  still missed at the cold corners. What is left, by part: the twin, a stage driven by the
  receiver's CMOS edges, whose tail node falls by about vdd / 2 at each edge and slows by
  about C_tail / (2 I_tail) per volt (+0.13 ps/mV at tt -40 C, +0.39 at ss_cold -40 C);
  the line's first stage is the same, and its seven CML-driven stages speed up with vdd
  at a fixed current and swing (about -0.03 ps/mV each at tt -40 C; their output common
  mode, vdd - swing / 2, rises with vdd and the junctions on the tap nodes lose
  capacitance). The two paths differ by those seven stages.

## Attempt 5: I_b's cascode (scratch, not adopted)

- Measured cause: with revision 3, I_tail / iref still moves 0.68-0.76 % over the range
  (bias_op at every corner, 2026-12-23 06:05-06:07); of that, I_b moves 0.53 % because
  the node under its cascode rises 9 mV over the range (bias_op scratch figures bd_1v08 /
  bd_1v32, tt) and the copy XBN, at M1's 0.22 V, sits near the edge of saturation.
- Changes tried (scratch .op, bias_op at tt and ss_cold): cascode XBC at L = 2 um (I_b
  +0.47 %), XBC 64/1 um (I_b headroom 3.6 mV at ss_cold), M1 and XBN at L = 2 um (I_tail
  / iref +0.64 %), M1 and XBN four times wider (+1.0 %: M1's drain fell to 0.15 V).
- Result: none meets the project's r1_tail_current row (0.5 %) and each costs headroom;
  not adopted. A gain-boosted cascode (an amplifier holding XBN's drain at M1's) would be
  a fourth loop to show stable; not built.

## Attempt 6: the output stages at a quarter of a cell tail (adopted)

- Measured cause: each output stage moved -0.4 to -0.7 ps/mV (landed circuit), its tail
  a twelfth of a cell tail (about 14 uA, o1 slewing near 1.8 V/ns).
- Change: spice/dcdl_out.spice's tail three 4/1 um fingers (a quarter, about 42 uA);
  drawn (layout/dcdl.py, output row pitch 14 um), DRC and LVS clean (signoff run
  signoff/dcdl.toml, 2026-12-23 06:27).
- Result (bench dcdl as in attempt 4): each stage -0.19 to -0.28 ps/mV at tt -40 C and
  ff_hot 85 C; out_a - out_b +0.043 / +0.020 / -0.009 ps/mV at codes 8 / 64 / 120 at tt
  -40 C, +0.037 / +0.002 / -0.031 at ff_hot 85 C, but +0.070 / +0.062 / +0.106 at
  ss_cold -40 C: there the two stages still see different edges (t8 comes from a
  CML-driven stage, the twin's output from a CMOS-driven one), and the 0.05 ps/mV aim is
  missed. Supply current +0.11 mA (3.553 mA at tt, bench idd, `signoff sim`, 06:22).

## Attempt 7: revision 4 (adopted; doc/attempts/supply_shift.md)

- Measured cause: what attempt 4 left, taken apart on the extracted line at tt by
  emulation: the input pairs' body effect (the tail node, their source, rises with vdd),
  the cells' current still moving 0.70 % over the range (I_b's cascode), the tails'
  response to the tail node's dip, and the sense path's kicks on vbn.
- Change: the pairs in isolated p-wells on their tails, I_b's cascode held by a booster,
  vbn decoupled by 3.8 pF (doc/attempts/supply_shift.md, attempt 1).
- Result (bench dcdl, clean-clone CI run of 2026-12-24 06:26-07:03, extracted line,
  schematic bias, rx, pd): the row is met at every corner and temperature, worst -0.144
  ps/mV at tt -40 C and +0.141 at ss_cold -40 C (code 120); doc/budgets.md has every
  part.

## Where it stands

The row is met since revision 4, with little margin at tt -40 C and ss_cold -40 C. At
ss_cold -40 C it is a cancellation: out_a - out_b reads +0.31 ps/mV (out_stage_match on
signoff/pending) against the receivers' -0.06 and the line against the twin.
