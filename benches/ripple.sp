ripple: code excursion under a 50 mV pp, 10 MHz square on the supply
* Calibration (lib/calibrate_code.ctl) sets the sensor to call for code 64 at this corner.
* The quiet code is 64, the code that the calibrated sensor calls for: the quiet loop
* holds it within its two-code dither (the loop bench shows the cycle about the called-for
* code). No quiet run is made: it would add about 200 ns to what is already one of the longest
* runs of the project (doc/budgets.md). The dither counts in the excursion, so the figure reads up to 1 LSB high, never low.
* Ripple run: override to the quiet code, released between two clock edges; a 10 MHz
* square of 50 mV pp (1 ns edges, centred on vdd, low until its first step) on the supply;
* 12 updates.
* Phase: the square's period (100 ns) is two update blocks, so every decision sees a step
* at the same time before it. rph (ns) is that time: each step's centre comes rph before a
* decision edge (the rising edge of a that starts period 7 of a block, where the arbiter
* decides the next update). The deck places it from its own calibration: a's edges at
* the quiet code come at the calibration's crossing + da64 + k 6.25 ns; the release (trel)
* is put half a period before one of them, within 3.2 ns of 10 ns, so that edge is the
* first after the release and the block's first (rtl/davit_logic.sv), and the decision of
* update k is 6 periods later plus (k - 1) blocks. The first step is the first that keeps
* rph before a decision (15-40 ns after the release). After the run each upd rise must
* come 31.25 ns (five periods) after its decision edge within 1 ns, and each decision edge
* of a is found within 1.5 ns of where it was placed, else an ERROR line and exit 1: the
* phase is the circuit's, not assumed. Prints step_to_decision_min_ns and _max_ns, the least
* and the largest measured (from a step's centre to a's edge).
* Before: the square started at the release (10 ns) and every decision fell 36-43 ns after
* a step at every corner, the one phase the bench looked at.
* rph's default, 1 ns, is the worst of the sweep `make ripple-phase` (rph 1, 3, 6, 12, 25 ns
* at tt, ss_cold and ff_hot, 2026-12-23 06:00-06:36; extracted line, schematic rx, bias,
* pd): every run read 1 LSB, the two-code dither (65/64 or 63/64), and each measured phase
* was within 0.16 ns of its rph. On that tie (ss_cold too read 1 LSB at every phase) the row
* runs the step that comes latest, 1 ns before each decision.
* Figure: code_excursion_lsb = the largest |code - quiet code| over the 12 updates
* (lib/excursion.ctl).
* Solver: KLU in place of Sparse 1.3 (this was the longest run of the project,
* doc/budgets.md). The same tolerances and step control: at ss_cold Sparse spent 184 of
* 422 s of analysis factoring the matrix, KLU 15 s. The 12 codes were the same, and a - b
* at the arbiter moved by at most 1.3 ps (0.35 ps mean) over its first 100 edges (ngspice
* rusage and meas on copies of this deck's ss_cold run, 2026-12-23 00:05-00:14). KLU
* breaks .noise; this deck has none.
* rshunt (1 TOhm from every node to ground, 1 pA at 1 V) lets KLU find the operating point
* at ss_cold: without it gmin and source stepping failed and ngspice fell back to a
* transient operating point (ripple, CI run of 2026-12-23 00:53; op-only copies of that
* deck: KLU fails, KLU with rshunt=1e12 converges by gmin stepping, Sparse by source
* stepping).
.option klu rshunt=1e12
.param rip=0 tsq=10n rph=1
Vdd vdd0 0 {vdd-0.025*rip}
Vrip vdd vdd0 pulse(0 {0.05*rip} {tsq} 1n 1n 49n 100n)
* rph made readable in the control section (v(rphv) in ns)
Vph rphv 0 {rph}
Rph rphv 0 1meg
.include lib/davit_bench.inc
.include lib/override_code.inc
.include ../build/logic/davit_logic_vl.spice
.param trel=10n
.save v(vdd) v(bclk) v(xdut.a) v(xdut.b) v(xdut.rp) v(upd) v(code0) v(code1) v(code2)
+ v(code3) v(code4) v(code5) v(code6) v(rphv)
.control
* Largest step 50p in every run of this deck (calibration too): the figures are codes read
* against a calibration made with the same step, and 50p takes about 17 % less CPU than
* 20p (doc/budgets.md); the few-ps timing figures come from the dcdl bench at 20p.
set tstep = 50p
set ccode = 64
set offs = 0
set lsb = 0
set tsense0 = 1.4e-9
.include lib/calibrate_code.ctl
let rph_in = v(rphv)
.include lib/ripple_phase.ctl
alterparam tsense=$tsense1
alterparam trel=$trel_s
alterparam tsq=$tsq_s
set quiet = 64
set nupd = 12
set tstop = 650e-9
alterparam ocode=$quiet
alterparam rip=1
reset
.include lib/hold_run.ctl
.include lib/excursion.ctl
.include lib/decision_phase.ctl
let code_excursion_lsb = excursion
echo "code_excursion_lsb = $&code_excursion_lsb"
.endc
.end
