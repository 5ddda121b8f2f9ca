* blocks_bench.inc: the analog blocks of the top cell davit (spice/davit.spice) without
* the logic, in the bench surroundings of bench_sources.inc, for the benches that measure
* the blocks alone under mismatch (dcdl_dnl, rx). Both receivers, the bias generator, the
* delay line (with its twin, output stages and clock driver) and the arbiter are wired as
* in spice/davit.spice, each with its real load; what the logic was is a load: its clock
* and late pins (the cell netlist's pin capacitance, as build/logic/davit_logic_vl.spice
* gives it: 44.41 fF on clk, 1.42 fF on late). The code pins code0..code6 are the
* deck's: it drives them (with real edges) and each carries the code bus's wire
* (spice/davit.spice, 8 fF).
* preset_n and ovr_en of bench_sources.inc drive nothing here.
* Inner nets keep the names that the loop benches probe: v(xdut.a), v(xdut.rp), ...
.include bench_sources.inc
*
.subckt davit_blocks ref_p ref_n sense_p sense_n iref code0 code1 code2 code3 code4 code5
+ code6 vdd vss
xrxr ref_p ref_n rp rn vdd vss rx
xrxs sense_p sense_n sp sn vdd vss rx
xbias iref vbn vbp vdd vss bias
xdcdl rp rn sp sn code0 code1 code2 code3 code4 code5 code6 vbn vbp a b clk vdd vss dcdl
xpd a b late vdd vss pd
* the logic's input pins
XCclk clk vss cparasitic c=44.41f
XClate late vss cparasitic c=1.42f
* the code bus and the late wire (spice/davit.spice)
XCwc0 code0 vss cparasitic c=8f
XCwc1 code1 vss cparasitic c=8f
XCwc2 code2 vss cparasitic c=8f
XCwc3 code3 vss cparasitic c=8f
XCwc4 code4 vss cparasitic c=8f
XCwc5 code5 vss cparasitic c=8f
XCwc6 code6 vss cparasitic c=8f
XCwl late vss cparasitic c=5f
.ends davit_blocks
*
xdut ref_p ref_n sense_p sense_n iref code0 code1 code2 code3 code4 code5 code6 vdd 0
+ davit_blocks
