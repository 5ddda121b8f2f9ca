rx_skew_fake: benches/lib/rx_skew.ctl on edges placed at known times
* The bench's node names (bclk, xdut.rp, xdut.sp, xdut.a) from sources in a subcircuit.
* rp rises every 6.25 ns, at tr (38.3 ns unless -D tr=... moves it) and a whole number of
* periods from it; sp rises sa after the even ones of those edges (tr itself, tr + 2 periods,
* ...) and sb after the odd ones, so the two measured pairs give sa and sb, in either order,
* and skew_ps = (sa + sb) / 2. spend and rpend (s) stop sp and rp toggling. The bench clock
* crosses 0 rising at every 6.25 ns; a rises d0 after each crossing before 45 ns and
* d0 + 127 lsb after each from 50 ns. Defaults: sa = sb = 22 ps, d0 1 ns, lsb 20 ps.
* Every edge is a 50 ps linear ramp through vdd/2 at its time. The deck's times for
* lib/rx_skew.ctl: tskew 37.6 ns and tcode 45 ns (-D tskew=..., -D tcode=... move them;
* -D notskew=1 or -D notcode=1 leaves one unset).
.param tr=38.3n sa=22p sb=22p per=6.25n d0=1n lsb=20p spend=1 rpend=1
Vdd vdd 0 1.2
Vclk bclk 0 sin(0 0.4 160e6)
.subckt fake_top vdd
Vrp rpp 0 pulse(0 1.2 {tr - 6*per - 25p} 50p 50p {per/2 - 50p} {per})
Vsa spa 0 pulse(0 1.2 {tr - 6*per + sa - 25p} 50p 50p {per/2 - 50p} {2*per})
Vsb spb 0 pulse(0 1.2 {tr - 5*per + sb - 25p} 50p 50p {per/2 - 50p} {2*per})
Brp rp 0 V = time < rpend ? v(rpp) : 0
Bsp sp 0 V = time < spend ? max(v(spa), v(spb)) : 0
Va0 a0 0 pulse(0 1.2 {per + d0 - 25p} 50p 50p {per/2 - 50p} {per})
Va1 a1 0 pulse(0 1.2 {8*per + d0 + 127*lsb - 25p} 50p 50p {per/2 - 50p} {per})
Ba a 0 V = time < 45n ? v(a0) : v(a1)
.ends fake_top
xdut vdd fake_top
.control
if $?tr
  alterparam tr=$tr
end
if $?sa
  alterparam sa=$sa
end
if $?sb
  alterparam sb=$sb
end
if $?lsb
  alterparam lsb=$lsb
end
if $?spend
  alterparam spend=$spend
end
if $?rpend
  alterparam rpend=$rpend
end
reset
tran 5p 56n
if $?notskew = 0
  if $?tskew = 0
    set tskew = 37.6e-9
  end
end
if $?notcode = 0
  if $?tcode = 0
    set tcode = 45e-9
  end
end
.include ../../benches/lib/rx_skew.ctl
.endc
.end
