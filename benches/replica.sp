* replica: stability of the replica-bias loop by double injection at vbn (davit-delay)
*
* The loop is broken between the error amplifier's output (vbna) and the vbn net, using
* bias_core, the body of `bias` with those two nets as separate ports (`bias` is one
* instance of bias_core with them joined). Everything on vbn stays in place: the
* replica's tail copy and the wire load inside the block, and the whole delay line
* outside it (below: every cell tail, the output stages' and clock driver's tails). vbp,
* the loop's reference (a diode), is not broken. A double injection
* (Middlebrook; Tian's form) needs no assumption about the impedances on either side of
* the break, so the load cannot end up on the source side (review R3).
*
* Two AC runs, 50 points a decade from 1 kHz to 10 GHz, at the corner's operating point:
*   run 1: Vi ac 1, Ii ac 0 -> replica_vinj.txt
*   run 2: Vi ac 0, Ii ac 1 -> replica_iinj.txt
* each holding frequency, v(vbna), v(vbn), i(vi) in the run folder; benches/stability.py
* combines them into the loop gain and prints phase_margin_deg, gain_margin_db, ugf_mhz.
* The same probe and control lines drive tests/cases/twopole_60.sp, a loop of known margin.
*
* The block as the line sees it, xblk (a `bias` instance with its own iref and its own
* delay line), runs beside the probed copy; the deck prints the vbn of both and their
* difference, which shows that the probe leaves the operating point alone.
*
* Load: the whole delay line, the listed cell `dcdl` (signoff supplies it: its extracted
* layout where signoff/davit.toml gives it one, else its schematic), on both the probed
* and the unprobed block. Its inputs are static: rp and sp high, rn and sn low, so every
* cell sits with one side at its low level, the state the loop regulates; code 64 (c6 high, c0-c5 low), so bit 6's
* units hang on every tap node and the code drivers are in their mid-code state. Its
* outputs a, b and clk carry a few fF: the arbiter's input gate (about 6 fF) on a and b,
* and the logic's clock pins (about 42 fF with the cell netlist, R7) on clk, as kit
* wire-load capacitors; the arbiter itself and the logic are not here (their inputs are
* gates, which the output stages drive; they load nothing on vbn or vbp).
* What vbn sees is then the line's own: the tails of the eight stages, the twin, the
* four output stages with their wire.

Vdd vdd 0 {vdd}
* bench reference current, 10 uA into the iref pin
Iref vdd iref 10u
Xdut iref vbna vbn vbp vdd 0 bgn bgn bias_core
* the block itself, unprobed, as the reference operating point
Iref2 vdd iref2 10u
Xblk iref2 vbn2 vbp2 vdd 0 bias

* double-injection probe: v(vbn) - v(vbna) = Vi; Ii flows into vbna
Vi vbn vbna dc 0 ac 1
Ii 0 vbna dc 0 ac 0

* the delay line: ports rp rn sp sn c0..c6 vbn vbp a b clk vdd vss
Vhi hi 0 {vdd}
XL  hi 0 hi 0 0 0 0 0 0 0 hi vbn vbp la lb lclk vdd 0 dcdl
XCla  la   0 cparasitic c=6f
XClb  lb   0 cparasitic c=6f
XClc  lclk 0 cparasitic c=42f
* the same load on the unprobed block
XL2 hi 0 hi 0 0 0 0 0 0 0 hi vbn2 vbp2 ma mb mclk vdd 0 dcdl
XCma  ma   0 cparasitic c=6f
XCmb  mb   0 cparasitic c=6f
XCmc  mclk 0 cparasitic c=42f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* the loop's operating point, for the record
let lerr = 1000 * (v(xdut.vrep) - v(vbp))
let dvbn = 1e6 * (v(vbn) - v(vbn2))
echo "loop_vbn_v = $&v(vbn)"
echo "loop_error_mv = $&lerr"
echo "probe_shift_uv = $&dvbn"
ac dec 50 1k 10G
wrdata replica_vinj.txt v(vbna) v(vbn) i(vi)
alter vi acmag=0
alter ii acmag=1
ac dec 50 1k 10G
wrdata replica_iinj.txt v(vbna) v(vbn) i(vi)
.endc
.end
