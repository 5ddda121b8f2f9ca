# Design notes

Each design failure met while building davit-delay, with its cause and its fix. Figures
are from schematic simulations (ngspice 45, IHP SG13G2 models) unless a line says
otherwise; "scratch" means a one-off deck run while sizing, not a committed bench.

## Circuits

### Bias: the wide-swing cascode mirror sat in triode
- Seen: with the first 16u/1u cell tails the mirror's input device M1 sat at Vds 0.07 V,
  21 to 77 mV into triode at every corner, not the 0.2 V the wide-swing bias aims at. With
  the 48u/1u tails (vbn 0.31 V at ff_hot) no split of vbn left both M1 and its cascode
  saturated (scratch .op, Rb 10 to 40 um, cascode 2/0.5 to 16/1).
- Cause: at 0.31-0.44 V of vbn there is no room for a cascode below a long-L diode.
- Fix: a simple mirror, M1 diode-connected (3.146u/1u) with a 4.6 kOhm rppd link to the
  vbn line. The ratio error that is left moves I_tail with corner (158/170/180 uA at
  ss_cold/tt/ff_hot); the swing reference's copy follows it, so swing stays I_tail*R.
  This departs from the plan's "wide-swing cascode" and is entered in
  doc/design_review.rst.

### Bias: error amplifier without headroom at ss_cold (R5)
- Seen: the plan's long-L NMOS input pair (8u/2u, inputs at vdd - swing, 0.38 V at
  ss_cold) put its tail node at 48 mV: tail Vds - Vdsat = -140 mV, 3.9 uA of 9 uA.
- Cause: an NMOS pair's common mode vdd - swing is below Vgs + Vdsat at 1.08 V.
- Fix: a PMOS pair with bulk on source (16u/0.5u, ng 4) in a current-mirror OTA (vbp must
  span 0.34 to 0.76 V, past what a five-transistor PMOS OTA reaches). bias_op at tt:
  ea_tail_headroom_mv 121. Unmet outside CI: -15 mV at ss -40 C with bcs passives.

### Bias: the amplifier's bias current fell to 1.2 uA
- Seen: a 1/4 copy of M1 gave the amp 1.2-1.3 uA once the tails grew to 48u/1u (lower vbn).
- Cause: the copy was sized for the old vbn.
- Fix: XEB 1u/1u, 3.2 uA at tt (2.6 ss_cold, 3.7 ff_hot).

### Bias: no room for both devices of the low-voltage cascode at ff_hot
- Seen (the specified low-voltage cascoded mirror, built in revision 2): M1 needs a PSP
  Vdsat of 0.19 V and its cascode Mc at least 0.14 V (any size from 8/0.5 to 40/1 at
  85 C), under a vbn of 0.31 V at ff_hot (bias_op, 2026-12-22 20:03-20:06).
- Cause: vbn is set by the 48/1 tails' current density.
- Fix: the split favours M1, which sets the ratio: M1's Vds is held at 0.22-0.24 V at
  every corner and supply (+30 mV over Vdsat at ff_hot), Mc runs 64 mV into its linear
  region at ff_hot and saturated at tt and ss_cold, and still holds M1's drain.

### Bias: I_tail / iref moves 7.7 % over the supply
- Seen: bias_op itail_over_iref 16.32 / 17.00 / 17.63 at 1.08 / 1.2 / 1.32 V (tt).
- Cause: the cell tails' output conductance at Vds = vdd - Vgs of the pair; vbn does
  not move with vdd. The swing reference's copy follows it (-0.05 %), so R_eff holds,
  but the symmetric load's delay follows the current (the line's term of supply_slope,
  "Supply slope of the paths at ss_cold" below).
- Fix: none in the mirror; a regulated input branch was planned and withdrawn after its
  review (doc/design_review.rst, B1-B7; doc/attempts/supply_slope.md).

### Bias: error-amplifier headroom at ss -40 C with bcs passives
- Seen: -14.6 mV, then 3.6 mV with the new mirror (the PMOS pair's common mode is 0.50 V
  there).
- Fix: tail 32/1, pair 40/0.5: 61 mV (bias_op on the crossing, 2026-12-22 20:07-20:13);
  the phase margin there fell from 72 to 64 deg, 80-84 deg at the corners.

### Bias: start-up at ss_cold after the amplifier change
- Seen: with a 1.7 uA amplifier and the Rb link, vbn and vbp still drifted at 400 ns.
- Cause: slow slew, and vbn recovering through Rb.
- Fix: Rb removed, the amplifier back at 3 uA: bias_ns 211 ns (schematic line).

### Bias: vbp kicked past the start-up bench's 1 % band
- Seen: at ss_cold, with the twin loaded as a line stage, vbp carried 4-5 mV peak-to-peak
  of spikes at 320 MHz against a 3.4 mV band (old and new bias alike).
- Cause: the line's edges couple into vbp through the load gates.
- Fix: the compensation cmim from 0.38 to 0.76 pF: 2.8 mV.

### Bias: a supply step read the replica loop's margin low
- Seen: benches/replica_step.sp's vbp overshoot (4.7-4.9 %) reads 65 deg by the
  second-order formula against 80-83 deg by double injection.
- Cause: the step kicks vbn through the tails' gate-drain capacitance, and vbn recovers
  outside the replica loop; with vbn held by 10 nF (scratch, tt) there was no overshoot
  and the error decayed at 12.8 MHz against a 12.0 MHz crossover.
- Fix: the bench prints the error's decay rate beside the crossover (15.5 / 17.5 /
  13.3 MHz against 11.9 / 13.6 / 10.1 MHz at tt / ss_cold / ff_hot); a step cannot
  resolve a margin above 76 deg, so it has no row.

### Delay cell: tail with negative headroom
- Seen: the first cell left its tail at Vds - Vdsat = -95 mV at ss_cold.
- Cause: a strongly inverted input pair (large Vgs) over a short, narrow tail.
- Fix: pair 12u/0.25 (ng 4) in moderate inversion, tail 48u/1u (ng 12) for a low Vdsat.
  bias_op tail_headroom_mv: 241 (tt), 93.5 (ss_cold), 391 (ff_hot); 74.6 at ss 1.055 V
  (scratch).

### Delay cell: the diode share of the load fell to 23 %
- Seen: after the mirror change the load's diode half carried 23 % of the tail current
  (R5 asks for at least 30 %).
- Cause: the load's bias half was too strong for the new vbp range.
- Fix: loads 7u/0.25 (ng 4). bias_op diode_share_pct 46.4 (tt), 33.5 (ss_cold), 59.2
  (ff_hot). Unmet outside CI: 99.9 % at ff 85 C with wcs passives (the loop saturates)
  and 9.1 % at ss -40 C with bcs passives.

### Delay cell: a larger first pair tripled the delay
- Seen: a 16u/0.35 pair tripled the per-cell delay (scratch).
- Cause: the pair's own gate capacitance loads the previous cell's taps.
- Fix: 12u/0.25; code-0 per-cell delay 128 ps (scratch).

### Receiver: 0.75 ns delay against the plan's 0.4 ns budget (first receiver)
- Seen: rx delay 754 ps at tt (1.31 ns ss_cold, 0.55 ns ff_hot; one receiver, 12 fF loads,
  scratch).
- Cause: the Bazes comparator was gain-bandwidth limited at a 0.1 V/ns input slope.
- Fix: the receiver of revision 2 (below): pin to rp +8 ps at tt, +202 ps at ss_cold
  (signoff sim rx_ampm, 2026-12-22 20:00-21:20, schematic).

### Receiver: the first receiver read amplitude as delay
- Seen: the sense receiver's delay moved -154 ps from 100 to 200 mV at ss_cold 85 C
  (ampm_shift 6.5 LSB; bench dcdl, 2026-12-22 18:45); each receiver's supply slope was
  -5.3 (200 mV) and -4.2 (100 mV) ps/mV at ss_cold -40 C.
- Cause: a single gain-bandwidth-limited stage that saturates between crossings, and an
  input offset that moves a sine's crossing by Vos / (2 pi f A).
- Fix: revision 2 (doc/design_review.rst): current-mode stages, an offset servo, a
  built-in compensating offset. Its supply slope changes by at most 0.03 ps/mV from 100
  to 200 mV at every corner (scratch, 50 mV steps).

### Receiver: a PMOS gain chain was too weak
- Seen: PMOS at L >= 0.25 um gave gm/Id of 5-7 and Vsg 0.63-0.85 V at 10 uA/um: stage
  gains 1.8 and 0.95, 1.27 ns of delay, 31 % duty (scratch).
- Fix: NMOS current-mode stages with rppd loads.

### Receiver: offset by area alone was too slow
- Seen: sigma(Vos) = 0.6 mV needs about 84 um2 in the first pair (3.9 mV um for the
  kit's NMOS): about 130 ps of output time constant, over 1 LSB of amplitude term.
- Fix: a passive servo holds the first three stages' offset.

### Receiver: the CMOS conversion carries most of the amplitude term
- Seen: with three or four current-mode stages the amplitude term stayed 56-88 ps at tt,
  about 48 ps of it in the five-transistor converter and the inverters (scratch).
- Fix: a built-in offset after the servo point (a 45 uA sink on S4's negative output),
  which moves the crossing by Vc / (2 pi f A), the same 1/A law, the other way.
- Left: it gives a nearly constant 60-68 ps where the lag is 48.5 (ff_hot), 67.7 (tt) and
  89 ps (ss_cold): rx_ampm 0.53 LSB at tt, 1.08 at ss_cold (missed), over-compensated at
  ff_hot (about -0.85 LSB, scratch). Fixed below.

### Receiver: the compensating offset did not follow the lag
- Seen: rx_ampm +1.045 LSB at ss_cold (signoff sim, 2026-12-22 23:12); with the servo
  slowed, +5.8 / +20.2 / -16.2 ps at tt / ss_cold / ff_hot against a lag of 70 / 91 /
  52 ps (scratch, doc/attempts/rx_ampm.md).
- Cause: the 3/0.5 um sink copies the reference diode (1/0.5 um) at nearly a fixed ratio
  (3.6 / 4.0 / 3.3 at tt / ss_cold / ff_hot), so its voltage at a4 follows the constant-gm
  current times the loads (0.21 / 0.16 / 0.26 V), smallest where the converters are
  slowest.
- Fix: a 6.8/2 um sink on the same vb: its share of the reference is 3.5 / 5.4 / 2.7, so
  Vc at a4 holds 0.21-0.22 V at every corner; rx_ampm +0.50 / -0.15 / -0.07 LSB (signoff
  sim, 2026-12-22 23:38-23:41, schematic; doc/attempts/rx_ampm.md, attempt 3).

### Receiver: a shared bias node carried the converters' kick into the servo
- Seen: the servo's switching null moved 10 ps from its .op null at ss_cold.
- Cause: one undecoupled bias node for every tail; the converters' 160 MHz kick made the
  first stages' clip levels differ by 3 %.
- Fix: a separate diode for S1-S3 and 0.6 pF of cmim on both bias nodes: the offset at
  S3's output fell from -4 mV to 0.13 mV.

### Receiver: the servo's null moves at ff_hot and under mismatch (open under mismatch)
- Seen: switching null against .op null 5 ps at ff_hot and 100 mV, up to 19 ps under
  mismatch at tt (bench rx_ampm's settling guard, 2 ps): rx_ampm unmeasured at ff_hot and
  rx_ampm_mismatch failing.
- Cause, nominal (ff_hot): not the null. The first period of S3's square after the sine
  starts is unbalanced (-64 mV mean at ff_hot: the coupling's transient shortens the first
  half-waves), and the 2 pF filter kept it as 0.44 mV across fp-fn at 12.5 ns, which the
  slow loop removes over hundreds of ns (scratch, 250 ns).
- Cause, mismatch: the passive servo's loop gain is the stages' linear gain at .op and
  the clipped square's 2 Vsq / (pi A) in switching (about 3.5 at 100 mV, 0.9 at 400 mV),
  so the offset it holds is split differently in the two states; the level asymmetry of
  S3's square (its load mismatch) moves the switching null again. The same residual
  depends on the amplitude, and is most of rx_ampm_mismatch's sigma.
- Fix, nominal: 8 pF in place of 2 pF between fp and fn (the start-up offset four times
  smaller), and 1.2 kOhm bias resistors so that the coupling's transient is gone by
  12.5 ns: the guard reads 0.15 / 0.73 / 0.17 ps at tt / ss_cold / ff_hot.
- Left: 4 of 20 mismatch samples at tt still moving past the guard (signoff sim decks,
  2026-12-22 23:42-23:45); a slower filter only slows that drift. Not fixed: the cure
  changes the architecture (doc/attempts/rx_ampm.md).

### Receiver: a larger servo capacitor slowed the coupling's transient
- Seen: with 8 pF between fp and fn the delay at ss_cold moved -2.1 ps from the edge at
  12.5 ns to the next, at both amplitudes (scratch).
- Cause: the filter node becomes a ground for 160 MHz, so the coupling's time constant
  (Rb with the coupling capacitor in series with the filter's) rose from about 1.5 to
  1.8 ns.
- Fix: bias resistors 1.2 kOhm in place of 1.6 kOhm (about 1.35 ns; 37 deg of phase
  advance at 160 MHz in place of 27).

### Receiver: the compensating offset follows the resistor corner (open)
- Seen: rx_ampm -1.77 LSB at ss -40 C with bcs passives and +1.57 LSB at ff 85 C 1.32 V
  with wcs passives (signoff sim of crossings/davit_cross.toml, 2026-12-23 00:20-00:22),
  where the rows' corners read -0.15 and -0.07 LSB.
- Cause: Vc = Ix R4 with Ix from the constant-gm reference goes as 1 / R, and the lag
  falls as R falls: the resistor corner moves the figure by 20-22 ps at either MOS
  corner, against 11-13 ps LSBs there. The long sink centres each MOS corner for the
  resistor corner that goes with it; a shorter one (4.2-5.2/1 um, scratch) trades the
  rows' margin for the crossings without closing them.
- Fix: none (doc/attempts/rx_ampm.md, attempt 5): it needs Ix that goes as 1 / R.

### The rx_ampm bench's LSB run looked for the receiver's edge from 12.4 ns
- Seen: "rx_ampm: code 127: the line's edge was not found" at tt and ff_hot with the
  receiver of 2026-12-22 23:38, and at ff_hot with the receiver before it once its
  settling guard was lifted in a copy of the deck (2026-12-22 23:58).
- Cause: the third run searches rp's rising edge from 12.4 ns; when the receiver's delay
  is below -0.1 ns (its coupling's phase advance: -0.13 ns at ff_hot before, -0.13 / -0.27
  ns at tt / ff_hot now) that edge belongs to the crossing at 18.75 ns, and its code-127
  delay ends after the 20 ns run.
- Fix: benches/rx_ampm.sp finds pin's rising zero crossing after 12.4 ns and searches rp
  from 1.5 ns before it, as rx_edges.ctl does, in both line-delay runs. rx_ampm then read
  0.50 / 0.15 / 0.07 LSB (signed +0.50 / -0.15 / -0.07) at tt / ss_cold / ff_hot (CI run
  of a clean clone, 2026-12-23 01:38-02:01, schematic receiver, extracted line).

### The receiver's edge comes before the bench clock's crossing
- Seen: the dcdl bench stopped with "part_times: an edge was not found".
- Cause: the new receiver's coupling advances the phase 27 deg: its edge comes -0.14 ns
  (ff_hot) to +0.2 ns (ss_cold) from its pin, before the 0.2 ns after the clock's
  crossing where the benches looked for it.
- Fix: benches/lib/part_times.ctl and calibrate.ctl look for rp and sp from 1.5 ns before
  the crossing (a test places rp before it).

## Layout

### Switched-node parasitic over budget
- Seen: with the cmim's Metal5 bottom plate on the switched node, its extracted wiring
  was 1.4-3.0 fF a unit against R4's 0.6 fF budget (signoff extract, while drawing).
- Cause: Metal5 to substrate, and plate-to-plate coupling across 0.25 um gaps (5.5 fF
  between neighbouring stages' columns).
- Fix: plates swapped (spice/dcdl_bank.spice: the bottom plate on the tap node, the top
  plate through a TopMetal1 strap per bank is the switched node; the kit's cap_cmim is
  symmetric but for 55 mOhm); neighbouring columns 2.25 um apart. Left: 0.45 fF a unit in
  banks of 8, 0.54 in banks of 4, 0.72 in banks of 2, 1.2-1.4 in single units, before the
  switch junction.

### Differential coupling of the cell outputs
- Seen: outp and outn 0.3 um apart coupled 8 fF a node, doubled by the differential swing.
- Fix: 1.6 um apart with vbp between them, inp and inn 1 um apart: 3.2 fF (signoff extract
  while drawing, 2026-12-22, Magic's netlist).

### The tap nodes carry more wiring than estimated (not fixed)
- Seen: about 28 fF of wiring on each tap node (9.3 fF of it plate to substrate) against
  the schematic's 5 fF estimate; the extracted line's delay at code 127 is 5.31 ns at
  ss_cold -40 C, 0.44 ns inside the 5.75 ns that the loop's timing allows (a new code
  must reach the switches before the next reference edge enters the line), against
  about 3.9 ns planned.
- Fix: none yet; the span rows are met (dcdl.toml) and the margin is recorded.

### The span bench measured the wrong edge
- Seen: the first span run read -3.6 ns at ss_cold -40 C.
- Cause: it took a's first edge after 12 ns, which at code 127 (5.2 ns of delay) belonged
  to the reference period before.
- Fix: benches/dcdl_span.sp measures a's edge after rp's (lib/line_span.ctl). A delay
  past one period (6.25 ns) would still read one period short, not fail: a's next edge
  is then the one of rp's edge before (tests/cases/line_span_fake.sp, 7.5 ns of delay,
  reads 1.25 ns). One run cannot tell the two apart; at code 127, ss_cold -40 C, the
  line's 5.2-5.3 ns (here and under "Logic flow") is about 1 ns inside the period.

### Build slips that DRC and LVS found
- The kit's ntap1 PCell broke the nBuLay spacing rule and sat off grid: the taps are drawn
  by the script. The output row's vss rail stopped short of its strap (signoff: a device
  reaching vss only through the substrate): lengthened. A dummy pair's gate floated: its
  tie lengthened.

### Magic's extraction simulated at half speed
- Seen: bench dcdl at tt on Magic's netlist took 2-2.5 times the CPU of the schematic
  (signoff sim, 2026-12-22 19:28-19:35); one 20 ns transient of the whole top: 20.5 s on
  Magic's netlist, 10.8 s on the merged one, 10.1 s on the schematic (ngspice, tt,
  build/mine/ext_t, 2026-12-22 20:25).
- Cause: Magic writes each finger as its own transistor (a cell's 48/1 tail is twelve
  PSP devices) and keeps the layout's dummies: 669 transistors against 257.
- Fix: layout/merge_extracted.py merges the fingers of each transistor (same nets and
  length: w summed, ng counted, junction areas summed on their nets) and leaves out
  devices with every terminal on a rail; all of Magic's capacitors stay. Both
  configurations simulate that netlist (`extracted`), which signoff checks against the
  schematic and Magic's capacitance; signoff/dcdl.toml passed on it (2026-12-22 20:36).

## Benches and tools

### Icarus d_cosim runs only once a deck
- Seen: after `reset` the Icarus view stops with "This VVP simulation has already run".
- Cause: the vvp image cannot be restarted inside one ngspice process.
- Fix: the loop benches use a Verilator view of the same RTL (ngspice's vlnggen,
  build/logic/davit_logic_vl.so); the Icarus view stays for the netlist tests.

### Verilator state survives a reset
- Seen: the first loop run read code 0 in the code-64 calibration, set the sensor wrong,
  and the code fell from 63 to 52.
- Cause: the Verilator library stays loaded across `reset`, and d_cosim passes only
  changes, so an output that did not change was never driven again.
- Fix: an input `resync`, pulsed inside the wrapper at the start of each run (outputs
  inverted while it is high), so every output changes once. tests/test_logic_vl.py holds
  the override at 0, 127, 64, 1, 64 in five runs and reads each back.

### Vectors of an earlier plot are invisible
- Seen: calibration figures vanished in the next run of a deck.
- Cause: each `tran` makes a new plot; a `let` vector of an earlier one is not seen.
- Fix: values are carried as `set` variables (`set x = "$&vec"`, used as `$x`).
- Met again (revision 2): the dcdl bench's supply step read 25 mV instead of 50 mV at tt
  (signoff sim dcdl --corner tt --at temp=-40, 2026-12-22 18:55): the step's ends were
  vectors of run 3's plot, unseen after the low end's run, so the high end ran at the
  corner's vdd. They are `set` variables now, and the deck stops when the step is under
  40 mV.

### A failed measurement left a stale figure
- Seen: with the node late missing, the bisection deck printed dt_turn = -29.998 ps
  (tests/cases/bisect_nolate.sp, ngspice, 2026-12-22 19:10); ngspice goes on after a
  failed `let`, and a `set` variable keeps its old value, so a figure can come from an
  earlier run.
- Fix: every measured value starts at -1 and is checked (lib/part_times.ctl,
  bisect_dt.ctl, calibrate.ctl, calibrate_code.ctl, lock_mean.ctl, and the parts that
  took the top-level benches' inline figures: rx_skew.ctl, carry_dnl.ctl, line_span.ctl,
  stick_codes.ctl, update_current.ctl, bias_settle.ctl, rx_toggle.ctl); a failure prints
  an ERROR line and quits with status 1, and the tests feed each a missing or garbled
  input.

### `>` in `let` is a redirect
- Seen: `let f = a > b` wrote a file named `b`.
- Cause: `>` and `<` are output redirection in ngspice's control language.
- Fix: `gt` and `lt` inside `let`.

### Include paths
- Seen: a deck's `.include` of a shared part failed under signoff.
- Cause: an include inside an included file is resolved from that file's folder.
- Fix: files in benches/lib include their siblings by bare name.

### The loop bench was too slow
- Seen: 8 min 23 s for the loop at tt with three calibration runs and 12 updates.
- Cause: about 10 ms of CPU a time point; the 20 ps largest step set the time points.
- Fix: one calibration run at the called-for code, 10 updates, and a 50 ps largest step in
  the loop benches (codes are read against a calibration made with the same step). The
  dcdl bench keeps 20 ps: at code 64, a - b moved 2.5 ps from 10 to 20 ps of step and
  9 ps from 10 to 50 ps (scratch).

### The ripple bench ran over the 8 minutes a run may take
- Seen: ripple at ss_cold took 9.2 and 8.0 min in the two clean-clone CI runs of
  2026-12-22, and 8.3 min of CPU alone (signoff sim, 2026-12-22 23:42-23:51, with about
  four other runs on the machine); its 12 updates are the specification's.
- Cause: not the time points. The 650 ns run took 24,773 accepted and 7,350 rejected
  points (26 ps apart on average: the truncation error, not the 50 ps largest step, sets
  them; 100 ps of largest step took 469 s against 422 s); of its 422 s of analysis,
  212 s loaded the devices and 184 s factored the matrix with Sparse 1.3 (ngspice
  rusage, scratch copy of that run's deck).
- Fix: the deck selects KLU (.option klu): factoring 15 s, 4.5 min in all (signoff sim,
  2026-12-23 00:19-00:24, same machine). Same tolerances and step control, the same 12
  codes and figure (1 LSB) at ss_cold, tt and ff_hot. Over the first 100 edges, a - b at
  the arbiter moved by at most 1.3 ps at ss_cold (sensor delay set 0.07 ps apart) and
  3.5 ps at tt, where the calibration set the sensor delay 1.37 ps apart: 2.1 ps from
  each run's own calibration, 0.12 LSB (scratch copies, 00:05-00:37). Sparse's factor
  time depends on the corner (18 s at tt, 184 s at ss_cold); KLU's does not (14-15 s).

### The delay line's first period after a code change is off
- Seen: with each code held one period and that period measured, the carry DNLs at tt
  (no mismatch) moved by up to 0.39 LSB against holding two periods and measuring the
  second (scratch runs of benches/make_dnl_deck.py's deck with HOLD = 1 and 2).
- Cause: not isolated; the switched units' plates and the tap nodes take longer than the
  1.25 ns between the code change and the next edge's entry to settle.
- Fix: the DNL bench holds each code two periods. The loop decides in period 7 of each
  block, 6 periods after the code changed.
  Whether the second period has fully settled was not checked (a hold of three periods
  was not run).

### A short override sequence did not reach the saturation case
- Seen: bench override_stick with the override at 127 until 20 ns and the release at
  25 ns (ss_cold): the code rose from 0 at the first update (1, 2, ... 9), so late was not
  held at 1; with 127 until 30 ns and the release at 40 ns the code stayed at 0 for seven
  updates and the eighth loaded 64.
- Cause: not isolated; the first decisions after the operating point (a 1 LSB difference
  at the arbiter) did not settle late at 1 in the shorter sequence.
- Fix: the bench keeps the longer sequence.

### The receivers' coupling networks settle for about 40 ns
- Seen: the DNL bench's first carry (16) read 0.13 LSB lower with its sequence starting
  after 2 periods than after 6 (tt, no mismatch, scratch); later carries agreed within
  0.03 LSB.
- Cause: each receiver's input coupling (0.6 pF into about 26 kOhm, 16 ns) starts from
  the operating point with the sine at zero and needs a few time constants to reach its
  steady phase; until then the receiver's delay drifts by a few ps.
- Fix: the DNL sequence starts after 5 periods; the rx bench measures after 37.6 ns. The
  loop benches calibrate at 12.5 ns, inside that drift: the reference and sense receivers
  drift alike but 1.4 ns apart (the sensor delay), an estimated 2-3 ps (0.1-0.15 LSB) on the
  calibrated sensor delay; not measured.

### Supply slope of the paths at ss_cold
- Seen: bench dcdl in the CI run of 2026-12-22 12:55 (schematic): supply_ps_per_mv 1.021
  at ss_cold -40 C and 0.465 at 85 C, 0.249 at tt -40 C, against the 0.15 goal (R1); met
  at tt and ff_hot at 85 C. Each path alone moved -5.5 (a) and -6.5 (b) ps/mV at
  ss_cold -40 C: the figure rested on the cancellation of two large terms.
- Cause, measured part by part (the dcdl bench now follows one edge through each part,
  benches/lib/part_times.ctl; runs of `signoff sim signoff/davit.toml dcdl` at each
  corner and temperature, 2026-12-22 18:35-19:15, schematic, at the amplitudes in use:
  reference 200 mV, sense 100 mV peak): three terms.
  1. The output stages. The twin cell's outputs carried none of the array's load, so
     the stage for b saw faster edges than the stage for a. With the twin a whole stage
     loaded as the line's stages are at mid-code (spice/dcdl.spice, XTW), the two
     stages move alike: -0.680 and -0.685 ps/mV at ss_cold -40 C, within 0.013 ps/mV
     at every corner. Fixed.
  2. The receivers, which no longer cancel at unequal amplitudes: reference minus sense
     receiver -1.14 ps/mV at ss_cold -40 C, +0.18 at tt -40 C (each receiver -0.5 to
     -5.3 ps/mV by itself). The receiver's redesign for AM-PM takes this (below).
  3. The line's own stages: rp to t8 +0.52 ps/mV at ss_cold -40 C, +0.29 at tt -40 C,
     +0.20 at ff_hot -40 C, +0.19 / +0.10 / +0.05 at 85 C, against 0.00-0.06 for the
     twin: seven stages more. A scratch chain of loaded stages at tt -40 C
     (build/scratch_line, code-64 load) gave 301.3 ps a stage at 1.175 V and 303.5 ps at
     1.225 V: the tail current rises 1.77 % over the 50 mV (its drain is at vdd minus the
     pair's Vgs) and the swing reference follows it (+1.71 %), so R_eff = swing / I is
     held as R1 planned, but the symmetric load's delay grows as about I^0.4 at a fixed
     R_eff. With iref trimmed so that I_tail is the same at 1.225 V, the stage read
     301.4 ps: the tail current's supply dependence is the whole cause.
- Fix: 1 done; 2 in the receiver; 3 needs a tail current that does not follow vdd
  (doc/design_review.rst, "Plan: the bias generator's input branch").

### The Icarus view failed in a checkout with capitals in its path
- Seen: the CI run of a clean clone in /tmp/ci.JKFS (2026-12-22 14:16) failed in
  tests/test_logic_netlists.py: "/tmp/ci.jkfs/build/logic/davit_logic.vvp: Unable to open
  input file". The run before it, in a lowercase path, passed.
- Cause: ngspice lowercases the strings in d_cosim's sim_args (not the simulation=
  string, so the Verilator view of the loop benches is not hit).
- Fix: the test copies the Icarus image beside its deck and names it by a relative,
  lowercase path. A clone in a path with capitals passed the file (20 tests).

### The rx skew paired edges from one fixed time
- Seen: a scratch run of benches/rx.sp at ff_hot under mismatch read skew_ps -6227.7 for
  a skew of about +22 ps.
- Cause: each receiver's edge was its first rise after 37.6 ns. At ff_hot the receivers'
  edges fall near 37.6 ns; with rp's just before it and sp's just after, the pair was
  one period apart.
- Fix: lib/rx_skew.ctl takes each sp edge as the first rise after its rp edge less half
  a period, and fails when none is within half a period. tests/cases/rx_skew_fake.sp
  places the edges on both sides of 37.6 ns (the old pairing read -6228 and +6230 ps
  there for +22 and -20 ps).

### The start-up bench's receiver figure passed a dead receiver
- Seen: through the start-up bench's inline measurement, tests/cases/startup_fake.sp
  read rx_ns 900 for a receiver that never rose and 289.5 for one never at 50 % duty,
  both inside the row's 1000 ns; with early glitches in rp (extra rises) it read 50 ns
  for 101.4 and 93.75 for 150. The bench itself read 43.44 ns at tt (`signoff sim
  signoff/davit.toml startup --corner tt`, 2026-12-23 00:05): sp's last bad period
  (duty 62.5 %) ended at 144.86 ns, and rp's, which ended at 143.44 ns, replaced it.
- Cause: under 12 rises set a stand-in of 1 us, not a failure; the receivers had no end
  guard (the bias had one); both receivers were walked on one rise index up to the
  smaller count, and a bad period of rp replaced the latest one without a comparison.
- Fix: lib/rx_toggle.ctl walks each receiver on its own count of rises, keeps the latest
  bad period of either, and fails on under 12 rises, a missing edge, or a bad period
  within 50 ns of the end of the run. At tt it reads 44.86 ns (00:11, same circuit).

## Logic flow

### Setup missed by 50 ps on the code outputs with a 1.0 ns budget
- Seen: the first routed run (flow/run.sh, ORFS on ihp-sg13g2, slow Liberty 1.08 V 125 C,
  5 % derate) gave -0.048 ns of setup slack, acc[4] to code[4]: 0.34 ns of clock tree,
  0.35 ns clock-to-Q, 0.18 ns of inverter and o21ai (the override mux), 0.18 ns of the
  flow's port buffer, 1.05 ns against an output budget of 1.0 ns after clk.
- Cause: the 1.0 ns was picked, not derived. The code's real budget is the time before
  the next reference edge enters the line: T - D = 6.25 - 3.9 = 2.35 ns at the slow
  corner (architecture's D at code 127), less the switch drivers' settling.
- Fix: flow/constraints.sdc gives the code 2.0 ns after clk at the port. The routed run
  reads 0.73 ns of setup slack at the slow corner, on the same outputs (1.27 ns of
  arrival: the flow sizes less once the path has room). Open: the extracted line's
  5.31 ns at code 127, ss_cold -40 C ("The tap nodes carry more wiring than estimated",
  above) leaves 0.94 ns, less than this arrival at the slow Liberty corner; only the first
  edges of a block would see a settling array, and only period 7's decision is used.

### The flow reports slack over both corners at once
- Seen: the finish step's metrics (6_report.json) and 6_finish.rpt give one worst setup
  and one worst hold slack over the slow and fast corners together, and this OpenROAD's
  report_worst_slack takes no corner.
- Cause: OpenSTA here names corners scenes; the flow's reports do not split them.
- Fix: flow/corner_slack.tcl, run inside the final report's own OpenROAD process
  (POST_FINAL_REPORT_TCL, after OpenRCX), writes each corner's worst setup and hold slack
  (sta::worst_slack_scene) to 6_corner_slack.rpt; flow/flow_figures.py takes the worst of
  the two corners for each check and names the corner that binds. Its figures agree with
  the flow's own metrics (0.7277 and 0.1693 ns).

## Model

### The model's mean locked code followed its table's superposition error
- Seen: bench model (`signoff sim signoff/davit.toml model`, 2026-12-22 23:41-23:50,
  extracted line, schematic receivers) gave agreement_lsb 1.11 at ss_cold and 1.39 at
  ff_hot: the model's mean 70.61 and 70.89 against the transistors' 69.5.
- Cause: the table from bit weights (each weight measured alone from code 0) misses the
  line where several bits are on: at code 70 by -0.66 LSB at ss_cold (table_check_lsb
  at 63 and 127: 0.84 and 1.02 LSB at ss_cold and ff_hot). The sensor sits on code 70, so
  the table's error there moved the model's lock by about a code.
- Fix: the table is anchored at the calibration code, which the line run measures
  (model/davit_model.py, anchored_table); model_mean_code_table, the unanchored figure,
  is printed beside it. And the model's sensor delay is the one the transistors' lock
  used (its own calibration), not the line run's: the two differ by the receivers'
  settling between their measurement times. Then agreement_lsb 0.44 at ss_cold
  (2026-12-22 23:52-23:57).

### A d_cosim that failed to load ran the loop with no logic, silently
- Seen: the model's first line run read a - b of -82 ps at every override code.
- Cause: the logic's netlist names its Verilator build as $ROOT/build/logic/..., which
  signoff fills in its own decks but not in a command's; ngspice printed "d_cosim failed
  to load" as a message, not an error, and went on with the code outputs at their
  initial values.
- Fix: model/blocks.py writes a copy with $ROOT filled into the run folder, and a run
  whose log holds "failed to load", "Cannot open", "Error", "ERROR" or a transient
  operating point fails (tests/test_model_runs.py).

### A second operating point in one deck fell back to a transient one at ss_cold
- Seen: the model's first supply/amplitude deck (three runs with alterparam and reset)
  logged "Transient op" at ss_cold -40 C; the figure was plausible (1402.98 against
  1403.11 ps from a run of its own), but latches may start metastable after one.
- Cause: the second case's operating point (the sense pad taken out) did not converge by
  gmin or source stepping from the state the first run left; alone it converges.
- Fix: each case is its own ngspice run (model/blocks.py, aux_deck).

### A receiver skew read one period off
- Seen: two of eight mismatch samples at ff_hot read -6227.7 and -6240.3 ps of skew.
- Cause: each output's edge was the first after a fixed time; with a skew of about
  +22 ps the reference edge fell just before that time and the sense edge just after,
  so the reference edge of the next period was paired with it.
- Fix: the sense edge is the first after half a period before its reference edge
  (model/blocks.py, skew_deck); benches/rx.sp does the same through lib/rx_skew.ctl
  (below).

### A planted arbiter slip that the model's rows do not catch
- Seen: with the arbiter's precharge device XPYA at L = 13 um (tests/cases/
  fault_circuit_pd_precharge_l.patch, in a copy of the project), bench model at tt
  (2026-12-23 00:05-00:09) read the transistors' mean code 67.5 (69.5 without the slip),
  the model's 68.1: agreement_lsb 0.60, code_sigma 0.69, both rows met. The bit-weight
  table missed the line by -7.3 LSB (table_check_lsb) and by -2.9 LSB at code 70.
- Cause: the slip's gate loads input a by an amount that follows the arbiter's state, and
  the model's line run, anchored at the calibration code, measures the line with that
  load: the model follows the shifted lock instead of flagging it. The model's rows hold
  the model against the transistors, not the lock against the sensor.
- What covers it: the loop bench (lock_typical: 2.5 LSB, settle: 99 updates, scratch run
  of the same copy, 00:11-00:15): it is a [[fault]] of signoff/davit.toml with that row.
  The planted fault that must move a model figure is a different slip (see
  signoff/davit.toml's faults).

### KLU's operating point fell back to a transient one at ss_cold
- Seen: in the clean-clone CI run of 2026-12-23 00:53-01:15 signoff noted that bench
  ripple's operating point at ss_cold "converged only by ngspice's transient fallback";
  the model's supply/amplitude deck with KLU did the same in a signoff sim at ss_cold
  (00:45).
- Cause: with KLU, gmin and source stepping both failed on the whole top at ss_cold
  -40 C (op-only copies of the ripple deck; Sparse converges there by source stepping).
- Fix: rshunt=1e12 (1 TOhm from every node to ground) beside KLU in ripple, loop,
  override_stick and the model's line, lock and skew decks: the op-only copy converges by
  gmin stepping; the model's aux decks keep Sparse. The next two clean-clone runs
  (01:38-02:01, 02:12-02:33) logged no transient operating point and read the same
  figures as each other.

### The flow stopped under `make test`
- Seen: in the clean-clone CI run of 2026-12-23 00:53-01:15 bench flow exited with 3:
  ORFS's make stopped with "No rule to make target ...2_1_floorplan.sdc" and "Waiting
  for unfinished jobs"; run alone (`signoff sim signoff/davit.toml flow`) it routed.
- Cause: flow/run.sh ran under `make test`'s `$(MAKE) -j2`, and ORFS's own make took the
  calling make's jobserver flags from MAKEFLAGS.
- Fix: flow/run.sh runs ORFS's make with MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES
  taken out of its environment; `make -j2 flow` then routed (setup 0.728 ns, hold
  0.169 ns, 0 violations), and so did the next two clean-clone CI runs.

### Bench rx reads its second skew edge after its code step (open)
- Seen: with the receiver of 2026-12-22 23:38, rp rises at about 37.4 ns, just before the
  37.6 ns from which lib/rx_skew.ctl takes rp's edges: the two edges read are at about
  43.6 and 49.9 ns, and the second comes after the override's step to code 127 at 45 ns
  (found while moving the measurement into lib/rx_skew.ctl, signoff sim at tt,
  2026-12-23 00:00).
- Cause: the receiver's delay moved by about -0.2 ns (its coupling's phase advance), and
  the deck's fixed times were set for the receiver before it.
- Fix: none yet; the second pair is read with the line at code 127 (rp's load moves
  only through the first stage's Miller capacitance). On signoff/pending (rx_skew_timing).

## Revision 3: the bias generator, the output stages and bench dcdl

### The swing followed the rppd corner, the load's reach the PMOS corner
- Seen: at ff, 1.32 V, 85 C with wcs passives the replica loop sat at its rail (vbp
  1.059 V, the diode half 98.99 % of the current) and at ss, 1.08 V, -40 C with bcs
  passives the diode half carried 12.88 % (bench bias_op in signoff/splits.toml,
  `signoff sim`, 2026-12-23 05:30, schematic bias); the span at the ff split was 1.24 ns.
- Cause: the swing target 17 iref R moved with the rppd corner while what a symmetric load
  can reach at a given current moves with the PMOS corner, two spreads wider together than
  R5's window.
- Fix: spice/bias.spice revision 3 (doc/design_review.rst, plan and review Y1-Y4): vbp is
  a diode of two load fingers at I_b, the loop drives vbn, the swing is the load's own Vsg;
  the diode half carries 48.6-49.1 % at the five corners, the span at the splits 2.13 ns
  worst (`signoff run signoff/splits.toml`, 2026-12-23 06:26, extracted line).

### The line's supply term grew with the code
- Seen: slope_line_ps_per_mv at ss_cold -40 C 0.73 at code 8 and 1.18 at code 120
  (copies of bench dcdl at those codes, 2026-12-23 05:31, extracted line, landed bias).
- Cause: the cells' tail current followed vdd through the tails' output conductance
  (I_tail / iref +7.2 to +8.6 % over 1.08-1.32 V at every corner, bias_op); the swing
  I_tail R followed it, but the delay did not stay at R C (it rose with the current).
- Fix: the loop regulates the replica's own current at the switched cell's Vds: the same
  copy of bench dcdl with revision 3's bias read 0.211 / 0.219 ps/mV at codes 8 / 120
  (2026-12-23 05:44); I_tail / iref now moves 0.68-0.76 % over the range (I_b's cascode,
  doc/attempts/supply_slope.md attempt 5).

### The error amplifier's offset followed vdd
- Seen: with vbn as the amplifier's output the loop error moved from -3.2 to -5.3 mV
  between 1.08 and 1.2 V and I_tail / iref 2.06 % over the range (scratch .op of the
  first revision-3 circuit, tt, 2026-12-23 05:40).
- Cause: the OTA's PMOS output device (drain at vbn) and the NMOS device feeding its
  PMOS mirror (drain at vdd - Vsg) had drains that moved with vdd against their diodes'.
- Fix: a PMOS cascode on the output device (gate on vbp) and an NMOS cascode under the
  mirror's feed (gate on the iref pin): loop error within 0.5 mV over the range.

### The PMOS cascode put the output device in triode
- Seen: xpo_headroom_mv -17 mV (tt) and -46 mV (ff_hot) with the cascode at 2.8/0.5 um
  (bias_op, `signoff sim`, 2026-12-23 06:05).
- Cause: XPO's Vsd is the swing less the cascode's Vsg, and a narrow cascode's Vsg ate it.
- Fix: XPOC 16/0.5 um in four fingers (weak inversion): xpo_headroom_mv +46 to +78 mV.

### A wider I_b cascode took its own headroom at ss_cold
- Seen: XBC 64/1 um left ib_headroom_mv 3.6 mV at ss_cold (bias_op, 2026-12-23 06:07).
- Cause: its lower Vgs raised the node under it while vbp, above it, sits at 0.365 V
  there.
- Fix: XBC stays 32/1 um (20 mV at ss_cold, 53 mV at ss_bcs).

### A guard read the whole array's step
- Seen: bench dcdl at tt -40 C stopped on its settling guard, 0.1007 LSB, in window 5
  (code 127, after the step from code 0) (`signoff sim`, 2026-12-23 06:21).
- Cause: a step of every unit at once kicks the bias nets, and the window after it had
  not settled to 0.1 LSB; the span it feeds is a difference of 127 LSB.
- Fix: the guard holds windows 1-3 (codes 8, 64, 120, the supply and AM-PM figures);
  windows 4 and 5's steps are printed.

### Bench dcdl near the 8-minute limit
- Seen: the first stepped-code deck took 7.4 min at ss_cold -40 C with Sparse
  (`signoff sim`, 2026-12-23 06:07-06:14, other runs on the machine).
- Cause: 245 ns of the whole top with Sparse's factoring, which takes most of a run at
  ss_cold (benches/loop.sp).
- Fix: KLU with rshunt=1e12 as the loop benches: 2.6 min at ss_cold -40 C
  (2026-12-23 06:15-06:18).

### ngspice read an index vector's name to its first underscore
- Seen: the first fake-deck run of lib/code_windows.ctl read the same edge twice (a - b
  the same in both reads with a drifting edge): `$wt0[$&cw_i]` expanded as `$&cw` and
  failed, and part_times.ctl fell back to its default start.
- Cause: in ngspice's control language a `$&` substitution inside an index stops at the
  underscore.
- Fix: index vectors named without underscores (cwi, sgi, pwi); tests/test_code_windows.py
  checks that the second read is the one taken, with a drift of either sign.

### A release of the override restarted from 64
- Seen: a 10 ns override at code 127 or 120 at power-up, whose first clock edge comes
  after 10 ns, released the loop from the preset code 64 (a case on the landed logic).
- Cause: the accumulator loaded ovr_code only on clock edges, and at power-up the clock
  comes through the line.
- Fix: rtl/davit_logic.sv latches ovr_code while ovr_en is high (64 while preset_n is
  low); a flop edge_seen, cleared by the override or the preset, makes the next clock
  edge load the latched code and start a block; the code pins read ovr_code under the
  override, the latch until that edge. The Icarus bench releases before the first edge
  (a 10 ns override at 127 at power-up, releases with the clock stopped low and high, at
  both rails and at 63/64); tests/cases/logic_release.sp runs the same on the Icarus,
  cell and Verilator views. ovr_code must be steady while ovr_en falls (the latch closes
  on that edge; doc/datasheet.md).

### A latch with a constant input raced its own enable
- Seen: the first form of that latch (constant data and a reset) came out of Yosys as a
  plain latch whose data is preset_n, racing its closing enable at the preset's release.
- Cause: Yosys folded the constant and the reset into the latch's data.
- Fix: no latch has a constant input (the preset value enters through the data mux).

### The start-up bench's reference operating point failed at ss_cold
- Seen: the new .op taken before the ramp (the bias's end values are compared with it)
  would not converge on Sparse at ss_cold.
- Cause: as the loop benches (Sparse on the whole top at ss_cold).
- Fix: `.option klu rshunt=1e12` in benches/startup.sp; at tt no figure moved and the run
  went from 190 to 145 s of CPU (`signoff sim`, 2026-12-23).

### An echo voided a loop_supply run
- Seen: the first run of the new loop_supply deck stopped: an `echo` of `$&from-$&f3`.
- Cause: ngspice reads `$&from-` as an expression it cannot evaluate in an echo.
- Fix: the echo, and tests that check that ngspice printed no error.

### A one-element vector's index
- Seen: `x[0]` on a vector of one element failed in ngspice's control language.
- Fix: `vecmax` where the part reads the only element.

### Runs crashed while the logic's view was rebuilt
- Seen: four crossing runs of bench dcdl ended with ngspice's exit code -11 (2026-12-23
  06:49-06:50).
- Cause: `make all` rebuilt the logic's Verilator view under the running d_cosim
  instances.
- Fix: rerun after the build; no run is started while build/logic is being rebuilt.

### The model agreed with the transistors by construction
- Seen: model_agreement's target was the transistors' own a - b at code 70 from the lock
  deck's calibration, its table was anchored there and the transistors started at 70
  (review C13).
- Fix: model/run_model.py predicts the lock from the blocks alone (four line runs from
  code 0 on benches/lib/blocks_bench.inc, each receiver at its amplitude, the twin and
  output stage, the arbiter's nominal offset); the whole top locks at two sensor delays
  per corner fixed in ps, each from the override three codes below the model's code; a
  table shifted by two codes fails the row (tests/test_model.py).

### The arbiter loads a and b by its state
- Seen: with a and b closer than about 0.4 ns the arbiter's regeneration moved the later
  edge by up to 6 ps; with a - b over about 1.3 ns (against 1.8 ns of precharge) a read
  7.6 ps late and b up to 9 ps early at ss_cold (the model's line runs, `signoff sim`,
  2026-12-23).
- Fix: each line run sets its own sensor delay so that b leads a by 0.4 ns at its first
  code, refuses a - b outside 0.3-1.3 ns, and reads the twin in its first slot only.

### The bias loop settles after a step of the code
- Seen: read in the first period after a step of the code, a carry's DNL at tt moved by
  up to 0.3 LSB; in the second, about 0.1 (scratch runs of bench dcdl_dnl's sequence).
- Fix: each code held two periods, codes ascending in small steps (benches/dcdl_dnl.sp,
  the model's line runs); bench dcdl holds three periods a code and guards its reads.

### A line run read its first code low after the operating point
- Seen: at ff_hot a line run of the model read its first code 5.4 ps low three periods
  after the operating point.
- Fix: the first code held six periods more.

### The model's supply-step deck fell back to a transient operating point
- Seen: on the bias generator's revision 3, bench model stopped at ss_cold: aux_vstep
  "'Transient op' in the log" (signoff run --only spec in the work tree, 2026-12-23
  07:07-07:56, and signoff sim, 08:22-08:26).
- Cause: Sparse's operating point of the whole top at ss_cold with vdd 50 mV up, as in
  the ripple and loop decks before them.
- Fix: the aux decks take KLU with rshunt=1e12 as the line, lock and skew decks do
  (model/blocks.py).

### A code replacement deleted two of the model's decks
- Seen: the first tt run of the rebuilt model bench lacked the supply and amplitude decks.
- Cause: a slip while editing model/blocks.py.
- Fix: restored, with a test that composes every deck (tests/test_model_runs.py).

## Revision 4: the supply term of a - b (doc/attempts/supply_shift.md)

### The supply bench read one code where the carry helped
- Seen: the specification's supply row read 2 LSB with the sensor set for code 64; locked
  at delays calling for codes 115-122 the same circuit read 3.5-4 LSB (bench loop_supply,
  2026-12-23 20:49-20:53).
- Cause: at 63-64 the carry's step (about 1.55 LSB) took up part of the move, and one
  delay is not every delay inside the span.
- Fix: benches/loop_supply.py locks at fixed sensor delays across the span, most in its top
  quarter, and reads the largest move.

### The lanes' means were not found
- Seen: the first run of benches/loop_supply.py stopped: no mean read from any lane.
- Cause: ngspice lowers the case of a `set` string, so "t2060 1.08 V" came back as
  "... v"; the reader looked for "V".
- Fix: the condition's name is lower case ("t2060 vdd 1.08"), with a test.

### The replica's input copy left the cells when their pairs moved into isolated wells
- Seen: with the cells' pair bulk on the tail and the replica's input copy still on the
  substrate, I_tail / iref moved 0.30 % over the range in a scratch .op (0.20 % with both
  alike).
- Cause: the copy no longer matched the cell it stands for (body effect), so the cells'
  tail Vds left the replica's.
- Fix: the replica's input copy has its bulk on its source (spice/bias.spice, XRI).

### The well's junction was three times the first estimate
- Seen: the plan estimated 10-20 fF on each tail; the kit's isolbox junction model gives
  52-56 fF for the first drawn hole (review R4-1).
- Cause: the junction's area term (0.97 fF/um2) over a hole of 56 um2.
- Fix: one tap in the pair's middle gap instead of two at the ends: 43 um2, 41.0 fF,
  added to the simulation view from the GDS (layout/merge_extracted.py).

### vbn carried the sense path's edges into the line
- Seen: the first closed-loop run of revision 4 read 3 LSB at 3460 ps (signoff sim,
  2026-12-23 21:43-21:47); with a and b together a - b fell 43 ps over the range at code
  120, against 36 ps with them 1.2 ns apart.
- Cause: the CMOS-driven twin's tail node falls about vdd/2 at each edge and kicks vbn, the
  replica loop's high-impedance output, through its tail's Cgd; the line stages switching
  at that moment ran up to 9 ps slow at 1.08 V and 3 ps at 1.32 V.
- Fix: 3.8 pF of cmim from vbn to vss (34 ps with an ideal 4 pF; 2 LSB in the loop).

### The start-up bench ended while vbn still slewed
- Seen: bench startup stopped at every corner: "vbn or vbp still moving at 395 ns" (signoff
  run of the work tree, 2026-12-23 22:07-22:42).
- Cause: vbn's decoupling doubles what the replica loop's amplifier charges at start-up:
  the bias settled 375 ns (tt) and 555 ns (ss_cold) after the ramp in a scratch run, 82 and
  124 ns without it.
- Fix: the bench runs 800 ns; bias_ns 401 / 583 / 276 ns at tt / ss_cold / ff_hot (limit
  1000).

### A lock deck stopped on a timestep at the code bus's bridge
- Seen: bench model at ss_cold stopped: lock_lo "Timestep too small" at the logic view's
  dac bridge 322 ns in (same run).
- Cause: not found; the same deck ran through at a 40p largest step, and at 50p with
  reltol 5e-4.
- Fix: the model's lock decks take 40p (below the bridges' 50 ps edges); bench model at
  ss_cold then ran (signoff sim ending 2026-12-24 00:05).
