* step_measure.ctl: figures of a step response (benches/replica_step.sp; tested by
* tests/test_step_measure.py on waveforms of known damping).
* The deck runs a transient to 300 ns with its step between 20 and 21 ns, and defines two
* vectors before including this file:
*   sig  a signal that rises to a new settled value (replica_step: vbp)
*   err  a loop error that jumps up with the step and decays back (vrep - vref)
* Prints (see replica_step.sp): vbp_step_mv, vbp_overshoot_pct, vbp_pm_2nd_order_deg,
* err_peak_mv, err_undershoot_pct, err_pm_2nd_order_deg, err_decay_ns, err_decay_mhz.
* The second-order PM for an overshoot or undershoot os: zeta = -ln(os) / sqrt(pi^2 +
* ln(os)^2), PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)); printed only for
* os >= 0.1 %. Any failed measure, a sig that does not rise or an err that does not
* jump stops the run (quit 1) with no figure after it.
* a failed measure keeps what the vector held: start each at -999, which no figure reaches
let vbp0 = -999
let vbpf = -999
let vbpmax = -999
let e0 = -999
let ef = -999
let emax = -999
let tpk = -999
let emin = -999
let te = -999
meas tran vbp0 find sig at=19.9n
meas tran vbpf avg sig from=280n to=300n
meas tran vbpmax max sig from=21n to=300n
meas tran e0 find err at=19.9n
meas tran ef avg err from=280n to=300n
meas tran emax max err from=20n to=150n
meas tran tpk max_at err from=20n to=150n
if vbp0 = -999 | vbpf = -999 | vbpmax = -999 | e0 = -999 | ef = -999 | emax = -999 | tpk = -999
  echo "ERROR: a measure failed"
  quit 1
end
let dvbp = vbpf - vbp0
if dvbp <= 0
  echo "ERROR: sig did not rise with the step"
  quit 1
end
let step_mv = 1000 * dvbp
echo "vbp_step_mv = $&step_mv"
let os = (vbpmax - vbpf) / dvbp
let os_pct = 100 * os
echo "vbp_overshoot_pct = $&os_pct"
if os > 0.001
  let lo = ln(os)
  let z = -lo / sqrt(pi * pi + lo * lo)
  let pm = 180 / pi * atan(2 * z / sqrt(sqrt(1 + 4 * z^4) - 2 * z^2))
  echo "vbp_pm_2nd_order_deg = $&pm"
end
let epk = emax - e0
let ejump = emax - ef
if ejump <= 0
  echo "ERROR: the error did not jump with the step"
  quit 1
end
let epk_mv = 1000 * epk
echo "err_peak_mv = $&epk_mv"
meas tran emin min err from=$&tpk to=300n
if emin = -999
  echo "ERROR: a measure failed"
  quit 1
end
let us = (ef - emin) / ejump
let us_pct = 100 * us
echo "err_undershoot_pct = $&us_pct"
if us > 0.001
  let lo = ln(us)
  let z = -lo / sqrt(pi * pi + lo * lo)
  let pm = 180 / pi * atan(2 * z / sqrt(sqrt(1 + 4 * z^4) - 2 * z^2))
  echo "err_pm_2nd_order_deg = $&pm"
end
let elev = ef + ejump / exp(1)
meas tran te when err=$&elev fall=1 td=$&tpk
if te = -999
  echo "ERROR: a measure failed"
  quit 1
end
let tau = te - tpk
let tau_ns = 1e9 * tau
let fd = 1e-6 / (2 * pi * tau)
echo "err_decay_ns = $&tau_ns"
echo "err_decay_mhz = $&fd"
