* bias_settle.ctl: when the bias generator settled after the supply ramp (benches/startup.sp;
* read after its tran, which must run at least 50 ns past the ramp). Needs the `set`
* variable tramp, the end of the ramp (s), and v(xdut.vbn), v(xdut.vbp) saved.
* tlast is the last time at which vbn or vbp lies outside 1 % of its value at the end of
* the run; bias_ns = tlast - tramp in ns (0 when that is earlier). tlast within 50 ns of
* the end means that the bias may still be moving: the deck prints an ERROR line and quits
* with status 1, as it does when vbn or vbp cannot be read (tlast stays at -1).
* Prints the end values of vbn and vbp, and bias_ns.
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
let bias_ns = (tlast - $tramp)*1e9
if bias_ns < 0
  let bias_ns = 0
end
echo "vbn at the end: $&fn V, vbp: $&fp V"
echo "bias_ns = $&bias_ns"
