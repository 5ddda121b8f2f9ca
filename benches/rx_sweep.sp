rx_sweep: one receiver's delay against its input amplitude (datasheet curve, no row)
* The surroundings of benches/rx_ampm.sp: one receiver (rx) driving the delay line (dcdl,
* code 0) as in use, single-ended behind 50 ohm into a 50 ohm termination, apk peak at pin.
* One run from .op for each amplitude, 40 ns, largest step 20 ps, reltol 1e-4; the delay
* is read at the rising edge after 37.5 ns (the latest of rx_ampm's three; no settling
* guard here: rx_ampm holds the row). delay = rp's rise at vdd/2 minus pin's rising zero
* crossing; rp's edge is searched from 1.5 ns before the crossing, since the coupling
* network's phase advance can put it first. Not run in CI (no row reads it): `make
* datasheet-runs` runs it at tt, ss_cold and ff_hot for doc/datasheet.md's curve.
* Figures: rx_delay_ps_<mV> for 50, 70, 100, 140, 200, 280, 400 and 560 mV peak.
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
Ca a 0 5f
Cb b 0 5f
Ck clk 0 5f
.include lib/override_code.inc
.param ocode=0
.save v(vdd) v(pin) v(rp)
.control
foreach mv 50 70 100 140 200 280 400 560
  let amp = $mv*1e-3
  alterparam apk=$&amp
  reset
  tran 20p 40n
  let vh = 0.5*v(vdd)[length(v(vdd))-1]
  let cs = -1
  let tr = -1
  meas tran cs when v(pin)=0 rise=1 td=37.4n
  let tfrom = cs - 1.5e-9
  meas tran tr when v(rp)=$&vh rise=1 td=$&tfrom
  if cs < 0 | tr < 0
    echo "ERROR: rx_sweep: an edge was not found at $mv mV"
    quit 1
  end
  let d = (tr - cs)*1e12
  echo "rx_delay_ps_$mv = $&d"
end
.endc
.end
