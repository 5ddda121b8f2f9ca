idd: supply current at typical, locked, with the logic as the kit's standard cells
* The logic is build/logic/davit_logic_cells.spice (Yosys onto sg13g2 cells, at
* transistor level). Calibration (lib/calibrate_code.ctl) sets the sensor to call for code 64;
* then override 64, release at 10 ns, 2 updates. The current is the mean of the whole
* supply current (all blocks, the bench's 10 uA reference included) from the first rising
* edge of upd to the second: one whole block of 8 reference periods, holding one update
* (lib/update_current.ctl).
* Figures: supply_ma; lock_code (mean of updates 1-2, one period of the two-code cycle,
* for the cross-check with the cosim loop benches). Two updates, not four: with the logic
* at transistor level this run costs about 2 CPU s a simulated ns (doc/budgets.md).
Vdd vdd 0 {vdd}
.include lib/davit_bench.inc
.include lib/override_code.inc
.include ../build/logic/davit_logic_cells.spice
.param trel=10n
.save v(vdd) v(bclk) v(xdut.a) v(xdut.b) v(xdut.rp) v(upd) v(code0) v(code1) v(code2)
+ v(code3) v(code4) v(code5) v(code6) i(vdd)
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
set nupd = 2
set tstop = 150e-9
alterparam ocode=64
reset
.include lib/hold_run.ctl
if nread < 2
  echo "ERROR: only $&nread updates read"
  quit 1
end
.include lib/update_current.ctl
let lock = mean(codes[1,2])
echo "lock_code = $&lock"
.endc
.end
