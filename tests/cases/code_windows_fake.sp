code_windows_fake: lib/code_windows.ctl and lib/settle_guard.ctl on edges at known times
* The bench's node names come from periodic pulses in two nested subcircuits. The bench
* clock crosses 0 rising at every 6.25 ns; after each crossing rp rises at 0.8 ns, t8p and
* t8n cross at 2.5 ns, a rises at 2.9 ns, sp at 2.1 ns, the twin's outputs cross at 2.4 ns,
* b rises at 2.85 ns: rxr 0.8, rxs 0.7 (tsense0 1.4 ns), line 1.7, twin 0.3, oa 0.4,
* ob 0.45 ns, a - b 50 ps. a's period is 6.25 ns + drift (ngspice -b -D drift=5e-12 ...),
* so a - b grows by drift each period: k periods after t = 0 it is 50 ps + k drift. Two
* windows start at 12.2 and 24.7 ns: reads at the crossings of 12.5 and 18.75 ns, then 25
* and 31.25 ns. The deck's lsb is 20 ps (0.1 LSB = 2 ps). -D late=1 puts a's edges past
* the run's end (a missing edge).
.param drift=0 late=0
Vdd vdd 0 1.2
Vclk bclk 0 sin(0 0.2 160e6)
.subckt fake_line vdd
Vtp t8p 0 pulse(0.6 1.2 2.475n 50p 50p 3n 6.25n)
Vtn t8n 0 pulse(1.2 0.6 2.475n 50p 50p 3n 6.25n)
Vwp tsp 0 pulse(0.6 1.2 2.375n 50p 50p 3n 6.25n)
Vwn tsn 0 pulse(1.2 0.6 2.375n 50p 50p 3n 6.25n)
.ends fake_line
.subckt fake_top vdd
Vrp rp 0 pulse(0 1.2 0.775n 50p 50p 3n 6.25n)
Vsp sp 0 pulse(0 1.2 2.075n 50p 50p 3n 6.25n)
Va a 0 pulse(0 1.2 {2.875n + late*100n} 50p 50p 3n {6.25n + drift})
Vb b 0 pulse(0 1.2 2.825n 50p 50p 3n 6.25n)
xdcdl vdd fake_line
.ends fake_top
xdut vdd fake_top
.control
if $?drift
  alterparam drift=$drift
end
if $?late
  alterparam late=$late
end
reset
tran 5p 38n
set tsense0 = 1.4e-9
set nwin = 2
set wt0 = ( 12.2e-9 24.7e-9 )
.include ../../benches/lib/code_windows.ctl
echo "cw_rxr = $cw_rxr"
echo "cw_rxs = $cw_rxs"
echo "cw_line = $cw_line"
echo "cw_twin = $cw_twin"
echo "cw_oa = $cw_oa"
echo "cw_ob = $cw_ob"
echo "cw_ab = $cw_ab"
echo "cw_step = $cw_step"
set lsb = 20e-12
set sg_run = fake
.include ../../benches/lib/settle_guard.ctl
echo "guard passed"
.endc
.end
