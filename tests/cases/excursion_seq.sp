excursion_seq: lib/excursion.ctl on a code sequence given on the command line
* ngspice -b -D seq="64 65 63 62 64 65" -D nread=6 -D nupd=6 -D quiet=64 excursion_seq.sp
* codes[0] is unused, as read_codes.ctl leaves it; nread stands for read_codes.ctl's count.
V1 vdd 0 1.2
R1 vdd 0 1meg
.control
op
compose codes values 0 $seq
let nread = $nread
.include ../../benches/lib/excursion.ctl
echo "excursion = $&excursion"
.endc
.end
