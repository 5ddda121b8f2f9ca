lock_start_fake: lib/lock_start.ctl on edges placed by code
* Stand-in for the top cell: a rises at 13.5 ns + ocode * 20 ps, b at tb (default 14.84 ns),
* each a 100 ps linear edge; the bench clock crosses 0 rising at 12.5 ns. The part holds
* the override at pcode (default 64: a at 14.78 ns). Known answers with lsb = 20 ps: b 60 ps
* after a, the lock 3 codes up, 67; tb = 14.70 ns, 80 ps before a, 60. -D bmiss=1 puts b past
* the end of the run; -D lsb=0 asks for pe alone.
.param ocode=64 tb=14.84n bmiss=0
Vdd vdd 0 1.2
Vclk bclk 0 pwl(0 -0.2 12.4n -0.2 12.6n 0.2)
.subckt fake_top vdd
Va a 0 pwl(0 0 {13.45n + ocode*20p} 0 {13.55n + ocode*20p} 1.2)
Vb b 0 pwl(0 0 {tb - 50p + bmiss*20n} 0 {tb + 50p + bmiss*20n} 1.2)
.ends fake_top
xdut vdd fake_top
.control
if $?tb
  alterparam tb=$tb
end
if $?bmiss
  alterparam bmiss=$bmiss
end
if $?pcode
else
  set pcode = 64
end
alterparam ocode=$pcode
if $?lsb
else
  set lsb = 20e-12
end
reset
set tstep = 10p
set cond = "fake"
unset start
.include ../../benches/lib/lock_start.ctl
echo "pe = $pe"
if $?start
  echo "start = $start"
end
.endc
.end
