loop: the whole DLL from preset against a sensor 6 LSB past code 64
* Calibration in the same deck and mismatch sample (lib/calibrate_code.ctl): the override
* holds code 70 for one short run, and the sensor delay is set so that b's edge comes
* with a's there: the sensor calls for code 70, 6 steps of the line's own past preset.
* Preset (code 64), release, 10 updates; the code is read at each rising edge of upd
* (four clocks after each update, while the code is still).
* Figures: settle_updates (the first update from which the code stays within 1 LSB of
* 70 up to the last; 99 when the last update is outside), lock_code (the mean of the four
* updates from the turn, the last update of the walk from 64, wherever that lock is: a loop
* that locks five codes high reads five codes high), lock_error_lsb (|lock_code - 70|), these
* three from lib/settle_lock.ctl, which prints no figure and exits 1 when the code has not
* turned with four updates to spare or spans more than two codes from the turn on; and from
* the calibration the 20-80 % rise times at the arbiter inputs (R7). 10 updates: the walk of
* six codes turns at update 6 or 7, and four more follow; the run is among the longest of
* the project (CPU, doc/budgets.md).
* Solver: KLU in place of Sparse 1.3, the same tolerances and step control: at ss_cold
* Sparse's factoring took most of the run (389 s against 201 s with KLU on a copy of the
* ss_cold run, same codes, sensor delay and figures: settle 5, lock 69.5; 2026-12-23
* 00:19-00:27; benches/ripple.sp says more).
* rshunt (1 TOhm from every node to ground, 1 pA at 1 V) lets KLU find the operating point
* at ss_cold: without it gmin and source stepping failed and ngspice fell back to a
* transient operating point (ripple, CI run of 2026-12-23 00:53; op-only copies of that
* deck: KLU fails, KLU with rshunt=1e12 converges by gmin stepping, Sparse by source
* stepping).
.option klu rshunt=1e12
Vdd vdd 0 {vdd}
.include lib/davit_bench.inc
.include lib/override_code.inc
.include ../build/logic/davit_logic_vl.spice
.save v(vdd) v(bclk) v(xdut.a) v(xdut.b) v(xdut.rp) v(upd) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6)
.control
* Largest step 50p in every run of this deck (calibration too): the figures are codes read
* against a calibration made with the same step, and 50p takes about 17 % less CPU than
* 20p (doc/budgets.md); the few-ps timing figures come from the dcdl bench at 20p.
set tstep = 50p
set ccode = 70
set offs = 0
set lsb = 0
set tsense0 = 1.4e-9
set target = 70
.include lib/calibrate_code.ctl
alterparam tsense=$tsense1
alterparam ovr=0
alterparam tpre=5n
reset
tran $tstep 540n
set nupd = 10
set tfrom = 5e-9
set start = 64
.include lib/read_codes.ctl
if nread < $nupd
  echo "ERROR: only $&nread updates read"
  quit 1
end
.include lib/settle_lock.ctl
.endc
.end
