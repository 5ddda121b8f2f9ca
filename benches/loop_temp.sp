loop_temp: mean locked code over temperature at typical, sensor fixed
* Calibration at 25 C (lib/calibrate_code.ctl) sets the sensor to call for code 64 there;
* one more short run with the override at code 72 gives the line's step near 64 at 25 C
* (lsb = -(b - a at 72)/8, lib/lock_start.ctl). Then three locked runs with that sensor,
* each from the override at that condition's own lock, released at 10 ns, 4 updates:
* 25 C from code 64 (where the calibration put the lock); -40 and 85 C (option temp after
* the reset) each from the code that a short run there (override at 64, lib/lock_start.ctl)
* finds the lock at: 64 + (b - a)/lsb, rounded. Each run's mean (lib/lock_mean.ctl) is that
* of four updates where the code dithers, from the update before its walk turns: a start in
* the dither or one code from it gives updates 1-4; a run still walking (no turn with four
* updates to spare) or spanning more than 2 codes stops the deck without a figure.
* Before, the -40 and 85 C runs started from the 25 C mean and averaged updates 1-4, which
* held the walk between the two locks.
* Figure: code_drift_lsb = largest minus smallest of the three means (codes = LSB; lib/code_spread.ctl).
Vdd vdd 0 {vdd}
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
* the line's step near 64 at 25 C
set cond = "25 C"
set pcode = 72
set lsb = 0
alterparam ocode=72
reset
option temp=25
.include lib/lock_start.ctl
let lsbv = -1*($pe)/8
if lsbv < 1e-12
  echo "ERROR: loop_temp: the line's step near code 64 is $&lsbv s"
  quit 1
end
set lsb = "$&lsbv"
set nupd = 4
set tstop = 250e-9
unset mlist
set start = 64
alterparam ocode=64
reset
option temp=25
.include lib/hold_run.ctl
.include lib/lock_mean.ctl
foreach c -40 85
  set cond = "$c C"
  set pcode = 64
  alterparam ocode=64
  reset
  option temp=$c
  .include lib/lock_start.ctl
  alterparam ocode=$start
  reset
  option temp=$c
  .include lib/hold_run.ctl
  .include lib/lock_mean.ctl
end
set nmeans = 3
.include lib/code_spread.ctl
let code_drift_lsb = spread
echo "code_drift_lsb = $&code_drift_lsb"
.endc
.end
