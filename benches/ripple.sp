ripple: code excursion under a 50 mV pp, 10 MHz square on the supply
* Calibration (lib/calibrate_code.ctl) sets the sensor to call for code 64 at this corner.
* The quiet code is 64, the code that the calibrated sensor calls for: the quiet loop
* holds it within its two-code dither (the loop bench shows the cycle about the called-for
* code). No quiet run is made: it would add about 200 ns to what is already one of the longest
* runs of the project (doc/budgets.md). The dither counts in the excursion, so the figure reads up to 1 LSB high, never low.
* Ripple run: override to the quiet code; at its release (10 ns) a 10 MHz square of
* 50 mV pp (1 ns edges, centred on vdd) starts on the supply; 12 updates.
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
.param rip=0
Vdd vdd0 0 {vdd-0.025*rip}
Vrip vdd vdd0 pulse(0 {0.05*rip} 10n 1n 1n 49n 100n)
.include lib/davit_bench.inc
.include lib/override_code.inc
.include ../build/logic/davit_logic_vl.spice
.param trel=10n
.save v(vdd) v(bclk) v(xdut.a) v(xdut.b) v(xdut.rp) v(upd) v(code0) v(code1) v(code2)
+ v(code3) v(code4) v(code5) v(code6)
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
alterparam tsense=$tsense1
set quiet = 64
set nupd = 12
set tstop = 650e-9
alterparam ocode=$quiet
alterparam rip=1
reset
.include lib/hold_run.ctl
.include lib/excursion.ctl
let code_excursion_lsb = excursion
echo "code_excursion_lsb = $&code_excursion_lsb"
.endc
.end
