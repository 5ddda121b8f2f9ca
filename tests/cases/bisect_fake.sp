bisect_fake: lib/bisect_dt.ctl on a stand-in arbiter that turns over at a known dt
* Not a circuit of the IP: a behavioural stand-in whose decision is known. Node s
* integrates v(a) - v(b), which after both edges is 1.2 V * dt; late is high when
* dt > off. ngspice -b -D off=7e-12 bisect_fake.sp prints dt_turn, which must be off;
* that does not exist.
.param dt=0 off=0
Vdd vdd 0 1.2
Va a 0 pwl(0 0 1n 0 1.1n 1.2)
Vb b 0 pwl(0 0 {1n+dt} 0 {1.1n+dt} 1.2)
Bi 0 s I = v(a) - v(b)
Cs s 0 1
Rs s 0 1e15
Blate late 0 V = 0.6*(1 + tanh((v(s) - 1.2*off)/1e-17))
.control
alterparam off=$off
set lo = -30e-12
set hi = 30e-12
set nbis = 14
set tstop = 3n
end
.include ../../benches/lib/bisect_dt.ctl
echo "dt_turn = $dt_turn"
.endc
.end
