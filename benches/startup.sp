startup: bias and receivers after a supply ramp, from all nodes at 0 V
* vdd ramps from 0 to the corner's vdd in 100 ns; the bench's reference current and the
* inputs are on from the start, both receivers at the specification's least amplitude,
* 100 mV peak (refpad = 1, sensepad = 1: lib/bench_sources.inc); no operating point for the
* run (uic, every node at 0). The whole top cell (davit, Verilator logic) with the override at
* code 64.
* Reference: first an .op of the same deck with vdd at the corner's value from t = 0 (vr0 =
* 1), whose vbn and vbp are what the ramped run must reach (lib/bias_settle.ctl; within 2 %).
* bias_ns (lib/bias_settle.ctl): the last time that vbn or vbp lies outside 1 % of its
* value at the end of the run (800 ns), less the ramp's 100 ns; if that time is within
* 50 ns of the end the bias may still be moving, and the deck stops without figures; so it
* does when the end values are not the operating point's.
* rx_ns (lib/rx_toggle.ctl): the end of the last input period in which either receiver's
* output (rp, sp) is not toggling at the input period (within 5 %) with a duty of 40 to
* 60 %, less 100 ns; each receiver must toggle to the end of the run; the same 50 ns guard.
* Solver: KLU with rshunt (1 TOhm from every node to ground, 1 pA at 1 V), as in the loop
* decks: the reference .op of the whole top at ss_cold failed with Sparse 1.3 (gmin and source
* stepping, then the transient op: timestep too small; signoff sim, 2026-12-23 06:09).
.option klu rshunt=1e12
.param vr0=0
Vdd vdd 0 pwl(0 {vr0*vdd} 100n {vdd})
.include lib/davit_bench.inc
.include lib/override_code.inc
.include ../build/logic/davit_logic_vl.spice
.param ovr=1 tpre=110n refpad=1 sensepad=1
.save v(vdd) v(xdut.vbn) v(xdut.vbp) v(xdut.rp) v(xdut.sp)
.control
alterparam vr0=1
reset
op
let vbn_op = -1
let vbp_op = -1
let vbn_op = v(xdut.vbn)
let vbp_op = v(xdut.vbp)
set vbn_ref = "$&vbn_op"
set vbp_ref = "$&vbp_op"
set ref_tol = 0.02
alterparam vr0=0
reset
* 800 ns: since vbn's 3.8 pF decoupling (spice/bias.spice, block 7) the replica loop's
* amplifier slews vbn for longer (about 375 ns at tt and 555 ns at ss_cold after the ramp
* in a scratch run of the bias with nine static cells; 82 and 124 ns without it).
tran 20p 800n uic
set tramp = 100e-9
.include lib/bias_settle.ctl
.include lib/rx_toggle.ctl
.endc
.end
