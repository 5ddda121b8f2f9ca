dcdl: delay line span and LSB; supply slope part by part and the sense channel's AM-PM at codes 8, 64 and 120
* The whole top cell (davit) in its bench (lib/davit_bench.inc): the reference channel at
* the clock's own 200 mV peak, the sense channel after the sensor's loss at 100 mV peak
* (the amplitudes in use). The logic's override holds the code, which the deck steps
* through one code a window (lib/code_steps.inc): the line's last stage carries the
* twin's load only at codes 64-71, so the supply and AM-PM figures are taken at codes 8,
* 64 and 120 and the rows read the worst of the three.
* Windows: each code holds for three reference periods; the first reference edge after
* the code changes is not read (the logic takes the code on a clock edge); the next two,
* one period apart, are each followed through the parts (lib/part_times.ctl, through
* lib/code_windows.ctl). The second is the window's value; the first is its settling
* guard (lib/settle_guard.ctl, X4 of the design review): where the two differ by more than
* 0.1 LSB the run has not settled and the deck stops with no figure. The first window
* starts at the bench clock's fourth rising crossing (18.75 ns), after the receivers'
* start-up from the operating point.
* Runs (largest step 20 ps):
*  1. the corner's vdd, sense at 100 mV: codes 8, 64, 120, 0, 127 (107 ns). span_ns =
*     da(127) - da(0), lsb_ps = span / 127, delay0_ns (the line at code 0, rp to a),
*     da = the bench clock's rising zero crossing to a's rising edge; rise_a_ps and
*     rise_b_ps (20-80 % at the arbiter inputs at code 64, R7).
*  2. vdd 50 mV from run 1 inside the specification's range: up at ss_cold (1.08 V) and
*     tt (1.2 V), down at ff_hot (1.32 V); codes 8, 64, 120 (69 ns). For each code c:
*     supply_ps_per_mv_c<c>, the slope of a - b (R1), and slope_<part>_ps_per_mv_c<c> of
*     each part: rx_ref (ref_p to rp), rx_sense (sense_p to sp), line (rp to the last tap
*     t8), twin (sp to the twin's output), out_a (t8 to a), out_b (twin to b), and
*     slope_out_ab_ps_per_mv_c<c> = out_a - out_b. supply_ps_per_mv is the signed slope
*     of largest magnitude over the three codes (row supply_slope, at most 0.15 each way).
*  3. the corner's vdd, the sensor's loss taken away (sense at 200 mV peak, 6 dB up): codes
*     8, 64, 120 (69 ns). ampm_shift_signed_lsb_c<c> = ((a - b) at 200 mV - (a - b) at
*     100 mV) / LSB; ampm_shift_lsb is the largest magnitude over the codes (row
*     ampm_shift, at most 1) and ampm_shift_signed_lsb its sign; rx_sense_ampm_ps the
*     sense receiver's own delay change at code 64 (at 200 mV minus at 100 mV).
* Each run prints settle_lsb_<run>, the largest guard step of its windows.
.param dvdd=0
* reltol 1e-4 here (signoff/davit.toml sets 1e-3 for the long loop benches): this deck
* resolves a few ps. Solver: KLU with rshunt (1 TOhm from every node to ground), as the
* loop benches (benches/loop.sp says why: Sparse's factoring took most of their runs at
* ss_cold, and KLU alone can miss the operating point).
.option reltol=1e-4
.option klu rshunt=1e12
Vdd vdd 0 {vdd+dvdd}
.include lib/davit_bench.inc
.include lib/code_steps.inc
* the codes change 5.9 ns after each window's second read (when that edge has left the
* line at every corner and code); the logic takes the new code at the next clock edge,
* before the next window's first read
.param st2=30.9n st3=49.65n st4=68.4n st5=87.15n
.include ../build/logic/davit_logic_vl.spice
.save v(vdd) v(bclk) v(xdut.a) v(xdut.b) v(xdut.rp) v(xdut.sp) v(xdut.xdcdl.t8p)
+ v(xdut.xdcdl.t8n) v(xdut.xdcdl.tsp) v(xdut.xdcdl.tsn)
.control
set tstep = 20p
set tsense0 = 1.4e-9
* the first read's search start of each window (s): the crossings at 18.75, 37.5, 56.25,
* 75 and 93.75 ns, less 0.3 ns
set wt0 = ( 18.45e-9 37.2e-9 55.95e-9 74.7e-9 93.45e-9 )
set wkey = ( 8 64 120 )
alterparam ovr=1
alterparam dvdd=0
alterparam sensepad=1
* ---- run 1: the corner's vdd, 100 mV ----
reset
tran $tstep 107n
set nwin = 5
.include lib/code_windows.ctl
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let ra = -1
let rb = -1
let rt0 = $wt0[2] + 6.25e-9
meas tran rcs when v(bclk)=0 rise=1 td=$&rt0
let v20 = 0.4*vh
let v80 = 1.6*vh
meas tran ra trig v(xdut.a) val=$&v20 rise=1 td=$&rcs targ v(xdut.a) val=$&v80 rise=1 td=$&rcs
meas tran rb trig v(xdut.b) val=$&v20 rise=1 td=$&rcs targ v(xdut.b) val=$&v80 rise=1 td=$&rcs
if ra < 0 | rb < 0
  echo "ERROR: dcdl: the rise at a or b at code 64 was not found"
  quit 1
end
* code 0 is window 4, code 127 window 5: da = rxr + line + oa
let da0 = $cw_rxr[4] + $cw_line[4] + $cw_oa[4]
let da127 = $cw_rxr[5] + $cw_line[5] + $cw_oa[5]
let spanv = da127 - da0
let lsbv = spanv/127
set lsb = "$&lsbv"
let lsb_ps = lsbv*1e12
let span_ns = spanv*1e9
let delay0_ns = ($cw_line[4] + $cw_oa[4])*1e9
let rise_a_ps = ra*1e12
let rise_b_ps = rb*1e12
echo "lsb_ps = $&lsb_ps"
echo "span_ns = $&span_ns"
echo "delay0_ns = $&delay0_ns"
echo "rise_a_ps = $&rise_a_ps"
echo "rise_b_ps = $&rise_b_ps"
if lsbv < 1e-12
  echo "ERROR: dcdl: the line's span is $&span_ns ns: the delay does not rise with the code"
  quit 1
end
* the guard holds the windows whose values make the supply and AM-PM figures (codes 8,
* 64, 120); codes 0 and 127 make the span, a difference of about 127 LSB, and follow a
* step of the whole array (120 to 0, 0 to 127) that kicks the bias nets: their steps are
* printed (settle_step_lsb_w4, _w5), not held
set nwin = 3
set sg_run = nominal
.include lib/settle_guard.ctl
let w4 = $cw_step[4] / $lsb
let w5 = $cw_step[5] / $lsb
echo "settle_step_lsb_w4_nominal = $&w4"
echo "settle_step_lsb_w5_nominal = $&w5"
* run 1's values at codes 8, 64, 120 (windows 1-3), kept as lists
set n_vdd = $cw_vdd
set n_rxr = ( $cw_rxr[1] $cw_rxr[2] $cw_rxr[3] )
set n_rxs = ( $cw_rxs[1] $cw_rxs[2] $cw_rxs[3] )
set n_line = ( $cw_line[1] $cw_line[2] $cw_line[3] )
set n_twin = ( $cw_twin[1] $cw_twin[2] $cw_twin[3] )
set n_oa = ( $cw_oa[1] $cw_oa[2] $cw_oa[3] )
set n_ob = ( $cw_ob[1] $cw_ob[2] $cw_ob[3] )
set n_ab = ( $cw_ab[1] $cw_ab[2] $cw_ab[3] )
* ---- run 2: vdd 50 mV up (down at 1.32 V) ----
let vnom = $n_vdd
let dvs = 0.05
if vnom > 1.3
  let dvs = -0.05
end
alterparam dvdd=$&dvs
reset
tran $tstep 69n
set nwin = 3
.include lib/code_windows.ctl
set sg_run = supply
.include lib/settle_guard.ctl
let dvmv = 1000*($cw_vdd - $n_vdd)
if abs(dvmv) < 40
  echo "ERROR: dcdl: the supply step is $&dvmv mV, not 50 mV"
  quit 1
end
set pw_vals = ( )
let i = 1
while i <= 3
  set ck = $wkey[$&i]
  let s_ab = 1e12*($cw_ab[$&i] - $n_ab[$&i])/dvmv
  let s_rxr = 1e12*($cw_rxr[$&i] - $n_rxr[$&i])/dvmv
  let s_rxs = 1e12*($cw_rxs[$&i] - $n_rxs[$&i])/dvmv
  let s_line = 1e12*($cw_line[$&i] - $n_line[$&i])/dvmv
  let s_twin = 1e12*($cw_twin[$&i] - $n_twin[$&i])/dvmv
  let s_oa = 1e12*($cw_oa[$&i] - $n_oa[$&i])/dvmv
  let s_ob = 1e12*($cw_ob[$&i] - $n_ob[$&i])/dvmv
  let s_oab = s_oa - s_ob
  echo "supply_ps_per_mv_c$ck = $&s_ab"
  echo "slope_rx_ref_ps_per_mv_c$ck = $&s_rxr"
  echo "slope_rx_sense_ps_per_mv_c$ck = $&s_rxs"
  echo "slope_line_ps_per_mv_c$ck = $&s_line"
  echo "slope_twin_ps_per_mv_c$ck = $&s_twin"
  echo "slope_out_a_ps_per_mv_c$ck = $&s_oa"
  echo "slope_out_b_ps_per_mv_c$ck = $&s_ob"
  echo "slope_out_ab_ps_per_mv_c$ck = $&s_oab"
  set pw_vals = ( $pw_vals "$&s_ab" )
  let i = i + 1
end
set pw_keys = ( $wkey )
.include lib/pick_worst.ctl
echo "supply_ps_per_mv = $pw_worst"
echo "supply_worst_code = $pw_key"
* ---- run 3: the corner's vdd, the sense channel 6 dB up (200 mV peak) ----
alterparam dvdd=0
alterparam sensepad=0
reset
tran $tstep 69n
set nwin = 3
.include lib/code_windows.ctl
set sg_run = ampm
.include lib/settle_guard.ctl
set pw_vals = ( )
let i = 1
while i <= 3
  set ck = $wkey[$&i]
  let sh = ($cw_ab[$&i] - $n_ab[$&i])/$lsb
  echo "ampm_shift_signed_lsb_c$ck = $&sh"
  set pw_vals = ( $pw_vals "$&sh" )
  let i = i + 1
end
.include lib/pick_worst.ctl
let ampm_abs = abs($pw_worst)
echo "ampm_shift_lsb = $&ampm_abs"
echo "ampm_shift_signed_lsb = $pw_worst"
echo "ampm_worst_code = $pw_key"
let rx_sense_ampm_ps = 1e12*($cw_rxs[2] - $n_rxs[2])
echo "rx_sense_ampm_ps = $&rx_sense_ampm_ps"
.endc
.end
