# supply_slope: attempts

The project's row `supply_slope` (bench dcdl, figure supply_ps_per_mv: the slope of the
path difference a - b at code 64 over a 50 mV step inside each corner's supply range, at
-40 and 85 C; limit 0.15 ps/mV in magnitude) is not met at every corner. The dcdl bench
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

## Where it stands

The row is on signoff/pending (supply_slope) with the figures of the last whole run
(README's table). The receiver's redesign for amplitude-to-delay takes the receivers'
term; the line's term is what is left of R1's budget (0.06 ps/mV for the cells) at the
cold corners.
