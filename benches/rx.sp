rx: skew between the two receivers at 100 mV peak, in LSB of the line
* The analog blocks without the logic (lib/blocks_bench.inc: both receivers with their
* real loads, the delay line's first stage and its twin, the bias, the arbiter on a and b),
* with the sensor model's delay set to one period of the 160 MHz clock, so that both
* receivers see the same sine through equal networks (the pads and terminations are the
* same). The code pins are the deck's: code 0 until tcode, then 127 (100 ps edges).
* skew_ps is the sense receiver's output (sp) rising edge at half supply minus the
* reference receiver's (rp), the mean over rp's first two edges after tskew = 15.625 ns
* (about 18.6 and 24.9 ns), each sp edge the one within half a period of its rp edge
* (lib/rx_skew.ctl). From the operating point the skew settles within 0.3 ps by the
* third period and then drifts by about 0.013 ps a period (the offset servo; this deck's
* circuit run to 100 ns, tt, mismatch seed 2, extracted line, 2026-12-23: 35.81 ps at
* 18.6 ns, 35.52 at 24.9 ns, 34.75 at 93.6 ns). da0, the delay from the bench clock's
* rising zero crossing at 18.75 ns to a's rising edge, is read at code 0; the pins step
* to code 127 at tcode = 29.25 ns, after the last code-0 edge (a at about 20.7 ns, sp at
* about 24.9 ns) and 2 ns before the crossing at 31.25 ns, whose a edge (about 35.5 ns at
* tt) gives da127, and so the LSB: read 2 ns after the step, code 127 read about 2 ps
* long (the bias loop's settling), 0.02 ps of LSB. lib/rx_skew.ctl checks each edge
* against tcode. (Until 2026-12-23 the deck ran the whole top and read rp's two edges
* after 37.6 ns with the step at 45 ns; with rp rising at 37.4 ns the second pair was
* read at 49.9 ns, at code 127.)
* Under mismatch each sample's skew differs; the row takes their sigma.
* Figures: skew_ps, skew_lsb, lsb_ps. Against that deck, at tt (signoff sim, extracted
* line, 2026-12-23): nominal 0.095 / -0.045 ps, seeds 1 2 3: 14.23 / 13.55, 36.39 /
* 34.75, 5.76 / 7.27 ps (this deck / that one); LSB within 0.4 %.
* reltol stays at signoff/davit.toml's 1e-3; largest step 50p, KLU with rshunt (as the
* loop benches): at 20p the nominal skew read 0.11 ps for 0.095.
Vdd vdd 0 {vdd}
.include lib/blocks_bench.inc
* Code pins: every bit 0 until tcode, then 1.
Vd0 code0 0 pwl(0 0 29.25n 0 29.35n {vdd})
Vd1 code1 0 pwl(0 0 29.25n 0 29.35n {vdd})
Vd2 code2 0 pwl(0 0 29.25n 0 29.35n {vdd})
Vd3 code3 0 pwl(0 0 29.25n 0 29.35n {vdd})
Vd4 code4 0 pwl(0 0 29.25n 0 29.35n {vdd})
Vd5 code5 0 pwl(0 0 29.25n 0 29.35n {vdd})
Vd6 code6 0 pwl(0 0 29.25n 0 29.35n {vdd})
* Both receivers at 100 mV peak for the skew row: the 6 dB pad in the reference channel
* too (lib/bench_sources.inc), so both see the same network and amplitude.
.param refpad=1 tsense=6.25n
.option klu rshunt=1e12
.save v(vdd) v(bclk) v(xdut.a) v(xdut.rp) v(xdut.sp)
.control
tran 50p 38.5n
set tskew = 15.625e-9
set tcode = 29.25e-9
.include lib/rx_skew.ctl
.endc
.end
