carry_dnl_fake: benches/lib/carry_dnl.ctl on delays given on the command line
* ngspice -b -D steps="1 1 0.6 1 1 1 1.6" carry_dnl_fake.sp: the delays the generated deck
* leaves (da0, da127, da15, da16, ... da112, in s) for a line of 20 ps LSB from 1 ns at
* code 0, whose step at carry 16k is the k-th of steps, in LSB, so its DNL is that less 1
* (steps are given, not DNLs: compose reads "0 -0.4" as one difference). -D lsb=... sets another
* LSB (a negative one: the line's delay falls with code); -D miss=48 sets da48 to what a
* missing edge leaves (-1 less its edge's time), -D drop=48 leaves da48 out, -D late=48
* puts da48 past dmax (5.75 ns, the deck's next step) and -D nodmax=1 leaves dmax out.
V1 vdd 0 1.2
R1 vdd 0 1meg
.control
op
if $?lsb = 0
  set lsb = 20e-12
end
compose st values $steps
let da0 = 1e-9
let da127 = da0 + 127*$lsb
let j = 0
foreach k 16 32 48 64 80 96 112
  let kb = $k - 1
  set kbelow = "$&kb"
  let da$kbelow = da0 + $kbelow*$lsb
  let da$k = da$kbelow + $lsb*st[j]
  let j = j + 1
end
if $?miss
  let da$miss = -1 - 100e-9
end
if $?drop
  unlet da$drop
end
if $?late
  let da$late = 5.8e-9
end
if $?nodmax = 0
  let dmax = 5.75e-9
end
.include ../../benches/lib/carry_dnl.ctl
.endc
.end
