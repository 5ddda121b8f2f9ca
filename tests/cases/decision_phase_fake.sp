decision_phase_fake: lib/ripple_phase.ctl and lib/decision_phase.ctl on known edges
* ngspice -b [-D da64=2e-9] [-D rph=6] [-D d1=.. d2=.. d3=.. d4=..] [-D dupd=..] [-D amiss=1]
*   decision_phase_fake.sp
* ripple_phase.ctl gets the calibration's crossing cs = 12.5 ns and da64 (default 2 ns): a's
* edges at 14.5 + k 6.25 ns, the one near 10.5 ns is 8.25 ns, so the release is at 5.125
* ns, the first decision edge at 45.75 ns and the first step from 45.75 - rph - 0.5 ns.
* The stand-in a (xdut.a) rises at 8.25 ns + k 6.25 ns + d, with d = d1, d2, d3, d4 (ns) in
* the blocks of decision edges 1-4 (45.75 + 50 (k - 1) ns); upd rises five periods and
* 0.4 ns after each decision edge, plus dupd (ns). -D amiss=1 holds a low after 100 ns.
* decision_phase.ctl then checks four updates and prints the phase from each step's
* centre (45.75 - rph + 50 (k - 1) ns) to a's edge: rph + d_k.
.param d1=0 d2=0 d3=0 d4=0 dupd=0 amiss=0 per=6.25n
V1 vdd 0 1.2
.subckt fake_top vdd
Ba a 0 V = (amiss > 0.5 && time > 100n) ? 0 : 0.6*(1 + tanh(sin(2*pi*(time - 8.25n - 1n*(time < 70n ? d1 : (time < 120n ? d2 : (time < 170n ? d3 : d4))))/per)/0.02))
Ra a 0 1meg
.ends fake_top
xdut vdd fake_top
Vupd upd 0 pulse(0 1.2 {45.75n + 31.25n + 0.4n + dupd*1n} 50p 50p 12.5n 50n)
.control
if $?d1
  alterparam d1=$d1
end
if $?d2
  alterparam d2=$d2
end
if $?d3
  alterparam d3=$d3
end
if $?d4
  alterparam d4=$d4
end
if $?dupd
  alterparam dupd=$dupd
end
if $?amiss
  alterparam amiss=$amiss
end
reset
tran 10p 250n
let cs = 12.5e-9
if $?da64
else
  set da64 = 2e-9
end
if $?rph
  let rph_in = $rph
else
  let rph_in = 6
end
.include ../../benches/lib/ripple_phase.ctl
echo "trel = $trel_s"
echo "tdec1 = $tdec1_s"
echo "tsq = $tsq_s"
set nupd = 4
.include ../../benches/lib/decision_phase.ctl
.endc
.end
