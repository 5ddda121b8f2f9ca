Design review of davit-delay
============================

The plan was reviewed before design work by reading and arithmetic (R1 to R9), and a
second reading of the plan and the specification found three more cases (S1 to S3). Each
row gives the failing case in short, its severity, the fix or the reason for none, and the
test or run that covers it as the project stands now. "bench" rows run in CI through
``signoff run signoff/davit.toml``; figures are schematic simulations at tt unless a
corner is named. Where a part is not built, the row says so and the part is on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by, now
   * - R1
     - Each cell tail's Vds moves 1:1 with vdd; a swing reference that holds only I*R lets
       delay move as 1/I_tail, 2.6-7 LSB over 1.08-1.32 V against the 3 LSB row.
     - blocking
     - Swing reference current from a tail copy stacked under an input-device copy
       (spice/bias.spice block 3); long-L tails; the sense path through a twin cell and an
       equal output stage.
     - bench bias_op (signoff sim at each corner, 2026-12-22 11:20-11:30, schematic): tail-copy ratio moves -0.062 % (tt), -0.069 % (ss_cold), -0.043 %
       (ff_hot) over 1.08-1.32 V (limit 0.5 %). bench dcdl (CI run of 2026-12-22 12:55, schematic): supply_ps_per_mv 0.249 at
       -40 C and 0.031 at 85 C (tt; goal 0.15 missed at -40 C, on pending). Row
       supply_shift: bench loop_supply.
   * - R2
     - With one update of latency the code cycles over four codes: sigma 0.96 LSB and the
       settle row fails.
     - serious
     - Zero-latency law in rtl/davit_logic.sv: late sampled on clk's falling edge, no
       register before the adder.
     - logic bench (tb/davit_logic_tb.sv, row logic_bench); loop bench prints the code
       after each update: 65 ... 70, then 69/70 (two-code cycle; CI run of 2026-12-22 12:55,
       every corner, schematic). tests/test_model.py runs the law of model/davit_model.py:
       with no noise and zero latency the code cycles over two codes, sigma 0.50 LSB; with
       one update of latency over 68..71, sigma 0.957 LSB (sqrt(5.5/6)).
   * - R3
     - Breaking the replica loop with L and C at the amp output reads about 89 deg for a
       loop with 35-45 deg.
     - serious
     - Double injection at vbp with the whole vbp load in place (bias_core splits the amp
       output from the loaded net).
     - bench replica with benches/stability.py, tested on a two-pole loop of known margin
       and shown to read high with an L-C break (tests/test_stability.py), with the whole
       dcdl (extracted) as vbp's load: 80.0-83.3 deg over the three corners (clean-clone
       CI run of 2026-12-23 01:38-02:01, bias schematic). The vdd-step cross-check
       (benches/replica_step.sp) is built but cannot resolve a margin past 76.3 deg: no
       row (doc/attempts/replica_step.md, signoff/pending).
   * - R4
     - Span at ff with bcs passives near 1.56-1.64 ns against 1.6 ns.
     - serious
     - tt span >= 2.3 ns; the span row at -40 and 85 C at every corner.
     - bench dcdl (CI run of 2026-12-22 12:55, schematic): 2.42 ns (-40 C), 2.37 ns
       (85 C) at tt. The drawn line and its
       switch-net capacitance are not built (pending).
   * - R5
     - No swing window between ff bcs (diode half needs >= 0.56 V) and ss wcs (tail needs
       <= 0.62 V); the error amp's input pair short of room.
     - serious
     - Pair 12u/0.25 in moderate inversion, tail 48u/1u; error amp with a PMOS pair (not
       the plan's NMOS pair, see S2).
     - bench bias_op (signoff sim, 2026-12-22 11:20-11:30, schematic): tail headroom 241/93.5/391 mV, diode share 46.4/33.5/59.2 %, swing
       0.646/0.657/0.620 V (tt/ss_cold/ff_hot). Misses at the crossings outside CI are on
       pending.
   * - R6
     - A 0 connecting the units makes delay fall with code and the loop run to a rail.
     - serious
     - A 1 on c_k connects its units; delay rises with code; late = 1 lowers the code.
     - bench dcdl: span positive; logic bench: both signs and both rails; loop bench
       locks.
   * - R7
     - One driver for pd.a and the logic clock gives pd.a a 280 ps edge against 50 ps at
       pd.b: 1.4 LSB of offset.
     - serious
     - Separate clock driver for the logic; pd.a and pd.b from equal output stages; the
       cosim clock bridge loaded like the cells.
     - loop and dcdl benches print rise_a_ps/rise_b_ps: 60.5/59.5 ps (loop, tt). Lock
       with cell logic against cosim: bench idd prints lock_code (logic as cells).
   * - R8
     - CI time 48-60 min and single runs of 15 min.
     - serious
     - One multi-finger switch per bit per tap node; .op starts; short runs; 50 ps largest
       step in the loop benches; one calibration run in the loop bench.
     - doc/budgets.md: each run's time from the clean-clone CI run of 2026-12-23
       01:38-02:01: 150 run-minutes, 23.2 min of CI on 8 cores (limit 30); the longest
       run loop_supply at 6.8 min, none over 8 min (KLU in the longest whole-top decks).
   * - R9
     - Full-size replica and reference make the bias 0.35 mA.
     - minor
     - Quarter-size replica and swing reference.
     - bench bias_op (signoff sim, 2026-12-22, tt, schematic): idd_bias_ma 0.111; row supply_current (bench idd).
   * - S1
     - ss_cold, duty 55 %, sensor calling for about 126: override 127 then 0 and release;
       a and b are never low together, the arbiter never precharges, late stays 1 and the
       code stays at 0.
     - serious
     - In the logic, the eighth successive update that pushes against a rail loads 64.
     - logic bench (directed sequences at both rails, an interrupted run of pushes);
       bench override_stick at ss_cold, row override_stick_free (the code at the ninth
       update at least 9): override 127, then 0, release; the code read 0 for seven
       updates (the case held), 64 at the eighth and 65 at the ninth (signoff sim of
       2026-12-23 00:44-00:48, extracted line, schematic receivers; 4.0 min with KLU,
       8.5 min with Sparse before).
   * - S2
     - The replica amp's NMOS pair sits at 0.38 V of common mode at ss_cold and needs
       0.45 V: its tail collapses.
     - serious
     - PMOS input pair, bulk on source, 16u/0.5u at about 3 uA a side, in a
       current-mirror OTA (vbp spans 0.34-0.76 V).
     - bench bias_op (signoff sim, 2026-12-22 11:20-11:30, schematic): ea_tail_headroom_mv 86 (ss_cold), 121 (tt), 155 (ff_hot), 128 (ff,
       bcs, -40 C; signoff sim --at temp=-40).
   * - S3
     - When upd rises against a code change is undefined; a user latching on upd can race
       seven toggling bits.
     - serious
     - upd is registered: it rises on the 4th rising clk edge after each update and falls
       on the 6th; the code is still for at least 3 periods on either side.
     - logic bench: upd against the law's model, and a check independent of the model that
       the code does not move within 3 edges of upd's rise.

Revision 2: cases found on the landed circuit, and the plan review's V1 to V5
--------------------------------------------------------------------------------

Cases C1 to C6 were measured on the landed circuit (schematic); V1 to V5 are the review of
shared/architecture.md's Revision 2. Figures of the rows are in README's table (the
clean-clone CI run named there).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by, now
   * - C1
     - The code read the channels' amplitude as delay: the reference at 4 times the sense
       amplitude moved the lock 7.5 LSB (tt); the bench hid it behind equal pads.
     - serious
     - New receiver (plan and review W1-W9 below); bench surroundings at the amplitudes in
       use (reference 200 mV, sense 100 mV peak, single-ended).
     - rows rx_ampm (every corner), rx_ampm_mismatch (20 samples), ampm_shift (tt; the dcdl
       bench prints it at every corner). rx_ampm is missed at ss_cold and unmeasured at
       ff_hot, rx_ampm_mismatch fails its settling guard: signoff/pending.
   * - C2
     - Supply slope 1.02 ps/mV at ss_cold -40 C, resting on the cancellation of two
       -6 ps/mV paths.
     - serious
     - The dcdl bench prints each part's slope; the twin loaded as a line stage (output
       stages cancel); receivers whose slope hardly changes with amplitude.
     - row supply_slope (every corner at -40 and 85 C): missed at the cold end, the
       line's tail-current term left (doc/attempts/supply_slope.md, signoff/pending).
   * - C3
     - The specification's low-voltage cascoded mirror was a simple mirror.
     - serious
     - Self-biased low-voltage cascode on the input branch and on the error amplifier's
       bias branch; the replica's and swing reference's copies and the cell tails single.
     - bench bias_op prints I_tail / iref at 1.08, 1.2, 1.32 V; rows r5_tail_headroom,
       r5_diode_share, s2_amp_headroom, r1_tail_tracking.
   * - C4
     - Crossings: ss -40 C bcs and ff 85 C wcs missed R5.
     - serious
     - Error-amplifier headroom mended at ss -40 C bcs; the diode share at both is not.
     - bias_op and replica at the four crossings (doc/budgets.md); signoff/pending
       (crossings).
   * - C5
     - The replica bench's load stood in for the line; R3's step not run.
     - serious
     - The whole dcdl (extracted) as the load; benches/replica_step.sp.
     - row replica_stability; the step reads 64-65 deg against 80-83 deg (vbn kicked
       outside the loop), no row (signoff/pending, replica_step).
   * - C6
     - The arbiter's time offset under mismatch was not measured.
     - serious
     - Bench pd_offset: the arbiter with its drivers, bisection on the edge spacing.
     - stretch row pd_offset_sigma (20 samples at tt), lib/bisect_dt.ctl tested.
   * - V1
     - Cascoding one of the replica and swing-reference copies makes delay follow
       I_copy / I_rep over vdd.
     - serious
     - Only the input branch and the amplifier's bias branch are cascoded.
     - spice/bias.spice (reasons beside the devices); row r1_tail_tracking; planted fault
       tailcopy_short_l (a copy at the wrong length) caught by it.
   * - V2
     - AM-PM on a nominal receiver misses the offset term; a slope at equal amplitudes
       cancels on the bench only.
     - serious
     - rx_ampm over 20 samples; the dcdl and loop benches at the amplitudes in use.
     - rows rx_ampm, rx_ampm_mismatch; benches/lib/bench_sources.inc.
   * - V3
     - A split drawn leaf leaves a, b and clk undriven in the extraction.
     - serious
     - The whole dcdl drawn (layout/dcdl.py).
     - signoff/dcdl.toml: DRC, LVS, extraction, span on the drawn line; davit.toml's
       benches on the extraction; planted fault layout_jog_via caught by LVS.
   * - V4
     - The extraction slows every loop deck.
     - serious
     - Measured on one dcdl run first: Magic's netlist took twice the schematic's CPU; the
       simulation view with merged fingers (layout/merge_extracted.py) takes 1.07 times.
     - doc/budgets.md from the clean-clone run.
   * - V5
     - A relock reads only whole codes.
     - minor
     - ampm_shift from the a - b path difference at the override.
     - row ampm_shift (bench dcdl).

Plan: the receiver, revision 2
------------------------------

Why: the receivers read amplitude as delay. With the sensor's delay held, the reference
channel at 4 times the sense amplitude moved the lock 7.5 LSB at tt (loop bench, scratch
run on the landed circuit). Two terms make it. (1) The first receiver is gain-bandwidth
limited (0.75 ns at tt, 1.34 ns at ss 1.08 V -40 C) and its stages saturate between
crossings, so the delay falls as the input grows. (2) An input-referred offset Vos moves
a sine's rising crossing by Vos / (2 pi f A): 9.95 ps/mV at A = 100 mV, 2.49 ps/mV at
400 mV (f = 160 MHz), so sigma(Vos) = 4 mV gives 30 ps (1.6 LSB) of amplitude-to-delay
sigma. In use the reference comes at the clock's own amplitude (200 mV peak into 50 ohm)
and the sense channel after the sensor's loss (100 mV peak, moving with humidity).

What stays (the specification's receiver): AC coupling by cmim into rppd to a bias node,
both inputs through the same network; a self-biased complementary differential
comparator (Bazes type); a latch-free CMOS output stage; ports inp inn out outb vdd vss.

What changes:

1. Offset and trip point held by a duty-cycle loop. Each input's bias resistor returns
   not to a shared vcm but to a low-passed output: gn's to the average of out, gp's to
   the average of outb (crosswise, so the feedback is negative). Each average is a
   two-pole passive low-pass of rppd and cmim (corner near 1-3 MHz, then the existing
   rppd-to-gate path with the coupling cap, corner near 10 MHz), so the 160 MHz ripple
   left at the gates is well under 1 mV and comes with the input's own phase (it scales
   the amplitude, it does not move the crossing). The loop holds out at 50 % duty, and so
   the rising crossing at the sine's differential zero, whatever the input offset, the
   inverters' trip points, or a rise/fall delay difference. Loop gain for a sine of peak
   A: d(avg out - avg outb)/dVx = 2 vdd / (pi A), 7.6 at 100 mV and 1.9 at 400 mV (1.2 V);
   the residual crossing shift Vos / ((1 + LG) 2 pi f A) tends to Vos / (4 f vdd),
   amplitude-independent, as LG grows: about 1.2 ps/mV at 100 mV and 0.9 ps/mV at
   400 mV, so sigma(Vos) = 4 mV leaves about 1.3 ps (0.07 LSB) of amplitude-to-delay
   sigma. At the operating point (no signal) the comparator is linear and the loop's DC
   gain is the comparator's: the .op starts the benches with the offset already nulled.
   The replica-inverter vcm goes.
2. Speed where it counts. The comparator's stages stay linear near the crossing (the
   time it spends in its linear range before the crossing, Vsat / (G 2 pi f A), is
   large against its time constant at 400 mV), so the crossing lags the input by a
   delay that does not depend on the amplitude: more current in the comparator (there
   is 1.6 mA of room under the 3.6 mA row; budget about 0.5 mA a receiver), and if
   needed a low-gain wide-band complementary pre-stage ahead of it. Target: delay at
   100 mV under 0.45 ns at tt; its change from 100 to 400 mV under 1 LSB at every corner.
3. Supply. The two receivers work at different amplitudes in use, so their supply
   slopes no longer cancel at the arbiter: the change of the receiver's supply slope
   from 100 to 200 mV peak must stay well under the 0.15 ps/mV budget (target
   0.05 ps/mV), measured part by part in the dcdl bench.
4. Start-up. The loop's filter starts at 0 V on both sides, so the differential input
   starts balanced and the outputs toggle at once; the filter's time constant is kept
   short enough for the start-up row (both receivers toggling, duty 40-60 %, within
   1 us of the supply ramp) at ss_cold.

Rows (the project's own) and benches: ``rx_ampm``, one receiver's delay at 100 mV minus
at 400 mV peak, in LSB of that corner, nominal, every corner, at most 1, the delay at
100 mV printed beside it; ``rx_ampm_mismatch``, the same over 20 fixed-seed mismatch
samples at tt, sigma at most 0.33 LSB; ``ampm_shift``, at tt with the override at the
called-for code, the path difference a - b at the arbiter inputs before and after the
sense amplitude rises 6 dB (100 to 200 mV), at most 1 LSB. Bench surroundings: the
reference channel without the 6 dB pad (200 mV peak), the sense channel after the
sensor model and its loss (100 mV peak), in the dcdl and loop benches; the skew row
stays at 100 mV on both.

What was built after the review: the duty loop around the CMOS output went (W1, W2,
W5): a passive offset servo closes around three NMOS current-mode stages with rppd loads
(linear through the crossing, their delay set by resistors and a constant-gm reference,
so it barely follows vdd), and a built-in offset after the servo point cancels the 1/A
lag of the last stage and the CMOS conversion (spice/rx.spice says why beside each
device). Each finding's cover in the project as built is the last column below.

Review of the receiver plan (W1 to W9)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One reviewer who had no part in the plan read the specification, shared/architecture.md
and the plan above, and tried to break it with worked cases: arithmetic, and ngspice runs
of a textbook receiver of the plan's topology (its own stand-in, ideal filter R and C, not
the project's circuit: the figures show each mechanism and its size, not the landed
receiver's). The fix column is the plan as fixed; the last column says what covers each
case in the project as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - id
     - failing case (as found, textbook stand-in)
     - severity
     - fix in the plan
     - covered by, now
   * - W1
     - A deck that starts from .op reads an unsettled receiver: the .op null (linear, the
       comparator's full gain) is not the switching null (+3.1 against +10.5 mV at the
       gates, ss -40 C); the delay settles within 1 ps only after 300-400 ns. A 50 ns
       bench reads rx_ampm 3.2 LSB low; a loop deck calibrated at its start is 1-1.7 LSB
       off. Settling every deck would cost about 140 CPU-min more.
     - blocking
     - The receiver must be settled in the time the benches allow: after .op its delay
       within 2 ps of the settled value before the first measured edge (12.5 ns) at
       every corner and amplitude, or the offset made small without a slow loop. The
       rx_ampm bench checks that its reading has settled (guard) and fails otherwise.
     - bench rx_ampm with benches/rx_edges.ctl's settling guard (2 ps; tests/test_rx_edges.py): the receiver as built (a passive offset servo around three current-mode stages, 8 pF between the filter nodes) settles within it nominally at tt (0.15 ps), ss_cold (0.73 ps) and ff_hot (0.17 ps) (signoff sim, 2026-12-22 23:38-23:41, schematic), not under mismatch (4 of 20 samples at tt still moving: the servo's loop gain differs at .op and in switching, doc/attempts/rx_ampm.md): open, row rx_ampm_mismatch on signoff/pending.
   * - W2
     - A loop of finite gain leaves delta / (1 + LG) of a rise/fall asymmetry delta on
       the rising edge: 0.116 delta at 100 mV, 0.344 delta at 400 mV; at ss_cold
       fall - rise -27 / -122 ps gave a 47 ps (2 LSB) amplitude term.
     - serious
     - An integrating loop, or delta bounded open-loop at ss_cold (about 20 ps).
     - The servo senses a differential current-mode node (S3's outputs), not the CMOS output: no rise/fall term enters it (spice/rx.spice).
   * - W3
     - 160 MHz ripple at the gates comes with the output's phase, not the input's: 1.2 mV
       differential, 0.26-0.39 LSB of amplitude term.
     - serious
     - Budget it; a capacitor between the two filter nodes lowers the differential pole.
     - An 8 pF cmim between the filter nodes: differential pole near 50 kHz, the ripple at the gates four times smaller than with the first 2 pF (an estimate, inside the rx_ampm figure, not measured on its own; pending rx_servo).
   * - W4
     - The duty loop (poles 2 and 10 MHz, LG 10, a sampled detector, the comparator's
       delay) has about 27-34 deg of margin; a 6 dB step overshoots 36 %.
     - serious
     - A stability figure for that loop from its step response, at least 45 deg.
     - Not measured: the servo's margin is estimated (the filter pole dominant, the coupling's 80 MHz second); no step-response figure yet (pending rx_servo).
   * - W5
     - With no input the loop's linear gain is the comparator's: the receiver
       oscillates (24-38 MHz); the clock runs and the code moves with no reference.
     - serious
     - State the behaviour, or keep the receiver quiet with no input.
     - With no input a built-in offset holds the last current-mode stage 0.16 V off balance: out high, outb low, no oscillation (.op at ss_cold, scratch); not a bench row.
   * - W6
     - At ss 1.08 V -40 C a complementary stack at vdd / 2 has 29-39 mV of PMOS tail
       headroom at L = 0.4 um and 49 times less current density at L = 0.13 um: "more
       current" and a complementary pre-stage are not to be had there.
     - serious
     - Size at ss_cold first; inputs L 0.3-0.5 um; an .op check of the tails' headroom.
     - Sized at ss_cold first: NMOS current-mode stages with resistor loads and tails from a constant-gm reference; no .op headroom row yet (pending rx_servo).
   * - W7
     - The drive is single-ended in use (the n inputs to ground through 50 ohm): the gate
       common mode swings +-A/2, and the amplitude term is 137 ps (single-ended) against
       313 ps (balanced) at ss_cold.
     - minor
     - Every receiver bench drives single-ended, as in use; amplitudes are stated at the
       terminated pin (the bench terminates each channel in 50 ohm: reference 200 mV,
       sense 100 mV peak).
     - benches/lib/bench_sources.inc (single-ended, terminated, amplitudes stated); every receiver bench drives single-ended from 50 ohm, and rx_ampm steps 100 to 400 mV at the pin
   * - W8
     - "The outputs toggle at once" is wrong: the filter starts at 0 V, the receiver sits
       at a rail until about 250 ns at ss_cold and the delay drifts until about 900 ns.
     - minor
     - Correct the claim; keep the common-mode time constant short, or precharge.
     - The servo's common mode has no capacitor of its own (its filter capacitor is between the two nodes); row rx_startup (bench startup): 44.9 / 163.9 / 7.2 ns at tt / ss_cold / ff_hot (signoff sim, 2026-12-22 23:50-23:55, schematic receiver).
   * - W9
     - ampm_shift read one period after the step is 2.3 LSB off; settled after 110 ns.
     - minor
     - Read the step after the receiver has settled (W1's settling rule).
     - The input coupling's time constant is 2 ns (the sine's start-up transient under 1 ps by 12.5 ns); ampm_shift is read in the dcdl bench's 20 ns run from .op (row ampm_shift at tt).

Checked and found consistent by the reviewer: the crossed feedback is negative in both
regimes; the loop gain and the offset residual (about 1.2 ps of sigma at 4 mV); the gate
common mode at vdd / 2 in switching; no DC error from filter R/C mismatch; pulse widening
common to out and outb; a second harmonic of the source; the current budget (about 2.4 mA
with the filters); the supply slope's change from 100 to 200 mV (0.03 ps/mV, textbook); a
10 MHz supply square against the static slope.

Plan: the bias generator's input branch, revision 2
---------------------------------------------------

Why: the line's own supply slope. With the twin loaded as a line stage (so the output
stages cancel: -0.680 and -0.685 ps/mV at ss_cold -40 C), the dcdl bench's parts show the
line rp to t8 moving +0.52 ps/mV at ss_cold -40 C, +0.29 at tt -40 C, +0.19 at ss_cold
85 C, +0.10 at tt 85 C, against +0.00 to +0.06 for the twin (schematic, dcdl bench at
in-use amplitudes, 2026-12-22 18:40-19:00). Seven stages more in the line than in the
twin carry the difference. A scratch chain of loaded stages at tt -40 C (code 64 load)
shows each stage 301.3 ps at 1.175 V and 303.5 ps at 1.225 V: the tail current rises
1.77 % over the 50 mV (the tails' drains sit at vdd - Vgs of the pair, so they move 1:1
with vdd) and the swing reference follows it (+1.71 %): the static R_eff = swing / I is
held, as R1 planned, but the delay of the symmetric load is not R_eff * C alone: it grows
as about I^0.4 at fixed R_eff. With iref trimmed in the scratch deck so that I_tail is
the same at 1.225 V as at 1.175 V, the stage delay is 301.4 ps: the tail current's vdd
dependence is the whole cause.

What changes: the mirror's input branch becomes a regulated low-voltage cascode that
gives the cell tails the current of iref times their ratio at every vdd. M1 (a copy of
the tail's 1 um fingers, gate at vbn) sits under a cascode that is a copy of the cell's
input device with its gate at vdd, so M1's drain is where a cell tail's drain is, vdd -
Vgs(pair), at every vdd and corner; iref enters at the cascode's drain, and an NMOS
source follower from that node drives vbn, closing a loop that forces M1's current to
iref. M1 and the tails then see the same Vds, so I_tail / iref no longer moves with vdd
(nor with the tails' Vds spread over corners), the swing (I_tail * R) is fixed and the
delay does not move. The loop has two poles: the iref node (high resistance: the cascode's
output) and vbn (the follower's 1/gm against the tails' gates and the wire); a capacitor
at the iref node makes it dominant. The error amplifier's bias branch stays the
low-voltage cascoded copy; the replica's and the swing reference's tail copies stay
single devices at vbn under an input-device copy (V1).

Rows and checks: bias_op prints I_tail / iref at 1.08, 1.2 and 1.32 V (target: within
0.5 % over the range at every corner); the stage delay's slope (the dcdl bench's
slope_line_ps_per_mv minus 7 / 1 of the twin's) under 0.05 ps/mV; the new loop's
stability shown (phase margin at least 45 deg at every corner, by double injection at
vbn with its whole load); bias start-up within the bias_startup row; r1_tail_tracking,
r5 and s2 rows stay met.

Review of the input-branch plan (B1 to B7), and what became of it
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One reviewer who had no part in the plan read the specification, shared/architecture.md
and the plan above, and tried to break it with arithmetic and scratch ngspice decks of its
own (kit PSP models, ideal bench iref, sizes it assumed: the figures show each mechanism
and its size, not the project's circuit). B1 is blocking and the fixes it asks for (an
amplifier that holds M1's drain at a tail copy's drain, a 3-4 pF compensation capacitor)
bring their own cases (B5 at the ripple row's 10 MHz, B4's residue). The plan was not
built: the cell tails' supply dependence stays, and the supply_slope row stays open with
its figures (signoff/pending; the attempts are in doc/attempts/supply_slope.md).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case (as found, reviewer's stand-in)
     - severity
     - fix proposed
     - covered by, now
   * - B1
     - No NMOS follower fits: the iref node sits at vbn + Vgs(follower), which follows Vth
       and not vdd: 0.851 V at ss -40 C 1.08 V (0.23 V left for the iref source) but
       0.510 V at ff 85 C 1.32 V, below the tails' drain (0.708 V): the cascode goes
       into triode and I_tail / iref rises 7.1 % over the supply range.
     - blocking
     - Let iref enter M1's drain and have an amplifier drive vbn so that this drain
       equals a tail copy's drain.
     - Plan not built (above).
   * - B2
     - The cascode copy does not put M1's drain where the tails' drain is (body effect,
       the on device in triode): the static ratio still moves 1.9 % over the range.
     - serious
     - Reference M1's drain to the replica's or swing reference's tail drain.
     - Plan not built.
   * - B3
     - The iref pin rises to 0.85 V at ss -40 C: a PMOS iref source in use loses 5.6 %
       and brings its own supply slope back (1.57 % per 50 mV).
     - serious
     - Keep the pin at a low node; state iref compliance in the datasheet.
     - Plan not built; the landed input branch keeps the pin near vbn (spice/bias.spice).
   * - B4
     - At ss -40 C the tail's current at the differential crossing moves 0.69 % per
       50 mV even with the static current held: about 0.19 ps/mV over seven stages.
     - serious
     - Repeat the scratch trim at ss_cold; reference M1 to the crossing state, or state
       the residue.
     - Plan not built; bench dcdl prints slope_line_ps_per_mv at every corner and
       temperature.
   * - B5
     - A loop compensated for 45 deg crosses near 10 MHz, the ripple row's frequency:
       vdd reaches vbn more there than with the low-voltage cascode (129 against
       94 %/V of tail current at 11 MHz).
     - serious
     - Print the vdd-to-vbn transfer at 10 MHz; decouple the follower's drain; run the
       ripple row at every corner first.
     - Plan not built; row supply_ripple (bench ripple) at every corner.
   * - B6
     - The compensation is not sized: 31 deg at 1 pF, 51 deg at 3 pF (ss -40 C); 3 pF
       of cmim is about 2000 um2.
     - minor
     - Name the capacitor; check bias_ns.
     - Plan not built.
   * - B7
     - A full-size input copy at M1's current sits 104 mV high: the ratio 4.8 % off.
     - minor
     - Scale the cascode to M1's share.
     - Plan not built.

Revision 3: benches where the design is weakest, and the corner splits
--------------------------------------------------------------------------

Cases C7 to C17 were found on the landed circuit of revision 2 (clean-clone CI, 25.0 min,
178 CPU-min; scratch copies run with ``signoff sim``, extracted line, schematic rx, bias,
pd); X1 to X5 are the review of shared/architecture.md's Revision 3. The last column says
what covers each case in the project as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - id
     - failing case
     - severity
     - fix
     - covered by, now
   * - C7
     - Corner splits: at ff, 1.32 V, 85 C with wcs passives the replica loop sat at its
       rail (vbp 1.059 V, diode half 99 %) and the span fell to 1.24 ns at -40 C (1.6 ns
       wanted); at ss, 1.08 V, -40 C with bcs passives the diode half carried 12.9 % (R5:
       30 %). The swing target 17 iref R followed the rppd corner, the load's reach the
       PMOS corner.
     - serious
     - The bias generator's revision 3 (plan and review below): vbp a diode of two load
       fingers at I_b, the loop drives vbn; the swing is the load's own Vsg, the diode
       half carries half the cell current at every corner.
     - signoff/splits.toml (locked row span_splits at ff_wcs and ss_bcs, -40 and 85 C;
       the project's R5 rows and the replica's margin there), bench bias_op and replica
       at every corner of signoff/davit.toml.
   * - C8
     - Supply and AM-PM read only at code 64, where the line's last stage and the twin
       carry equal loads; at ss_cold -40 C the a - b slope was 0.215 / 0.45 / 0.65 ps/mV
       at codes 8 / 64 / 120, the line's own term growing with the code.
     - serious
     - Bench dcdl steps the override through codes 8, 64, 120 (then 0 and 127 for the
       span) in one run at each condition; each figure is printed per code and the row
       reads the signed worst (benches/lib/pick_worst.ctl).
     - bench dcdl, rows supply_slope and ampm_shift; tests/test_code_windows.py (worst
       picked in both orders, unequal lists fail).
   * - C9 (X4)
     - a - b read at the first edge after 7 ns from .op: at ss_cold -40 C about 13 ps of
       ampm_shift's -1.31 LSB was start-up residue.
     - moderate
     - Each window reads the same edge one period apart; more than 0.1 LSB between the
       two and the deck stops with no figure (benches/lib/settle_guard.ctl); the first
       window at 18.75 ns.
     - bench dcdl (settle_lsb_nominal, _supply, _ampm printed); tests/test_code_windows.py
       (a 2.5 ps and a 5 ps step per period, either sign, stop the run; a 1 ps step
       passes with the second read taken).
   * - C10
     - The cell tails' current followed vdd through their output conductance (I_tail /
       iref 7.7 % over 1.08-1.32 V at tt); the line's supply term grew with the code.
     - serious
     - Revision 3's bias regulates the replica's own current; what is left is I_b's
       cascode (about 0.5 % over the range) and the amplifier's residual (doc/attempts/
       supply_slope.md, attempts 4 to 6).
     - bench bias_op: row r1_tail_current (I_tail / iref over the range, within 0.5 %:
       missed, 0.65-0.76 %, on signoff/pending) and row r1_tail_tracking (the replica's
       tail copy against a cell tail over the range); bench dcdl
       slope_line_ps_per_mv_c8/c64/c120.
   * - C11
     - Output stages: the tail was 4/1 um at vbn (about 14 uA) where its comment said a
       quarter of a cell tail (42 uA); each stage moved -0.4 to -0.7 ps/mV.
     - moderate
     - Tail three 4/1 fingers, a quarter of a cell tail (spice/dcdl_out.spice, drawn in
       layout/dcdl.py, the output row's pitch 11 to 14 um).
     - bench dcdl slope_out_a/out_b/out_ab_ps_per_mv at each code; dcdl.toml LVS.
   * - C12
     - lock_typical and lock_corners took the mean of updates 5-8 of a walk from 64 to 70:
       a loop locking at 75 passed both.
     - serious
     - The lock from four updates after the settling, refused when they span more than
       two codes.
     - bench loop (benches/lib/settle_lock.ctl) and its tests.
   * - C13
     - model_agreement agreed by construction (target, table anchor and start all at the
       transistors' code 70).
     - serious
     - The model predicts the lock from the sensor delay and the block runs alone; the
       transistors lock at two fixed sensor delays per corner (codes near 30 and 100).
     - bench model and tests/test_model*.py.
   * - C14
     - rx_startup passed a receiver that toggled 12 periods and stopped; the reference
       receiver started at 200 mV.
     - moderate
     - Toggling to the end of the run, both receivers at 100 mV.
     - bench startup (benches/lib/rx_toggle.ctl) and its tests.
   * - C15
     - supply_shift and temp_drift averaged updates 1-4, which hold the walk from the
       previous lock.
     - moderate
     - Each run starts at its own lock, or the mean is taken after the walk.
     - benches loop_supply, loop_temp (benches/lib/lock_mean.ctl) and its tests.
   * - C16
     - supply_ripple: every decision fell 36-43 ns after a step of the square.
     - moderate
     - The square's phase swept once outside CI (1, 3, 6, 12, 25 ns before a decision,
       every corner), the row run at the worst.
     - bench ripple; the sweep in doc/budgets.md.
   * - C17 (X5)
     - A release of the override before the first clock edge restarted from the preset
       code, not ovr_code.
     - moderate
     - The logic takes ovr_code without a clock edge; the Icarus bench releases before
       the first edge.
     - bench logic (tb/davit_logic_tb.sv).
   * - X1
     - A receiver without its built-in offset chatters with no input; ngspice's noiseless
       transient hides it.
     - serious
     - Revision 3 item 4 (the next receiver).
     - Not built: the receiver's no-input row with seeded PWL noise comes with the new
       receiver (signoff/pending, rx_revision3).
   * - X2
     - CPU: the added runs would bring CI to about 260 CPU-min.
     - serious
     - Each run budgeted before design; DNL and skew samples on decks of the blocks they
       measure; KLU in bench dcdl.
     - doc/budgets.md from the clean-clone run; the 180 CPU-min cap.
   * - X3
     - Channel change inside a rollover's setup window can load any code.
     - serious
     - Revision 3 item 6 (second sense channel).
     - Not built (signoff/pending, second_channel).
   * - X4
     - See C9.
     - moderate
     - See C9.
     - See C9.
   * - X5
     - See C17.
     - moderate
     - See C17.
     - See C17.

Plan: the bias generator, revision 3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan as it was given to the review below, before the block was designed (its
figures are from scratch copies of the circuit run while planning, 2026-12-23, schematic
bias, extracted line):


Why
...
Measured on the landed circuit (schematic bias, extracted line; `signoff sim`, bench bias_op and bench dcdl):

1. At the corner splits the replica loop leaves R5's window. The landed swing target is 17 iref R (a quarter tail copy through a 4R rppd from vdd, compared with a quarter replica by an error amplifier that drives vbp, the gate of the loads' bias halves). The target follows the rppd corner, while what the symmetric load can reach at a given current follows the PMOS corner. At ff, 1.32 V, 85 C with wcs passives the wanted swing (0.709 V) is more than the diode half alone gives at the full tail current: vbp sits at 1.059 V (the rail), the diode carries 99 % of the current, and the line's span falls to 1.24 ns at -40 C and 1.39 ns at 85 C against the specification's 1.6 ns. At ss, 1.08 V, -40 C with bcs passives the wanted swing is 0.58 V and the diode half carries 12.9 % (R5's rule: at least 30 %).
2. The cells' tail current follows vdd through the tails' output conductance (I_tail / iref moves 7.2-8.6 % from 1.08 to 1.32 V at every corner, bias_op): the mirror's input device sits at a held Vds of about 0.22 V, the 48/1 um cell tails at vdd - swing - (the input device's drop), which moves 1:1 with vdd, and there is no room for a cascode under the cells (tail Vds - Vdsat 82 mV at ss_cold). The landed swing, I_tail R, follows that current, but the line's delay does not stay at R C: the line's supply slope grows with the code (at ss 1.08 V -40 C, 0.73 ps/mV at code 8 to 1.18 ps/mV at code 120; the whole a - b path 0.215 / 0.45 / 0.65 ps/mV at codes 8 / 64 / 120 against the project's 0.15 budget).

The change (spice/bias.spice; no other block changes)
.....................................................

Maneatis' replica bias with the control voltage made from the bench reference current:
- vbp is a reference, not the loop's output. A PMOS diode made of two fingers equal to a load finger (1.75/0.25 um each, the cells' loads are four such fingers for the diode half and four for the bias half) carries I_b = 42.5 uA from vdd; its gate-drain is vbp. I_b is a copy of the mirror's input branch (iref 10 uA through the low-voltage cascoded input branch already built), made by an NMOS copy at the input device's held Vds under its own cascode (gate on the branch's cascode bias), so I_b does not follow vdd.
- The loop drives vbn. The quarter replica (an input-device copy with its gate at vdd, a quarter tail copy at vbn, a quarter load: one diode finger and one bias finger at vbp) is compared with vbp by the same error amplifier (PMOS pair at vdd - swing, current-mirror OTA), whose output is now vbn, the gate line of every cell tail and of the output stages' and clock driver's tails. The loop sets vbn so that the replica's low level equals vbp.
- At that point the replica's bias finger has Vsg = swing and Vsd = swing, the same bias as the reference diode fingers and as its own diode finger: each carries I_b / 2 = 21.25 uA, the replica 42.5 uA, and each cell 170 uA (4 x the replica, the tails being copies of the replica's tail at the switched cell's own Vds). So: the swing is the Vsg of the load's own PMOS at 21.25 uA a finger (it follows the PMOS corner, not the rppd corner); the diode half carries half the cell current at the low level at every corner (R5: at least 30 %); the tail current is set by I_b and the PMOS fingers' matching, wherever vdd is, because the loop regulates the replica's own current at its own Vds (the cause of item 2 above is removed: a tail's output conductance moves vbn, not the current).
- The error amplifier: two cascodes so that its systematic offset does not follow vdd (its PMOS output device's drain held one Vsg above vbp by a PMOS cascode with its gate on vbp; the NMOS mirror output under an NMOS cascode on the branch's cascode bias). Its bias branch stays on the input branch's vbn0 (iref alone), so no state of the loop turns the amplifier off.
- Compensation: vbn (the line's 48/1 um tail gates, about 4 pF, and the amplifier's output resistance) is the dominant pole. vbp keeps its 0.76 pF cmim to vdd (a low-impedance node now: the diode's 1/gm).
- Unchanged: iref 10 uA from the bench, the input branch (rppd Rc, cascode Mc, M1), the cells, the line, the output stages (except their own tail, a separate change), the ports of `bias` (iref vbn vbp vdd vss); `bias_core` keeps two ports for the loop's break, now at vbn (amplifier output and the loaded vbn line).

First figures (scratch .op and dcdl runs of this circuit, schematic bias, extracted line, 2026-12-23)
.....................................................................................................

- .op (bias_op): swing 0.652 V (tt), 0.707 V (ss_cold: ss, 1.08 V, -40 C, wcs), 0.581 V (ff_hot: ff, 1.32 V, 85 C, bcs), 0.583 V (ff_wcs), 0.706 V (ss_bcs). Diode share 48.6-49.1 % at all five. Cell tail Vds - Vdsat at the low level 59 mV at ss_cold and ss_bcs (R5: at least 50), 235 mV at tt. Error amplifier tail headroom 191-214 mV. Loop error (replica low level minus vbp) +5.5 to +7.4 mV, systematic. I_tail / iref from 1.08 to 1.32 V: +0.86 % at tt (was 7.7 %); the rest is I_b's cascode (0.35 % per 0.12 V).
- dcdl (ss 1.08 V -40 C, codes 8 and 120): the line's own supply slope 0.211 / 0.219 ps/mV (was 0.73 / 1.18); the path difference a - b -0.19 / -0.24 ps/mV; at tt -40 C, code 120: -0.29 ps/mV (line -0.05, twin +0.17). Span at ss_cold -40 C: 2.98 ns.

What it costs, what it risks (for the review to test)
.....................................................

- The delay per code now follows the PMOS corner and temperature through the swing (Vsg at a fixed current: 0.655 V at tt -40 C to 0.622 V at tt 85 C in a scratch .op of a close variant) instead of R C. The span at ff 85 C is the first to check (1.6 ns row; landed 1.844 ns with a 0.607 V swing, now 0.581 V).
- Tail headroom at ss 1.08 V -40 C falls from 82 to 59 mV (the swing rises from 0.675 to 0.707 V).
- The loop's output now drives the 4 pF vbn line: its slew at power-up (the bias start-up row, 1 us) and the line's switching kicks on vbn, now a high-impedance node inside the loop where it was a diode's 1/gm.
- The loop's phase margin must be measured by double injection at vbn (the whole line as load) where it was at vbp.
- Mismatch: the amplifier's offset (landed sigma 5.6 mV) now moves the replica's current (about 1/Vov per volt of offset in the diode half) rather than the swing; the cells' current and every delay move together with it.
- Current: the swing reference branch (42.5 uA) becomes the I_b branch (42.5 uA): no change in the block's total.

Review of the bias plan (Y1 to Y4)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One reviewer who had no part in the design got the specification and the plan above
only, and tried to break it with worked cases: arithmetic, and ngspice runs of its own
build of the plan's block (input branch, I_b copy, reference diode, quarter replica,
OTA, nine static cells on vbn; its own sizes where the plan gave none, not the project's
netlist). What held in its decks: diode share 49.2-49.5 % at six corner and temperature
points; tail headroom at the crossing 54-59 mV at ss 1.08 V (-40, 27, 85 C); phase margin
84-85 deg (loop broken at the OTA's input, not by double injection); vbn within 1 % 207 ns
(tt) and 221 ns (ss -40 C) after a 100 ns ramp; the block's current unchanged (about
0.10 mA); span at ff 85 C by arithmetic 1.77-1.86 ns.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - id
     - failing case (as found)
     - severity
     - fix
     - covered by, now
   * - Y1
     - The plan's own figures miss the 0.15 ps/mV budget: a - b -0.19 / -0.24 ps/mV at ss
       -40 C (codes 8 / 120), -0.29 at tt -40 C code 120; what is left sits outside the
       line (twin +0.17, the rest -0.07).
     - serious
     - Not met by the plan: supply_slope stays on signoff/pending with its figure and
       attempts (doc/attempts/supply_slope.md); the a - b slope and each part's are
       printed at codes 8, 64, 120 at every corner and temperature.
     - bench dcdl (supply_slope); row supply_shift (the specification's 3 LSB at tt) on
       the loop.
   * - Y2
     - vbn is now a high-impedance node inside the loop: a 50 mV supply step kicks it
       (0.3733 to 0.3763 V) through the tails' Cgd and the delay error decays with the
       loop's 24 ns; about 17 times the DC slope at the first edge.
     - moderate
     - Decide with the path-level ripple bench, not with DC slopes; a cap from vbn to vss
       or a faster loop if it fails.
     - row supply_ripple (bench ripple, every corner) and the phase sweep of the ripple
       square (doc/budgets.md).
   * - Y3
     - At ff 85 C a cascode under vbn on the OTA's NMOS output does not fit (vbn 0.30 V).
     - minor
     - No cascode on that device (XNA2 drains at vbn, near its diode's Vgs); the NMOS
       cascode sits on the vbp side's mirror (XNB2C), whose drain is near 0.6 V.
     - bench bias_op xna2_headroom_mv at every corner.
   * - Y4
     - The PMOS cascode's size sets the OTA's output device's Vsd and the systematic loop
       error; the plan did not give it.
     - minor
     - XPOC 16/0.5 um (four fingers), so that XPO stays saturated at every corner
       (a 2.8/0.5 um cascode left it 17-46 mV into triode at tt and ff_hot).
     - bench bias_op xpo_headroom_mv and loop_error_mv at every corner.


Revision 4: the supply term of a - b
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - id
     - failing case
     - severity
     - fix
     - covered by, now
   * - R4
     - Supply row 4 LSB at code 122; review R4-1 to R4-7 in doc/attempts/supply_shift.md.
     - serious
     - Isolated pair wells, I_b booster, vbn decoupling.
     - bench loop_supply; rows booster_stability, r1_tail_current.


Departures from the plan
------------------------

- Bias mirror: the first circuit's simple diode-connected mirror (the plan's wide-swing
  cascode sat in triode) is replaced in revision 2 by the specified low-voltage cascoded
  mirror, self-biased from iref through an rppd; at ff_hot its cascode runs in its linear
  region and still holds M1's drain (doc/design_notes.md).
- Receiver: not the plan's Bazes comparator with its output's duty held by a loop, but
  current-mode stages under an offset servo with a built-in offset against the amplitude
  term (review W1-W9 above, and what was built after it).
- Simulation of the drawn line: Magic's netlist with each transistor's fingers merged and
  the layout's dummies left out (layout/merge_extracted.py), for CPU (V4).
- Error amp: PMOS pair instead of the plan's long-L NMOS pair (S2).
- Bench model (model/run_model.py, model/blocks.py, model/davit_model.py):
  200,000 updates of the law, not 20,000: with ripple near half an LSB the code hops
  between limit cycles seldom, and at 20,000 ten seeds spread 0.03 LSB against the 0.02
  the figure must hold to (tests/test_model.py shows two seeds within 0.02). The table
  from bit weights is anchored at the calibration code (70): each weight is measured
  alone from code 0, and their sum missed the line by 0.63 LSB at code 70 at ss_cold
  (table_error_cal_lsb, bench model, clean-clone CI run of 2026-12-23 01:38-02:01;
  model_mean_code_table, the mean the table alone gives, is printed beside the row's
  figure). The transistors' four-update lock starts from the called-for
  code 70, set by its own calibration as in the loop bench, not from the model's
  prediction: waiting for the table run would put the two longest runs in series (8 min
  at ss_cold with Sparse, signoff sim of bench model, 2026-12-22 23:41-23:49, schematic
  blocks, extracted line). code_sigma_lsb is the quiet-supply figure (dither, jitter, the static
  offset at one sigma); code_sigma_ripple_lsb, with the ripple row's square added, is
  printed beside it. The receiver skew and arbiter offset sigmas come from 8 mismatch
  samples each at every corner inside the bench (about 27 % uncertain), not the 20-sample
  rows at tt; the skew runs load each receiver with the one delay stage it drives
  (schematic), not the whole extracted line, to keep the bench short.
- Loop bench: one calibration run at the called-for code (70) instead of codes 0, 127 and
  64, and 8 updates instead of 14 (R8); ripple bench without a quiet run (its quiet code
  is the called-for code 64, which reads the excursion up to 1 LSB high).
