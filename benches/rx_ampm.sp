rx_ampm: one receiver's delay at 100 and 400 mV peak (AM-PM), in LSB of the corner
* One receiver (rx) with its real load: the delay line (dcdl, the listed cell, biased by
* the listed bias cell from the bench's 10 uA reference) whose first cell takes rp/rn as
* in use; the twin's inputs are held (sp at vdd, sn at 0). The input is single-ended as in
* use: a 160 MHz sine behind 50 ohm into a 50 ohm termination at pin, apk peak there, and
* pinn returns through 50 ohm to ground (lib/bench_sources.inc does the same).
* Runs (from .op, largest step 20 ps, reltol 1e-4: the figure is a difference of a few ps):
*  1. apk = 100 mV, code 0, 40 ns: rx_edges.ctl gives the delay pin -> rp at the rising
*     edges after 12.5, 25 and 37.5 ns and fails the run unless the first is within 2 ps
*     of the settled value (W1); the line's delay rp -> a at the first edge (rp searched
*     from 1.5 ns before pin's crossing at 12.5 ns, as rx_edges.ctl does: the coupling's
*     phase advance can put rp's edge before it).
*  2. apk = 400 mV, code 0, 40 ns: the same.
*  3. apk = 100 mV, code 127, 20 ns: the line's delay rp -> a at the first edge; the LSB of
*     this corner (and sample) is (line delay at 127 - at 0) / 127, as in the dcdl bench.
* Figures: rx_d100_ns and rx_d400_ns (pin's rising zero crossing to rp at vdd/2; negative
* when the coupling network's phase advance exceeds the receiver's delay), ampm_ps = d100 -
* d400, ampm_signed_lsb = ampm_ps / lsb, ampm_lsb = its magnitude (row rx_ampm),
* ampm_settled_lsb (the same from the settled estimates), settle_ps (the larger of the two
* runs' distance from settled), lsb_ps. Under mismatch the row rx_ampm_mismatch takes the
* sigma of ampm_signed_lsb.
.param apk=0.1
.option reltol=1e-4
Vdd vdd 0 {vdd}
Vs src 0 sin(0 {2*apk} 160e6)
Rs src pin 50
Rt pin 0 50
Rn pinn 0 50
xdut pin pinn rp rn vdd 0 rx
Iref vdd iref 10u
xbias iref vbn vbp vdd 0 bias
xline rp rn vdd 0 ovr_code0 ovr_code1 ovr_code2 ovr_code3 ovr_code4 ovr_code5 ovr_code6
+ vbn vbp a b clk vdd 0 dcdl
* the arbiter's inputs and the logic's clock pin (about 5 fF each with their wires)
Ca a 0 5f
Cb b 0 5f
Ck clk 0 5f
.include lib/override_code.inc
.param ocode=0
.save v(vdd) v(pin) v(rp) v(a)
.control
set tstep = 20p
* run 1: 100 mV, code 0
alterparam apk=0.1
alterparam ocode=0
reset
tran $tstep 40n
.include rx_edges.ctl
set d100 = $re_d1
set f100 = $re_dinf
set e100 = $re_err
let ta = -1
let tr1 = -1
let cs = -1
meas tran cs when v(pin)=0 rise=1 td=12.4n
let tfrom = cs - 1.5e-9
meas tran tr1 when v(rp)=$&vh rise=1 td=$&tfrom
meas tran ta when v(a)=$&vh rise=1 td=$&tr1
if cs < 0 | tr1 < 0 | ta < 0
  echo "ERROR: rx_ampm: code 0: the line's edge was not found"
  quit 1
end
let dl = ta - tr1
set dl0 = "$&dl"
* run 2: 400 mV, code 0
alterparam apk=0.4
reset
tran $tstep 40n
.include rx_edges.ctl
set d400 = $re_d1
set f400 = $re_dinf
set e400 = $re_err
* run 3: 100 mV, code 127 (the LSB)
alterparam apk=0.1
alterparam ocode=127
reset
tran $tstep 20n
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let ta = -1
let tr1 = -1
let cs = -1
meas tran cs when v(pin)=0 rise=1 td=12.4n
let tfrom = cs - 1.5e-9
meas tran tr1 when v(rp)=$&vh rise=1 td=$&tfrom
meas tran ta when v(a)=$&vh rise=1 td=$&tr1
if cs < 0 | tr1 < 0 | ta < 0
  echo "ERROR: rx_ampm: code 127: the line's edge was not found"
  quit 1
end
let lsb = (ta - tr1 - $dl0)/127
if lsb < 5e-12 | lsb > 50e-12
  echo "ERROR: rx_ampm: the LSB reads $&lsb s, not a line's step"
  quit 1
end
let lsb_ps = lsb*1e12
let rx_d100_ns = $d100*1e9
let rx_d400_ns = $d400*1e9
let ampm_ps = ($d100 - $d400)*1e12
let ampm_signed_lsb = ampm_ps/lsb_ps
let ampm_lsb = abs(ampm_signed_lsb)
let ampm_settled_lsb = ($f100 - $f400)/lsb
let settle_ps = $e100*1e12
if $e400 > $e100
  let settle_ps = $e400*1e12
end
echo "lsb_ps = $&lsb_ps"
echo "rx_d100_ns = $&rx_d100_ns"
echo "rx_d400_ns = $&rx_d400_ns"
echo "ampm_ps = $&ampm_ps"
echo "ampm_signed_lsb = $&ampm_signed_lsb"
echo "ampm_settled_lsb = $&ampm_settled_lsb"
echo "settle_ps = $&settle_ps"
echo "ampm_lsb = $&ampm_lsb"
.endc
.end
