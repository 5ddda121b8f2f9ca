loop_supply: mean locked code over the supply range at typical, sensor fixed
* Calibration at 1.2 V (lib/calibrate_code.ctl) sets the sensor to call for code 64 there.
* Then three locked runs with that sensor, each from the override, released at 10 ns:
* 1.2 V from code 64 (where the calibration put the lock), 4 updates, mean of updates 1-4;
* 1.08 and 1.32 V (alterparam) from the 1.2 V mean rounded, 4 updates, mean of updates
* 1-4 (two whole cycles of the two-code dither; a start one code from the new lock
* joins the cycle at the first update). A run whose four averaged codes span more
* than 2 codes is still travelling: the deck stops without a figure (lib/lock_mean.ctl).
* Figure: code_shift_lsb = largest minus smallest of the three means (codes = LSB; lib/code_spread.ctl).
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
set nupd = 4
set tstop = 250e-9
alterparam ocode=64
reset

.include lib/hold_run.ctl
unset mlist
set cond = "vdd 1.2 V"
.include lib/lock_mean.ctl
let st = floor(m + 0.5)
set start = "$&st"
set nupd = 4
set tstop = 250e-9
foreach c 1.08 1.32
  alterparam ocode=$start
  alterparam vdd=$c
  reset
  .include lib/hold_run.ctl
  set cond = "vdd $c V"
  .include lib/lock_mean.ctl
end
set nmeans = 3
.include lib/code_spread.ctl
let code_shift_lsb = spread
echo "code_shift_lsb = $&code_shift_lsb"
.endc
.end
