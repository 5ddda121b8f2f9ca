stick_seq: benches/lib/stick_codes.ctl on a code sequence given on the command line
* ngspice -b -D seq="0 0 0 0 0 0 0 64 65" -D nread=9 stick_seq.sp
* codes[0] is unused, as read_codes.ctl leaves it; nread stands for read_codes.ctl's count.
V1 vdd 0 1.2
R1 vdd 0 1meg
.control
op
compose codes values 0 $seq
let nread = $nread
.include ../../benches/lib/stick_codes.ctl
.endc
.end
