startup: bias and receivers after a supply ramp, from all nodes at 0 V
* vdd ramps from 0 to the corner's vdd in 100 ns; the bench's reference current and the
* 100 mV-peak inputs are on from the start; no operating point (uic, every node at 0).
* The whole top cell (davit, cosim logic) with the override at code 64.
* bias_ns (lib/bias_settle.ctl): the last time that vbn or vbp lies outside 1 % of its
* value at the end of the run (400 ns), less the ramp's 100 ns; if that time is within
* 50 ns of the end the bias may still be moving, and the deck stops without figures.
* rx_ns (lib/rx_toggle.ctl): the end of the last input period in which either receiver's
* output (rp, sp) is not toggling at the input period (within 5 %) with a duty of 40 to
* 60 %, less 100 ns; the same 50 ns guard at the end of the run.
Vdd vdd 0 pwl(0 0 100n {vdd})
.include lib/davit_bench.inc
.include lib/override_code.inc
.include ../build/logic/davit_logic_vl.spice
.param ovr=1 tpre=110n
.save v(vdd) v(xdut.vbn) v(xdut.vbp) v(xdut.rp) v(xdut.sp)
.control
tran 20p 400n uic
set tramp = 100e-9
.include lib/bias_settle.ctl
.include lib/rx_toggle.ctl
.endc
.end
