rx: skew between the two receivers at 100 mV peak, in LSB of the line
* The whole top cell (davit) in its bench (lib/davit_bench.inc), with the sensor model's
* delay set to one period of the 160 MHz clock, so that both receivers see the same sine
* through equal networks (the pads and terminations are the same). With the override at
* code 0, skew_ps is the sense receiver's output (sp) rising edge at half supply minus the
* reference receiver's (rp), the mean over rp's first two edges after 37.6 ns, when the
* coupling networks have settled (time constant about 2 ns; the offset servo's drift under
* mismatch is not settled there: spice/rx.spice), each sp edge the one within half a period
* of its rp edge (lib/rx_skew.ctl); da0 is the delay from the bench clock's rising zero
* crossing to a's rising edge. At 45 ns the override steps to code 127 (after the last
* measured edge, the receivers' second at about 44.5 ns, and before the reference edge of
* the crossing at 50 ns enters the line); that edge gives da127, and so the LSB.
* Under mismatch each sample's skew differs; the row takes their sigma.
* Figures: skew_ps, skew_lsb, lsb_ps.
* reltol stays at signoff/davit.toml's 1e-3: with no mismatch at tt the skew moved by
* 0.1 ps (3.14 to 3.23 ps) from 1e-4, for 30 % less CPU.
Vdd vdd 0 {vdd}
.include lib/davit_bench.inc
* Override pins: every bit 0 until 45 ns, then 1 (code 0, then 127; 100 ps edges).
Vo0 ovr_code0 0 pwl(0 0 45n 0 45.1n {vdd})
Vo1 ovr_code1 0 pwl(0 0 45n 0 45.1n {vdd})
Vo2 ovr_code2 0 pwl(0 0 45n 0 45.1n {vdd})
Vo3 ovr_code3 0 pwl(0 0 45n 0 45.1n {vdd})
Vo4 ovr_code4 0 pwl(0 0 45n 0 45.1n {vdd})
Vo5 ovr_code5 0 pwl(0 0 45n 0 45.1n {vdd})
Vo6 ovr_code6 0 pwl(0 0 45n 0 45.1n {vdd})
.include ../build/logic/davit_logic_vl.spice
.param ovr=1
* Both receivers at 100 mV peak for the skew row: the 6 dB pad in the reference channel
* too (lib/bench_sources.inc), so both see the same network and amplitude.
.param refpad=1
.save v(vdd) v(bclk) v(xdut.a) v(xdut.rp) v(xdut.sp)
.control
alterparam tsense=6.25e-9
reset
tran 20p 56n
.include lib/rx_skew.ctl
.endc
.end
