# replica_step: attempts

Review R3's cross-check of the replica bench: a 20 mV supply step whose vbp overshoot
should agree with the phase margin that the double injection reads (bench replica,
benches/stability.py: 80.0-83.3 deg over the three corners, CI run of 2026-12-22
21:36-21:54, whole extracted dcdl as vbp's load). It does not agree, and by analysis it
cannot for a loop with this much margin. The bench (benches/replica_step.sp) stays, with
no row; the item stays on signoff/pending. Figures below are from the runs named; bias
schematic, dcdl its extracted layout unless a line says otherwise.

## Attempt 1: vbp's overshoot after the step

- Run: `signoff sim signoff/davit.toml replica_step --corner C`, C = tt, ss_cold,
  ff_hot, 2026-12-22 20:36-20:38.
- Result: vbp overshoots by 4.7-4.9 %, which the second-order formula reads as 65 deg,
  against 80-83 deg by double injection.
- Why it misses: vbp hangs on vdd through the 0.76 pF compensation cmim and the load
  gates, so it jumps with vdd before the loop acts; the step also moves vbn (about 1 mV
  through the tails' gate-drain capacitance), which recovers through the mirror's input
  branch, outside the replica loop. The overshoot is that recovery, not the loop ringing.

## Attempt 2: the loop's own error (replica output minus swing reference)

- Run: the same runs (the bench prints err_* beside vbp_*).
- Result: the error jumps by 3.9-5.7 mV and decays as one exponential, then undershoots
  by about 5 %: err_pm_2nd_order_deg 64. err_decay_mhz 15.5 / 17.5 / 13.3 at tt /
  ss_cold / ff_hot against ugf_mhz 11.9 / 13.6 / 10.1 (same view, same hour).
- Why it misses: the error carries vbn's recovery too (the swing reference follows the
  tails at once, the replica only through the loop).

## Attempt 3: vbn held, to see the loop alone (diagnostic)

- Run: a scratch copy of the tt run with vbn held by 10 nF (a diagnostic, not a circuit;
  dcdl schematic), 2026-12-22 20:14.
- Result: no overshoot of vbp, no undershoot of the error; err_decay_mhz 12.8 against
  ugf_mhz 12.0 (7 % apart).
- Reading: an overdamped loop, as a margin over 76.3 deg must be.

## Analysis: why no step can give the number

For a loop gain T = wn^2 / (s (s + 2 zeta wn)), a step's overshoot is
exp(-pi zeta / sqrt(1 - zeta^2)) for zeta < 1 and zero from zeta = 1, where the margin is
atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)) = 76.3 deg. Every margin above that
gives the same zero overshoot, so a step cannot tell 80 deg from 83 deg or from 90 deg;
the margin that the double injection reads (80-83 deg) is past what a step resolves.
What the step does confirm: the loop does not ring, and with vbn held its error decays at
the crossover frequency (12.8 against 12.0 MHz). With vbn free (the bench as built) the
decay is 1.3 times the crossover, because vbn's own recovery adds to it.

Left open: a row on the decay rate against the crossover would need vbn held, which is
not the circuit; the bench has no row.
