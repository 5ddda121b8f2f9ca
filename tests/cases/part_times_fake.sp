part_times_fake: lib/part_times.ctl on edges placed at known times
* The bench's node names (bclk, xdut.rp, xdut.xdcdl.t8p, ...) come from PWL sources in two
* nested subcircuits. The times are parameters; the .control block moves them with
* alterparam from -D variables (ngspice -b -D t_a=14.9e-9 ...), so a test can swap or
* drop an edge. Defaults: the bench clock crosses 0 rising at 12.5 ns; rp 13.3, t8 15.0,
* a 15.4, sp 14.6, twin 14.9, b 15.35 ns; tsense0 1.4 ns. So rxr 0.8, rxs 0.7, line 1.7,
* twin 0.3, oa 0.4, ob 0.45, ab 0.05 ns. A time past 30 ns puts that edge outside the run.
.param t_rp=13.3n t_t8=15.0n t_a=15.4n t_sp=14.6n t_tw=14.9n t_b=15.35n
Vdd vdd 0 1.2
Vclk bclk 0 pwl(0 -0.2 12.4n -0.2 12.6n 0.2)
.subckt fake_line vdd
Vtp t8p 0 pwl(0 0.6 {t_t8-50p} 0.6 {t_t8+50p} 1.2)
Vtn t8n 0 pwl(0 1.2 {t_t8-50p} 1.2 {t_t8+50p} 0.6)
Vwp tsp 0 pwl(0 0.6 {t_tw-50p} 0.6 {t_tw+50p} 1.2)
Vwn tsn 0 pwl(0 1.2 {t_tw-50p} 1.2 {t_tw+50p} 0.6)
.ends fake_line
.subckt fake_top vdd
Vrp rp 0 pwl(0 0 {t_rp-50p} 0 {t_rp+50p} 1.2)
Vsp sp 0 pwl(0 0 {t_sp-50p} 0 {t_sp+50p} 1.2)
Va a 0 pwl(0 0 {t_a-50p} 0 {t_a+50p} 1.2)
Vb b 0 pwl(0 0 {t_b-50p} 0 {t_b+50p} 1.2)
xdcdl vdd fake_line
.ends fake_top
xdut vdd fake_top
.control
if $?t_a
  alterparam t_a=$t_a
end
if $?t_sp
  alterparam t_sp=$t_sp
end
if $?t_t8
  alterparam t_t8=$t_t8
end
if $?t_rp
  alterparam t_rp=$t_rp
end
reset
tran 10p 30n
set tsense0 = 1.4e-9
.include ../../benches/lib/part_times.ctl
echo "pt_rxr = $pt_rxr"
echo "pt_rxs = $pt_rxs"
echo "pt_line = $pt_line"
echo "pt_twin = $pt_twin"
echo "pt_oa = $pt_oa"
echo "pt_ob = $pt_ob"
echo "pt_ab = $pt_ab"
echo "pt_vdd = $pt_vdd"
.endc
.end
