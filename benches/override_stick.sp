override_stick: the loop released at code 0 against a sensor that calls for code 126
* The saturation case of the design review (doc/design_review.rst, S1): at ss_cold the
* line's span is about 2.9 ns and the receivers' duty may reach 55 %; an override to 127
* leaves late = 1, an override to 0 then puts a 2.9 ns ahead of b, so that the two are
* never low together and the arbiter may never precharge. Each update would then push
* against the rail at 0. The logic reloads 64 on the eighth push in a row
* (rtl/davit_logic.sv), from where the arbiter reads the sensor again.
* Calibration in the same deck (lib/calibrate_code.ctl): the override holds code 126 and
* the sensor delay is set so that b's edge comes with a's there. Then one run: override
* at 127 until 30 ns, at 0 until the release at 40 ns, 9 updates. (With 127 only until
* 20 ns and the release at 25 ns the code rose from 0 at the first update, so late was
* not held at 1 there: that run did not reach the case.)
* Figures (lib/stick_codes.ctl): stuck_updates (updates 1-7 that read 0: 7 when the
* arbiter is frozen, fewer when it precharged and the loop left 0 itself), reload_code
* (the code at update 8), climb_codes (code at update 9 minus code at update 8: positive
* when the loop climbs towards 126 again) and end_code.
* Solver: KLU in place of Sparse 1.3, as benches/loop.sp and ripple.sp (at ss_cold
* Sparse's factoring took most of those runs).
* rshunt (1 TOhm from every node to ground, 1 pA at 1 V) lets KLU find the operating point
* at ss_cold: without it gmin and source stepping failed and ngspice fell back to a
* transient operating point (ripple, CI run of 2026-12-23 00:53; op-only copies of that
* deck: KLU fails, KLU with rshunt=1e12 converges by gmin stepping, Sparse by source
* stepping).
.option klu rshunt=1e12
Vdd vdd 0 {vdd}
.include lib/davit_bench.inc
.include ../build/logic/davit_logic_vl.spice
* Override pins: 126 (bit 0 low) in the calibration (stick = 0); in the run (stick = 1)
* 127 until 30 ns, then 0 (100 ps edges).
.param stick=0 ocode=126
Vo0 ovr_code0 0 pwl(0 {stick*vdd} 30n {stick*vdd} 30.1n 0)
Vo1 ovr_code1 0 pwl(0 {vdd} 30n {vdd} 30.1n {(1-stick)*vdd})
Vo2 ovr_code2 0 pwl(0 {vdd} 30n {vdd} 30.1n {(1-stick)*vdd})
Vo3 ovr_code3 0 pwl(0 {vdd} 30n {vdd} 30.1n {(1-stick)*vdd})
Vo4 ovr_code4 0 pwl(0 {vdd} 30n {vdd} 30.1n {(1-stick)*vdd})
Vo5 ovr_code5 0 pwl(0 {vdd} 30n {vdd} 30.1n {(1-stick)*vdd})
Vo6 ovr_code6 0 pwl(0 {vdd} 30n {vdd} 30.1n {(1-stick)*vdd})
.save v(vdd) v(bclk) v(xdut.a) v(xdut.b) v(xdut.rp) v(xdut.late) v(upd) v(code0) v(code1)
+ v(code2) v(code3) v(code4) v(code5) v(code6)
.control
set tstep = 50p
set ccode = 126
set offs = 0
set lsb = 0
set tsense0 = 1.4e-9
.include lib/calibrate_code.ctl
alterparam tsense=$tsense1
alterparam stick=1
alterparam trel=40n
reset
tran $tstep 530n
set nupd = 9
set tfrom = 40e-9
.include lib/read_codes.ctl
.include lib/stick_codes.ctl
.endc
.end
