* decision_phase.ctl: benches/ripple.sp's check that each decision came where
* lib/ripple_phase.ctl placed it, and the time from the square's step to it (read after the
* ripple run, in its plot). Needs the `set` variables nupd, tdec1_s and tsq_s, and v(upd),
* v(xdut.a), v(vdd) saved. For update k (1..nupd) the decision edge was placed at tdk =
* tdec1 + (k - 1) 50 ns: a must rise within 1.5 ns of it (the first rise from tdk - 1.5 ns),
* and upd's k-th rise after 10 ns must come five periods (31.25 ns) after tdk within 1 ns
* (the update on the next edge, upd on the 4th after it): a block one period early or late
* is a decision at another phase. Else, or when an edge is missing (each starts at -1: a
* failed meas keeps the value it had), an ERROR line and status 1.
* The measured phase of update k is a's edge less the centre of step k (tsq + 0.5 ns +
* (k - 1) 50 ns); prints step_to_decision_min_ns and step_to_decision_max_ns.
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let per = 6.25e-9
let phmin = 1
let phmax = -1
let k = 1
while k le $nupd
  let tdk = $tdec1_s + (k - 1)*8*per
  let tuk = -1
  meas tran tuk when v(upd)=$&vh rise=$&k td=10e-9
  let tak = -1
  let tfr = tdk - 1.5e-9
  meas tran tak when v(xdut.a)=$&vh rise=1 td=$&tfr
  if (tuk < 0) | (tak < 0) | (abs(tuk - tdk - 5*per) > 1e-9) | (abs(tak - tdk) > 1.5e-9)
    echo "ERROR: decision_phase: update $&k is not decided where it was placed (a at $&tak s, upd at $&tuk s, for $&tdk s)"
    quit 1
  end
  let ph = tak - ($tsq_s + 0.5e-9 + (k - 1)*8*per)
  if ph < phmin
    let phmin = ph
  end
  if ph > phmax
    let phmax = ph
  end
  let k = k + 1
end
let ph_lo = phmin*1e9
let ph_hi = phmax*1e9
echo "step_to_decision_min_ns = $&ph_lo"
echo "step_to_decision_max_ns = $&ph_hi"
