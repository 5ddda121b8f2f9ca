# rx_ampm and rx_ampm_mismatch: attempts

The project's rows `rx_ampm` (one receiver's delay at 100 mV minus at 400 mV peak, in LSB
of the corner, nominal, at most 1 at tt, ss_cold and ff_hot) and `rx_ampm_mismatch` (the
same, signed, over 20 fixed-seed mismatch samples at tt, sigma at most 0.33 LSB), bench
benches/rx_ampm.sp with the settling guard of benches/rx_edges.ctl (the delay at 12.5 ns
within 2 ps of its settled estimate, review W1). Every figure here is schematic (the
receiver and the bias as schematics, the line as its extraction, as the bench runs).
"Scratch" means a one-off deck of one receiver driving the line in the bench's
surroundings (single-ended, 50 ohm, code 0), 28 to 300 ns from .op, each rising edge's
delay printed; "signoff sim" means `signoff sim signoff/davit.toml rx_ampm` with the
corners or samples named.

## Where it stood

Run: signoff sim, --corner tt,ss_cold,ff_hot, 2026-12-22 23:12, and --samples 20 at tt,
23:17-23:23.

| corner | ampm (ps) | LSB (ps) | ampm (LSB) | settle (ps) |
|---|---|---|---|---|
| tt | +9.48 | 18.39 | +0.515 | 0.97 |
| ss_cold | +23.6 | 22.59 | +1.045 | 0.75 |
| ff_hot | no figure | | | guard: 4.32 |

Mismatch: 10 of 20 samples stopped by the guard (2.1 to 7.1 ps, two "not settling").

What the scratch runs showed (2026-12-22 23:15-23:25):

- ff_hot, 100 mV, 250 ns: the delay runs from -133.75 ps (12.5 ns) to -139.6 ps (250 ns)
  and is still moving; the filter's differential voltage (fp - fn, one period's mean) is
  -0.44 mV at 12.5 ns and -0.01 mV at 250 ns. Nominal, the .op null and the switching
  null agree (fp = fn at .op, about 0 at the end): the drift is a start-up offset. The
  first period of S3's square is not balanced (its mean is -64 mV at ff_hot, -42 mV at
  tt: the coupling's transient shortens the first half-waves of a sine that starts at
  0 V), and the filter keeps that charge as an offset that the slow loop removes.
- tt, sample 3, 100 mV, 200 ns: at .op S3's output sits 6.9 mV off balance (the finite
  loop gain holds the offset, not zero); in switching the loop's gain is the clipped
  square's, 2 Vsq / (pi A) (about 3.5 at 100 mV, 0.9 at 400 mV at the gates), not the
  stages' linear gain: the delay drifts from +1.9 to -6.4 ps over 200 ns.
- Lag without the compensating offset (XMX removed, servo of attempt 1): 70.1 (tt), 91.1
  (ss_cold), 52.2 ps (ff_hot); the 3/0.5 um XMX gave a nearly flat 64 / 71 / 68 ps
  against it.

## Attempt 1: a four times slower filter (800 kOhm) and a compensating sink that tracks

- Change (scratch): the servo's resistors 800 kOhm (rhigh 0.5 x 270 um) in place of
  200 kOhm, so the start-up offset (charge / C, about 1 / (R C)) is four times smaller;
  XMX at other geometries on the same vb: 0.78/0.13, 3/0.5, 6.2/2, 6.8/2, 7.4/2, 12/4 um.
- Why the long device: on vb, beside the 1/0.5 um reference diode, a 2 um device's share
  of the reference current rises where vb's overdrive is small (ss, -40 C) and falls at
  ff_hot: 3.54 / 5.40 / 2.70 times the reference at tt / ss_cold / ff_hot against 3.55 /
  3.97 / 3.32 for the 3/0.5 um copy (scratch .op of the two devices at 0.7 V drain,
  2026-12-22 23:59). The lag to cancel grows the same way (52 / 70 / 91 ps at ff_hot /
  tt / ss_cold).
- Runs: scratch, 2026-12-22 23:19-23:31, nominal, tt / ss_cold / ff_hot, 100 and 400 mV.

| XMX (um) | tt (ps) | ss_cold (ps) | ff_hot (ps) |
|---|---|---|---|
| 3/0.5 | +5.8 | +20.2 | -16.2 |
| 0.78/0.13 | +63.8 | +88.8 | +38.1 |
| 6.2/2 | +15.4 | +7.5 | +5.3 |
| 6.8/2 | +8.8 | -3.6 | +0.0 |
| 7.4/2 | +2.3 | -17.6 | -5.4 |
| 12/4 | +6.3 | -24.0 | +1.7 |

- Result: 6.8/2 um puts every corner within 0.5 LSB, and the guard's first step fell
  to 0.1-0.5 ps. Not adopted: the servo's resistors also set the common mode's time
  constant (each filter node sees its coupling capacitor, 1.2 pF, through them), so
  800 kOhm would make start-up about four times slower (rx_startup read 126.5 ns at
  ss_cold with 200 kOhm, and the startup bench ends at 400 ns).

## Attempt 2: a four times larger filter capacitor (8 pF)

- Change (scratch): Cd 8 pF (cmim 73 um square) between fp and fn in place of 2 pF; it
  sits between the two nodes, so the common mode keeps its time constant; XMX 6.8/2 um.
- Run: scratch, 2026-12-22 23:33-23:37, nominal, three corners, 100 and 400 mV, 40 ns.
- Result: ampm +12.8 (tt), +0.4 (ss_cold), +4.3 ps (ff_hot). At ss_cold the delay's
  first step was -2.1 ps at both amplitudes, then flat: the guard would read 2.1 ps.
  Cause: the filter node is now nearly a ground for 160 MHz, so the coupling's fast time
  constant (Rb with the coupling capacitor in series with the filter's) rose from about
  1.5 to 1.8 ns, and its transient at 12.5 ns from about 0.2 to 1 per mille of the
  input's 0.4 A step. Not adopted as it stood.

## Attempt 3: the same with 1.2 kOhm bias resistors (adopted)

- Change (spice/rx.spice): Cd 8 pF; XRP/XRN 1.2 kOhm (rppd 1 x 4.6 um, was 1.6 kOhm), so
  the coupling's time constant is about 1.35 ns (corner near 120 MHz: 0.8 of the input
  and 37 deg of phase advance at 160 MHz, at every amplitude); XMX 6.8/2 um.
- Runs: signoff sim --corner tt,ss_cold,ff_hot --samples 0, 2026-12-22 23:38-23:40. At
  tt and ff_hot the bench stopped in its third run ("code 127: the line's edge was not
  found", below); those two figures come from the same generated decks rerun with that
  run's search for rp starting at 11.4 ns in place of 12.4 ns (nothing else changed),
  23:41.

| corner | d100 (ns) | d400 (ns) | ampm (ps) | LSB (ps) | ampm (LSB) | settle (ps) |
|---|---|---|---|---|---|---|
| tt | -0.1251 | -0.1343 | +9.21 | 18.37 | +0.501 | 0.15 |
| ss_cold | +0.0371 | +0.0405 | -3.42 | 22.46 | -0.152 | 0.73 |
| ff_hot | -0.2696 | -0.2685 | -1.03 | 14.51 | -0.071 | 0.17 |

- Mismatch, tt, 20 samples (the decks that signoff writes for samples 1-20, with the same
  change to the third run; 2026-12-22 23:42-23:45): 16 settled within the guard; the
  signed figure reads +0.41, -0.10, +0.39, +0.45, +0.13, +0.23, +0.43, +0.70, +1.31,
  +0.19, +0.45, +0.54, +0.58, +1.13, +0.64, +0.91 LSB (samples 1-7, 9, 10, 12-15, 18-20):
  sigma 0.36 LSB over those 16 (biased: settled samples only). Samples 8 (steps -0.14
  then -0.24 ps: "not settling"), 11 (3.4 ps), 16 (5.3 ps) and 17 (steps of -0.21 ps
  every 12.5 ns, no end in sight) are stopped by the guard.
- Other rows: rx_startup 44.9 / 163.9 / 7.2 ns at tt / ss_cold / ff_hot (signoff sim of
  bench startup, 2026-12-22 23:50-23:55; was 45 / 126.5 / 13.7 ns).
- Result: rx_ampm met at every corner with at least 0.5 LSB of margin; rx_ampm_mismatch
  still has no figure.

## Attempt 4: less offset to hold (not finished)

- Cause aimed at: under mismatch the receiver's rising edge moves by about
  Vos_eff / (w (A_g + 2 Vsq / pi)), where A_g is the amplitude at the gates, Vsq S3's
  clipped swing and Vos_eff the input offset less the level asymmetry of S3's square
  (I3 dR3 / 2): the finite loop gain in switching leaves a residual that depends on the
  amplitude. At tt that is about 0.95 ps of AM-PM per mV of Vos_eff. A scratch
  diagnostic (2026-12-22 23:46): with an ideal integrating servo in place of the passive
  one (a diagnostic only, not a circuit; seed 17, whose later draws then differ from the
  sample's, since the servo's own devices are gone), the delay at 100 mV drifted 20 ps
  after .op: an integrator by itself does not make the two nulls meet, since the
  switching null is also set by the level asymmetry of S3's square.
- Change (scratch): S2 and S3 pairs 8/0.25 um (were 4/0.13), S3's loads 2 um wide (four
  times the area), XMX 6.8 and 7.6/2 um.
- Run: scratch, 2026-12-22 23:50-23:58, nominal three corners, and samples 10, 17, 18 at
  tt.
- Result: the stages are slower and the lag grows: ampm +35.5 / +36.9 / +19.4 ps (tt /
  ss_cold / ff_hot) with XMX 6.8/2 and +29.5 / +26.7 / +13.5 ps with 7.6/2, so XMX would
  need about 10 um and a new fit of its tracking; the three samples moved from the
  nominal by +9.1 / -12.8 / +6.9 ps against +14.3 / (unsettled) / +11.8 ps in attempt 3:
  about 1.5 times less. Not adopted: a third more lag to cancel at every corner, for a
  spread that would still leave unsettled samples.

## Attempt 5: the compensating sink at L = 1 um, for the crossings (not adopted)

- Cause aimed at: at the crossings (passives against transistors) attempt 3 reads
  -23.76 ps = -1.77 LSB at ss -40 C with bcs passives and +17.2 ps = +1.57 LSB at ff
  85 C 1.32 V with wcs passives (signoff sim of crossings/davit_cross.toml, rx_ampm,
  2026-12-23 00:20-00:22; ss_cold_bcs with the third run's search from 11.4 ns; LSB
  13.46 and 10.93 ps there), where the sink of 3/0.5 um read +6.7 and +9.9 ps (scratch,
  00:16). Vc = Ix R4 with Ix from the constant-gm reference goes as 1 / R, while the lag
  falls with R: the
  resistor corner moves the figure by about 20 ps at either MOS corner, and the long
  sink's tilt centres the MOS corners for the resistor corners that go with them.
- Change (scratch): XMX 4.2, 4.5 and 5.2 um at L = 1 um, halfway in tilt.
- Run: scratch, 2026-12-23 00:18-00:22, nominal.

| XMX (um) | tt | ss_cold | ff_hot | ss -40 C, bcs | ff 85 C 1.32 V, wcs |
|---|---|---|---|---|---|
| 6.8/2 (attempt 3) | +9.2 | -3.4 | -1.0 | -23.9 | +17.2 |
| 4.5/1 | +3.5 | +1.5 | -11.7 | -20.6 | +10.5 |
| 5.2/1 | -10.1 | -21.7 | -24.0 | -49.3 | +1.9 |
| 4.2/1 | +9.1 | | | | |

  (ps, d100 - d400.)
- The other two crossings with attempt 3: +0.363 LSB at ss 85 C 1.08 V wcs (settle
  0.60 ps) and -0.588 LSB at ff 85 C 1.08 V bcs (settle 0.23 ps; third run's search from
  11.4 ns), where the receiver as it stood had no figure (signoff sim of
  crossings/davit_cross.toml, 2026-12-23 00:25-00:27).
- Result: no sink geometry puts both resistor corners of a MOS corner inside 1 LSB there
  (windows of 11-13 ps against a 20-22 ps spread). Not adopted: attempt 3 keeps the
  corners of the rows centred. What would: Ix that goes as 1 / R (a threshold over a
  resistor), so that Vc no longer follows the resistor corner; that is a second
  self-biased reference in the receiver, with its own start-up, for a review.

## Where it stands

rx_ampm: met at tt, ss_cold and ff_hot (attempt 3; not at two of the crossings, attempt
5): 0.501 / -0.152 / -0.071 LSB signed in the clean-clone CI run of 2026-12-23 01:38-02:01
(schematic receiver, extracted line), after benches/rx_ampm.sp's third run was made to
search rp from 1.5 ns before pin's crossing (it searched from 12.4 ns, and rp's edge for
the crossing at 12.5 ns comes before that whenever the receiver's delay is below
-0.1 ns: tt and ff_hot now).

Other figures of attempt 3 (signoff sim, schematic): rx_skew 1.140 LSB, sigma of 20
samples at tt (bench rx, 2026-12-23 00:00-00:07; 1.253 before); ampm_shift 0.484 LSB at
tt (bench dcdl, 2026-12-22 23:58-00:05; 0.466 before), and at the dcdl bench's other
corners -0.68 (ff_hot, 85 C), -0.25 (ff_hot, -40 C), -1.31 (ss_cold, -40 C), -0.78 LSB
(ss_cold, 85 C), signed (00:07-00:12). That bench reads the first clock edge after 7 ns
from .op, where the coupling's and the filter's start-up are not over; its sense
receiver's own 100-to-200 mV change (+10.8 ps at ss_cold -40 C) is not what the 1/A
law makes of rx_ampm's 100-to-400 mV figure there (-3.4 ps, so about +2.3 ps).

rx_ampm_mismatch: no figure (4 of 20 samples unsettled, sigma 0.36 over the other 16).
The passive servo's null in switching differs from its null at .op by the offset that it
holds times the difference of its two loop gains (the stages' linear gain at .op, the
clipped square's 2 Vsq / (pi A_g) in switching), and by the level asymmetry of S3's
square. A slower filter only slows the drift (the guard still sees it, and the reading
is still off); a filter that settles within 12.5 ns would pass most of S3's 160 MHz
square to the gates; more area (attempt 4) shrinks the spread about 1.5 times for a third
more lag. An integrating servo does not make the two nulls meet either (diagnostic
above). The same residual, amplitude-dependent, is most of the sigma. Closing the row
needs a change of architecture (an input offset that is small without a slow loop, e.g.
an auto-zeroed first stage) or of the bench (each receiver started from its switching
state), each for a review.
