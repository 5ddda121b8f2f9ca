lock_spread_seq: lib/lock_mean.ctl on three code sequences, then lib/code_spread.ctl
* ngspice -b -D s1="64 65 64 65" -D s2="66 66 67 65" -D s3="63 64 63 63" -D n3=4
*   lock_spread_seq.sp
* Each sequence stands for codes 1-4 of one locked run (codes[0] unused, as
* read_codes.ctl leaves it); n3 is the third run's nread. Prints spread = <largest mean
* minus smallest>. -D nmeans=2 asks for another count than the three runs give.
V1 vdd 0 1.2
R1 vdd 0 1meg
.control
op
unset mlist
compose codes values 0 $s1
let nread = 4
set cond = "run 1"
.include ../../benches/lib/lock_mean.ctl
compose codes values 0 $s2
let nread = 4
set cond = "run 2"
.include ../../benches/lib/lock_mean.ctl
compose codes values 0 $s3
let nread = $n3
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
