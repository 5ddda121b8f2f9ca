* bias_settle.ctl: when the bias generator settled after the supply ramp (benches/startup.sp;
* read after its tran, which must run at least 50 ns past the ramp). Needs the `set`
* variable tramp, the end of the ramp (s), and v(xdut.vbn), v(xdut.vbp) saved.
* tlast is the last time at which vbn or vbp lies outside 1 % of its value at the end of
* the run; bias_ns = tlast - tramp in ns (0 when that is earlier). tlast within 50 ns of
* the end means that the bias may still be moving: the deck prints an ERROR line and quits
* with status 1, as it does when vbn or vbp cannot be read (tlast stays at -1).
* Settled is not enough: a bias that never started is settled too (vbn and vbp flat at their
* dead values read bias_ns = 0). The end values are compared with the operating point of the
* same circuit at the corner's supply, the `set` variables vbn_ref and vbp_ref (V; the deck's
* .op before the ramp): each must lie within ref_tol (a `set` fraction, 0.02 in the deck) of
* its reference, and the references must be a bias that runs (vbn above 0.1 V, vbp more than
* 0.1 V below the end of the supply); else an ERROR line and status 1, no figure. A missing
* reference fails too.
* Prints the end values of vbn and vbp and their references, and bias_ns.
let nlast = length(time) - 1
let tlast = -1
let fn = v(xdut.vbn)[nlast]
let fp = v(xdut.vbp)[nlast]
let outn = abs(v(xdut.vbn) - fn) gt 0.01*abs(fn)
let outp = abs(v(xdut.vbp) - fp) gt 0.01*abs(fp)
let tlast = vecmax(time*((outn + outp) gt 0))
let tguard = time[nlast] - 50e-9
if tlast < 0
  echo "ERROR: bias_settle: vbn or vbp was not read"
  quit 1
end
if tlast > tguard
  echo "ERROR: bias_settle: vbn or vbp still moving at $&tlast s"
  quit 1
end
let refs_ok = 0
if $?vbn_ref & $?vbp_ref & $?ref_tol
  let vdde = v(vdd)[nlast]
  if ($vbn_ref gt 0.1) & ($vbp_ref lt vdde - 0.1) & ($vbp_ref gt 0) & ($ref_tol gt 0) & ($ref_tol lt 0.1)
    let refs_ok = 1
  end
end
if refs_ok eq 0
  echo "ERROR: bias_settle: no operating point of a running bias to compare with (vbn_ref, vbp_ref, ref_tol)"
  quit 1
end
let dn = abs(fn - $vbn_ref)/$vbn_ref
let dp = abs(fp - $vbp_ref)/$vbp_ref
echo "vbn at the end against the operating point: $&fn V, $vbn_ref V; vbp: $&fp V, $vbp_ref V"
if (dn > $ref_tol) | (dp > $ref_tol)
  echo "ERROR: bias_settle: the bias settled away from its operating point (vbn off by $&dn, vbp by $&dp of it)"
  quit 1
end
let bias_ns = (tlast - $tramp)*1e9
if bias_ns < 0
  let bias_ns = 0
end
echo "vbn at the end: $&fn V, vbp: $&fp V"
echo "bias_ns = $&bias_ns"
