dcdl: delay line span, LSB, supply slope part by part, and the sense channel's AM-PM
* The whole top cell (davit) in its bench (lib/davit_bench.inc): the reference channel at
* the clock's own 200 mV peak, the sense channel after the sensor's loss at 100 mV peak
* (the amplitudes in use). The logic's override holds the code.
* Runs (20 ns each, largest step 20 ps):
*  1-3. codes 0, 127 and 64 at the corner's vdd (lib/calibrate.ctl): span_ns = da(127) -
*       da(0), lsb_ps = span / 127, delay0_ns (the line at code 0, rp to a), rise_a_ps,
*       rise_b_ps (20-80 % at the arbiter inputs, R7); da = the bench clock's rising zero
*       crossing to a's rising edge.
*  4-5. code 64 at the ends of a 50 mV supply step inside the specification's range: the
*       corner's vdd and 50 mV above it at 1.08 V (ss_cold), 25 mV either side at 1.2 V
*       (tt), the corner's vdd and 50 mV below it at 1.32 V (ff_hot); the run at the
*       corner's vdd is run 3. Each run is followed through its parts (lib/part_times.ctl):
*       supply_ps_per_mv is the slope of a - b (R1; row supply_slope, at most 0.15 in
*       magnitude), and slope_<part>_ps_per_mv that of each part: rx_ref (ref_p to rp),
*       rx_sense (sense_p to sp), line (rp to the last tap t8), twin (sp to the twin's
*       output), out_a (t8 to a), out_b (twin to b).
*  6.   code 64 at the corner's vdd with the sensor's loss taken away (sense at 200 mV
*       peak, 6 dB up): ampm_shift_lsb = |(a - b) at 200 mV - (a - b) at 100 mV| / LSB
*       (row ampm_shift, at most 1), and rx_sense_ampm_ps, the sense receiver's own
*       delay change (at 200 mV minus at 100 mV).
.param dvdd=0
* reltol 1e-4 here (signoff/davit.toml sets 1e-3 for the long loop benches): this deck
* resolves a few ps.
.option reltol=1e-4
Vdd vdd 0 {vdd+dvdd}
.include lib/davit_bench.inc
.include lib/override_code.inc
.include ../build/logic/davit_logic_vl.spice
.save v(vdd) v(bclk) v(xdut.a) v(xdut.b) v(xdut.rp) v(xdut.sp) v(xdut.xdcdl.t8p)
+ v(xdut.xdcdl.t8n) v(xdut.xdcdl.tsp) v(xdut.xdcdl.tsn)
.control
set tstep = 20p
set ccode = 64
set offs = 0
set tsense0 = 1.4e-9
.include lib/calibrate.ctl
.include lib/part_times.ctl
let vnom = $pt_vdd
set ab100 = $pt_ab
set rxs100 = $pt_rxs
set n_vdd = $pt_vdd
set n_rxr = $pt_rxr
set n_rxs = $pt_rxs
set n_line = $pt_line
set n_twin = $pt_twin
set n_oa = $pt_oa
set n_ob = $pt_ob
set n_ab = $pt_ab
* the supply step's ends (V from the corner's vdd), kept as `set` variables (each tran
* makes a new plot, where this plot's vectors are not seen); run 3 is the end at 0
set dlo = -0.025
set dhi = 0.025
if vnom < 1.1
  set dlo = 0
  set dhi = 0.05
end
if vnom > 1.3
  set dlo = -0.05
  set dhi = 0
end
* the low end: run 3, or a run dlo below it
if $dlo < 0
  set dv = $dlo
  .include lib/part_run.ctl
end
set lo_vdd = $pt_vdd
set lo_rxr = $pt_rxr
set lo_rxs = $pt_rxs
set lo_line = $pt_line
set lo_twin = $pt_twin
set lo_oa = $pt_oa
set lo_ob = $pt_ob
set lo_ab = $pt_ab
* the high end: run 3, or a run dhi above it
if $dhi > 0
  set dv = $dhi
  .include lib/part_run.ctl
else
  set pt_vdd = $n_vdd
  set pt_rxr = $n_rxr
  set pt_rxs = $n_rxs
  set pt_line = $n_line
  set pt_twin = $n_twin
  set pt_oa = $n_oa
  set pt_ob = $n_ob
  set pt_ab = $n_ab
end
let dvmv = 1000*($pt_vdd - $lo_vdd)
if dvmv < 40
  echo "ERROR: the supply step is $&dvmv mV, not 50 mV"
  quit 1
end
let supply_ps_per_mv = 1e12*($pt_ab - $lo_ab)/dvmv
let slope_rx_ref_ps_per_mv = 1e12*($pt_rxr - $lo_rxr)/dvmv
let slope_rx_sense_ps_per_mv = 1e12*($pt_rxs - $lo_rxs)/dvmv
let slope_line_ps_per_mv = 1e12*($pt_line - $lo_line)/dvmv
let slope_twin_ps_per_mv = 1e12*($pt_twin - $lo_twin)/dvmv
let slope_out_a_ps_per_mv = 1e12*($pt_oa - $lo_oa)/dvmv
let slope_out_b_ps_per_mv = 1e12*($pt_ob - $lo_ob)/dvmv
echo "supply_ps_per_mv = $&supply_ps_per_mv"
echo "slope_rx_ref_ps_per_mv = $&slope_rx_ref_ps_per_mv"
echo "slope_rx_sense_ps_per_mv = $&slope_rx_sense_ps_per_mv"
echo "slope_line_ps_per_mv = $&slope_line_ps_per_mv"
echo "slope_twin_ps_per_mv = $&slope_twin_ps_per_mv"
echo "slope_out_a_ps_per_mv = $&slope_out_a_ps_per_mv"
echo "slope_out_b_ps_per_mv = $&slope_out_b_ps_per_mv"
* AM-PM: the sense channel 6 dB up at the corner's vdd, against run 3 (ab100, rxs100)
alterparam dvdd=0
alterparam sensepad=0
reset
tran $tstep 20n
.include lib/part_times.ctl
let shift = $pt_ab - $ab100
let ampm_shift_lsb = abs(shift)/$lsb
let ampm_shift_signed_lsb = shift/$lsb
let rx_sense_ampm_ps = 1e12*($pt_rxs - $rxs100)
echo "ampm_shift_lsb = $&ampm_shift_lsb"
echo "ampm_shift_signed_lsb = $&ampm_shift_signed_lsb"
echo "rx_sense_ampm_ps = $&rx_sense_ampm_ps"
.endc
.end
