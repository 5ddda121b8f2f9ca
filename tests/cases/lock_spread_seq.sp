lock_spread_seq: lib/lock_mean.ctl on three code sequences, then lib/code_spread.ctl
* ngspice -b -D s1="64 65 64 65" -D s2="66 66 67 65" -D s3="63 64 63 63" [-D st1=65 -D st2=65
*   -D st3=64] [-D nupd=4] [-D n3=4] lock_spread_seq.sp
* Each sequence stands for codes 1-nupd of one locked run (codes[0] unused, as read_codes.ctl
* leaves it) started from the override at st1, st2, st3 (65, 65, 64 unless given); n3 is
* the third run's nread (nupd unless given). Prints spread = <largest mean minus smallest>.
* -D nmeans=2 asks for another count than the three runs give.
V1 vdd 0 1.2
R1 vdd 0 1meg
.control
op
unset mlist
if $?nupd
else
  set nupd = 4
end
if $?n3
else
  set n3 = $nupd
end
if $?st1
else
  set st1 = 65
end
if $?st2
else
  set st2 = 65
end
if $?st3
else
  set st3 = 64
end
compose codes values 0 $s1
let nread = $nupd
set start = $st1
set cond = "run 1"
.include ../../benches/lib/lock_mean.ctl
compose codes values 0 $s2
let nread = $nupd
set start = $st2
set cond = "run 2"
.include ../../benches/lib/lock_mean.ctl
compose codes values 0 $s3
let nread = $n3
set start = $st3
set cond = "run 3"
.include ../../benches/lib/lock_mean.ctl
if $?nmeans
else
  set nmeans = 3
end
.include ../../benches/lib/code_spread.ctl
echo "spread = $&spread"
.endc
.end
