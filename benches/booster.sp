* booster: stability of the bias generator's booster loop by double injection at the cascode's gate (davit-delay)
*
* The booster (spice/bias.spice, block 2a) holds I_b's copy at M1's drain by driving the
* cascode XBC's gate. Its loop is broken between the booster's output (gna: its output
* devices and its gate capacitor) and the cascode's gate gn, using bias_core's two ports
* for them (`bias` joins them). Every load stays in place: XBC, the copy XBN, the
* reference diode at vbp and its cmim, the replica loop (closed at vbn), and the whole
* delay line on vbn and vbp as in benches/replica.sp (static inputs, code 64).
* A double injection (Middlebrook; Tian's form, benches/stability.py) needs no assumption
* about the impedances on either side of the break.
*
* Two AC runs, 50 points a decade from 1 kHz to 10 GHz, at the corner's operating point:
*   run 1: Vi ac 1, Ii ac 0 -> booster_vinj.txt
*   run 2: Vi ac 0, Ii ac 1 -> booster_iinj.txt
* each holding frequency, v(gna), v(gn), i(vi) in the run folder; `python3
* benches/stability.py booster` combines them into the loop gain and prints
* phase_margin_deg, gain_margin_db, ugf_mhz. The deck also prints the operating point:
* bd_d1_mv (the copy's drain less M1's, which the loop holds) and probe_shift_uv (gn of the
* probed block less that of an unprobed `bias` beside it with the same load).

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Xdut iref vbn vbn vbp vdd 0 gna gn bias_core
Iref2 vdd iref2 10u
Xblk iref2 vbn2 vbp2 vdd 0 bias

* double-injection probe: v(gn) - v(gna) = Vi; Ii flows into gna
Vi gn gna dc 0 ac 1
Ii 0 gna dc 0 ac 0

* the delay line on each block: ports rp rn sp sn c0..c6 vbn vbp a b clk vdd vss
Vhi hi 0 {vdd}
XL  hi 0 hi 0 0 0 0 0 0 0 hi vbn vbp la lb lclk vdd 0 dcdl
XCla  la   0 cparasitic c=6f
XClb  lb   0 cparasitic c=6f
XClc  lclk 0 cparasitic c=42f
XL2 hi 0 hi 0 0 0 0 0 0 0 hi vbn2 vbp2 ma mb mclk vdd 0 dcdl
XCma  ma   0 cparasitic c=6f
XCmb  mb   0 cparasitic c=6f
XCmc  mclk 0 cparasitic c=42f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let bd_d1 = 1000 * (v(xdut.bd) - v(xdut.d1))
let dgn = 1e6 * (v(gn) - v(xblk.gn))
echo "bd_d1_mv = $&bd_d1"
echo "probe_shift_uv = $&dgn"
ac dec 50 1k 10G
wrdata booster_vinj.txt v(gna) v(gn) i(vi)
alter vi acmag=0
alter ii acmag=1
ac dec 50 1k 10G
wrdata booster_iinj.txt v(gna) v(gn) i(vi)
.endc
.end
