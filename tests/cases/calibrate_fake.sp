calibrate_fake: lib/calibrate.ctl (with lib/calibrate_code.ctl) on edges placed by code
* Stand-in for the top cell: a rises at 13.5 ns + ocode * slope (20 ps a code unless
* -D slope=... moves it), rp at 13.2 ns, b at 14.81 ns (30 ps after a at code 64), each a
* 100 ps linear edge (20-80 % in 60 ps); the bench clock crosses 0 rising at 12.5 ns.
* Known answers: lsb_ps 20, span_ns 2.54, delay0_ns 0.3, rise_a_ps and rise_b_ps 60, and
* the sensor delay set to 1.4 - 0.03 = 1.37 ns for code 64 (offs 0). -D amiss=1 puts a's
* edge at code 127 past the end of the run.
.param ocode=64 ovr=0 slope=20p amiss=0
Vdd vdd 0 1.2
Vclk bclk 0 pwl(0 -0.2 12.4n -0.2 12.6n 0.2)
.subckt fake_top vdd
Va a 0 pwl(0 0 {13.45n + ocode*slope + amiss*(ocode/127)*20n} 0 {13.55n + ocode*slope + amiss*(ocode/127)*20n} 1.2)
Vrp rp 0 pwl(0 0 13.15n 0 13.25n 1.2)
Vb b 0 pwl(0 0 14.76n 0 14.86n 1.2)
.ends fake_top
xdut vdd fake_top
.control
if $?slope
  alterparam slope=$slope
end
if $?amiss
  alterparam amiss=$amiss
end
set tstep = 10p
set ccode = 64
set offs = 0
set tsense0 = 1.4e-9
.include ../../benches/lib/calibrate.ctl
echo "tsense1 = $tsense1"
.endc
.end
