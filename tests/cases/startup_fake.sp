startup_fake: benches/lib/bias_settle.ctl and rx_toggle.ctl on known start-up waveforms
* The bench's node names (xdut.vbn, xdut.vbp, xdut.rp, xdut.sp) from sources in a
* subcircuit; vdd ramps from 0 to 1.2 V in 100 ns and the run is 400 ns, as the bench's.
* Bias: vbn ramps to 0.38 V by 100 ns and steps to its end value 0.4 V at tn; vbp the
* same from 0.76 to 0.8 V at tp. The last sample outside 1 % is 1 ps before the later
* step, so bias_ns = max(tn, tp) - 100 ns - 0.001 ns.
* Receivers: rp is a 160 MHz square from a sine (rising at k x 6.25 ns) with a duty of
* 30 % up to the period that ends at its kr-th rise and 50 % after; up to its gr-th rise
* it also has a 0.45 ns glitch in each low half (a second rise every period, which
* shifts the count of its rises). sp is the same, 1.4 ns later, with ks and gs. So each
* receiver's last bad period ends at its max(k, g)-th rise, and rx_ns is the later of
* max(kr, gr) x 6.25 ns and max(ks, gs) x 6.25 ns + 1.4 ns, less 100 ns. A k past 64
* keeps that receiver at 30 %; -D sdead=1 holds sp low. -D dropsp=1 (or dropvbp=1) leaves
* sp (or vbp) out of the saved vectors. -D rstop=T (sstop=T) holds rp (sp) low from T on: a
* receiver that stops toggling.
* The operating point the bench compares the end values with: vbn_ref = 0.4 V and vbp_ref =
* 0.8 V, ref_tol = 0.02, each set by -D when given. -D kn=0 (kp=0) holds vbn (vbp) at 0 V
* from the start: a bias that never starts.
.param tn=150n tp=120n kr=19 gr=0 ks=23 gs=0 sdead=0 per=6.25n phs=1.4n c30=0.587785
.param rstop=1 sstop=1 kn=1 kp=1
Vdd vdd 0 pwl(0 0 100n 1.2)
.subckt fake_top vdd
Vbn vbn 0 pwl(0 0 100n {0.38*kn} {tn-1p} {0.38*kn} {tn} {0.4*kn})
Vbp vbp 0 pwl(0 0 100n {0.76*kp} {tp-1p} {0.76*kp} {tp} {0.8*kp})
Vgr glr 0 pulse(0 1.2 {0.75*per - 0.25n} 50p 50p 0.4n {per})
Vgs gls 0 pulse(0 1.2 {0.75*per + phs - 0.25n} 50p 50p 0.4n {per})
Brp rp 0 V = (time < rstop ? 1 : 0)*(0.6*(1 + tanh((sin(2*pi*(time)/per) - (time < (kr - 0.25)*per ? c30 : 0))/0.02))
+ + (time < gr*per ? v(glr) : 0))
Bsp sp 0 V = (time < sstop ? 1 : 0)*(1 - sdead)*(0.6*(1 + tanh((sin(2*pi*(time - phs)/per) - (time < (ks - 0.25)*per + phs ? c30 : 0))/0.02))
+ + (time < gs*per + phs ? v(gls) : 0))
.ends fake_top
xdut vdd fake_top
.control
if $?tn
  alterparam tn=$tn
end
if $?tp
  alterparam tp=$tp
end
if $?kr
  alterparam kr=$kr
end
if $?gr
  alterparam gr=$gr
end
if $?ks
  alterparam ks=$ks
end
if $?gs
  alterparam gs=$gs
end
if $?sdead
  alterparam sdead=$sdead
end
if $?rstop
  alterparam rstop=$rstop
end
if $?sstop
  alterparam sstop=$sstop
end
if $?kn
  alterparam kn=$kn
end
if $?kp
  alterparam kp=$kp
end
reset
if $?dropsp
  save vdd xdut.vbn xdut.vbp xdut.rp
end
if $?dropvbp
  save vdd xdut.vbn xdut.rp xdut.sp
end
if $?vbn_ref
else
  set vbn_ref = 0.4
end
if $?vbp_ref
else
  set vbp_ref = 0.8
end
if $?ref_tol
else
  set ref_tol = 0.02
end
if $?noref
  unset vbn_ref
end
tran 10p 400n uic
set tramp = 100e-9
.include ../../benches/lib/bias_settle.ctl
.include ../../benches/lib/rx_toggle.ctl
.endc
.end
