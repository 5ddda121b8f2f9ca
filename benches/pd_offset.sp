pd_offset: the arbiter's input-referred time offset, with its drivers
* The arbiter (pd) fed as the line feeds it: each input from two inverters of the output
* stage's sizes (spice/dcdl_out.spice: 0.5/1 um, then 1/2 um), with the 5 fF wire of the
* line's arbiter nets (spice/dcdl.spice), and late loaded by a logic input (about 3 fF).
* The drivers' inputs get 100 ps edges; both start low, so the arbiter is precharged at
* the operating point. One rising edge each: a's at 1 ns, b's at 1 ns + dt (dt > 0: b
* later, a came first, late = 0). late is read at 3 ns, after the latch has settled.
* A bisection over dt from -30 to +30 ps (lib/bisect_dt.ctl: 16 runs of 4 ns, 0.004 ps at the end) finds the
* dt where late turns over: the arbiter's offset, pd_offset_ps (0 for a perfect arbiter;
* positive when b must come that much later for a to win). Under mismatch each sample
* gives its own; the row takes their sigma.
* pd_offset_lsb divides it by the line's LSB at tt, 18.8 ps (the dcdl bench at tt,
* schematic, CI run of 2026-12-22 12:55: span 2.39 ns): the arbiter has no line of its own
* to measure an LSB with; the constant is the bench's, not a measured figure of this run.
.param dt=0
Vdd vdd 0 {vdd}
Vina ina 0 pwl(0 0 1n 0 1.1n {vdd})
Vinb inb 0 pwl(0 0 {1n+dt} 0 {1.1n+dt} {vdd})
* drivers (inverting twice, so a and b rise)
XA1N a1 ina 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XA1P a1 ina vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XA2N a a1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XA2P a a1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XB1N b1 inb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XB1P b1 inb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XB2N b b1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XB2P b b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XCwa a 0 cparasitic c=5f
XCwb b 0 cparasitic c=5f
Xdut a b late vdd 0 pd
Cl late 0 3f
.save v(late) v(vdd)
.control
set lsbps = 18.8
set lo = -30e-12
set hi = 30e-12
set nbis = 14
set tstop = 4n
.include lib/bisect_dt.ctl
let pd_offset_ps = 1e12*$dt_turn
let pd_offset_lsb = pd_offset_ps/$lsbps
echo "pd_offset_ps = $&pd_offset_ps"
echo "pd_offset_lsb = $&pd_offset_lsb"
.endc
.end
