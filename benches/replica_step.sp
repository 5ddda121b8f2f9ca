* replica_step: the replica-bias loop's response to a 20 mV supply step (davit-delay)
*
* Review R3's cross-check of the replica bench. The replica bench reads the loop's phase
* margin from a double injection at vbp (AC, small signal); this deck steps vdd by +20 mV
* with a 1 ns edge (the ripple bench's edge) at 20 ns and watches the loop settle in a
* transient, with the same load on vbp and vbn as the replica bench: the whole delay
* line `dcdl` (its extracted layout where the configuration gives it one) at code 64 with
* static inputs (rp, sp high; rn, sn low) and a few fF on a, b and clk.
*
* Why the two should agree: for a loop whose gain is T = wn^2 / (s (s + 2 zeta wn)), a
* step disturbance that jumps the loop's error leaves the error decaying as
* exp(-zeta wn t) (cos wd t + (zeta wn / wd) sin wd t), whose undershoot below its final
* value is exp(-pi zeta / sqrt(1 - zeta^2)) of the jump: the same number as a reference
* step's overshoot. zeta from it, and PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) -
* 2 zeta^2)), is the margin that the AC run's phase_margin_deg should come near. The
* figure cannot go past 76.3 deg (zeta = 1, no undershoot): a loop with more margin than
* that shows none, and the deck then prints no PM, only the undershoot and the decay
* time. For a loop with one dominant pole the error decays as exp(-t / tau) with
* 1 / (2 pi tau) near the AC run's unity-gain frequency (err_decay_mhz beside ugf_mhz).
*
* What a supply step is not: vbp itself is a poor signal for this. vbp hangs on vdd
* through the 0.76 pF compensation cmim and the load gates, so it jumps with vdd before
* the loop acts (most of its 22 mV at tt), and vdd also couples into the vbn line
* through the tails' gate-drain capacitance (about 1 mV), which recovers through the
* mirror's input branch, outside the replica loop. Both shape vbp's step; the deck
* prints vbp's overshoot and the PM the second-order formula gives for it
* (vbp_overshoot_pct, vbp_pm_2nd_order_deg) only to show that it is not the loop's.
* The loop's own error, replica output minus its reference (vrep - vref before the bias
* generator's revision 3, vrep - vbp since), carries neither feed-through: it is the
* figure the comparison rests on (err_*).
*
* Figures (all from one transient, 50 ps steps, 300 ns; computed in lib/step_measure.ctl,
* which tests/test_step_measure.py checks on waveforms of known damping):
*   vbp_step_mv         vbp's settled change (280-300 ns mean less its value at 19.9 ns)
*   vbp_overshoot_pct   vbp's largest excursion past its settled value, % of the change
*   vbp_pm_2nd_order_deg  the second-order PM for that overshoot (not the loop's: above)
*   err_peak_mv         the largest error after the step, less its value before it
*   err_undershoot_pct  the lowest error after the peak, below the settled error, % of
*                       (peak - settled)
*   err_pm_2nd_order_deg  the second-order PM for that undershoot (printed only when it
*                       is at least 0.1 %; under it the loop is past zeta = 1)
*   err_decay_ns        time from the peak until the error is 1/e of (peak - settled)
*                       above settled; err_decay_mhz = 1 / (2 pi err_decay_ns)
* A measure that fails stops the deck with no figure after it.
*
* Since revision 3 of the bias generator the loop drives vbn and vbp is a diode's node
* (spice/bias.spice); the replica bench's double injection is at vbn. What follows is
* what this deck showed on revision 2 (vbp the loop's output).
* What it shows (runs of `signoff sim signoff/davit.toml replica_step --corner C`,
* 2026-12-22 20:36-20:38, bias schematic, dcdl from its extracted layout): the step is
* not second-order-like. The error jumps by 3.9-5.7 mV and decays as one exponential,
* err_decay_mhz 15.5 / 17.5 / 13.3 at tt / ss_cold / ff_hot beside the replica bench's
* ugf_mhz 11.9 / 13.6 / 10.1 (same view, same hour). It then undershoots by about 5 %
* (err_pm_2nd_order_deg 64) and vbp overshoots by about 5 % (vbp_pm_2nd_order_deg 65),
* both near 60 ns, against phase_margin_deg 80-83. These are not the loop ringing but
* the vbn line's recovery from the step: vdd moves vbn by about 1 mV through the tails'
* gate-drain capacitance, and the tails' current with it; the swing reference follows
* at once, the replica only through the loop. A scratch copy of the tt run with vbn held
* by 10 nF (a diagnostic, not a circuit; dcdl schematic, 20:14) gave no overshoot of vbp,
* no undershoot of the error and err_decay_mhz 12.8 against ugf_mhz 12.0: an overdamped
* loop, as a phase margin over 76 deg must be. So the supply step confirms the
* unity-gain frequency and that the loop does not ring; it cannot put a number on a
* margin past 76 deg, and the deck holds no row.

Vdd vdd 0 pwl(0 {vdd} 20n {vdd} 21n {vdd+0.02})
* bench reference current, 10 uA into the iref pin
Iref vdd iref 10u
Xb iref vbn vbp vdd 0 bias
* the delay line: ports rp rn sp sn c0..c6 vbn vbp a b clk vdd vss; static inputs and
* code 64 from the supply and ground, as CMOS drivers' levels
XL vdd 0 vdd 0 0 0 0 0 0 0 vdd vbn vbp la lb lclk vdd 0 dcdl
XCla  la   0 cparasitic c=6f
XClb  lb   0 cparasitic c=6f
XClc  lclk 0 cparasitic c=42f
.save v(vdd) v(vbp) v(vbn) v(xb.xcore.vrep)

.control
set num_threads=1
tran 50p 300n
let sig = v(vbp)
let err = v(xb.xcore.vrep) - v(vbp)
.include lib/step_measure.ctl
.endc
.end
