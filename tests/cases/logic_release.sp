* davit_logic, any of its three views: the override released before the clock's first edge.
* Run by tests/test_logic_netlists.py (the cosim and cell views) and tests/test_logic_vl.py
* (the Verilator view) in a scratch folder that holds the kit's .spiceinit and
* davit_logic_view.spice. Writes logic_release.txt (outputs on a 0.1 ns grid).
* preset_n starts high and is pulsed low 0.4-2 ns (the Verilator view needs an edge);
* ovr_en is high 4-14 ns with ovr_code = 120 (1111000: a swapped bus order reads 15) and the
* clock is still: the code follows at once and holds 120 after the release. ovr_code moves to
* 5 at 16 ns: not taken. The clock starts at 25 ns (edge k rising 50 % at 25 + 6.25 k ns):
* edge 0 loads the held 120 and is the block's first, edge 7 (68.75 ns) the eighth, which
* updates to 121 (late = 0). A view that loads the override only on clock edges runs from 64.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include davit_logic_view.spice
.param vdd=1.2
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 24.975n 50p 50p 3.075n 6.25n)
vpre preset_n 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0 1.975n 0 2.025n {vdd})
vlate late 0 0
voe ovr_en 0 pwl(0 0 3.975n 0 4.025n {vdd} 13.975n {vdd} 14.025n 0)
vo0 ovr_code0 0 pwl(0 0 15.975n 0 16.025n {vdd})
vo1 ovr_code1 0 0
vo2 ovr_code2 0 pwl(0 0 15.975n 0 16.025n {vdd})
vo3 ovr_code3 0 pwl(0 {vdd} 15.975n {vdd} 16.025n 0)
vo4 ovr_code4 0 pwl(0 {vdd} 15.975n {vdd} 16.025n 0)
vo5 ovr_code5 0 pwl(0 {vdd} 15.975n {vdd} 16.025n 0)
vo6 ovr_code6 0 pwl(0 {vdd} 15.975n {vdd} 16.025n 0)
xdut clk preset_n ovr_en ovr_code0 ovr_code1 ovr_code2 ovr_code3 ovr_code4 ovr_code5 ovr_code6
+ late code0 code1 code2 code3 code4 code5 code6 upd vdd 0 davit_logic
.control
set num_threads=1
option klu
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(upd) v(clk)
tran 0.1n 72n
linearize v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(upd)
set wr_singlescale
set wr_vecnames
wrdata logic_release.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(upd)
.endc
.end
