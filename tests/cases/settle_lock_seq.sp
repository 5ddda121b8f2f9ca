settle_lock_seq: lib/settle_lock.ctl on a code sequence given on the command line
* ngspice -b -D seq="65 66 67 68 69 70 69 70 69 70" -D nread=10 -D nupd=10 -D start=64
*   -D target=70 settle_lock_seq.sp
* codes[0] is unused, as read_codes.ctl leaves it. nread stands for read_codes.ctl's
* count, nupd for the deck's count of updates, start for the code the run started from; a
* seq that is not numbers leaves codes undefined.
V1 vdd 0 1.2
R1 vdd 0 1meg
.control
op
compose codes values 0 $seq
let nread = $nread
.include ../../benches/lib/settle_lock.ctl
.endc
.end
