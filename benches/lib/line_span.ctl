* line_span.ctl: the span of the delay line alone, from two runs of benches/dcdl_span.sp
* (read into its .control block before any run). The deck holds the code pins from its
* parameter cb (0: code 0, 1: code 127) and sets (as `set` variables) tstep and tstop.
* In each run, d = the delay from rp's first rise through vdd/2 after 12 ns (tr0, tr1) to
* a's first rise through vdd/2 after it (ta0, ta1). Runs at cb = 0, then cb = 1; the first
* delay is kept in a `set` variable, since each tran starts a new plot.
* Prints span_ns = d(127) - d(0), delay0_ns = d(0), lsb_ps = span / 127 and delay127_ns.
* Each time starts at -1 (a failed meas keeps the value it had): an edge that is not found
* (a delay past the end of the run) prints an ERROR line and quits with status 1 before
* any figure. A span below 0 is printed as it is (the line's delay falls with code). A
* delay longer than the 6.25 ns period reads one period short (a's first rise after rp is
* then the one of rp's edge before): one run cannot tell the two apart.
alterparam cb=0
reset
tran $tstep $tstop
let vh = 0.5*v(vdd)[0]
let tr0 = -1
let ta0 = -1
meas tran tr0 when v(rp)=$&vh rise=1 td=12n
meas tran ta0 when v(a)=$&vh rise=1 td=$&tr0
if tr0 < 0 | ta0 < 0
  echo "ERROR: line_span: code 0: an edge was not found (rp $&tr0, a $&ta0)"
  quit 1
end
let d0 = ta0 - tr0
set d0s = "$&d0"
alterparam cb=1
reset
tran $tstep $tstop
let vh = 0.5*v(vdd)[0]
let tr1 = -1
let ta1 = -1
meas tran tr1 when v(rp)=$&vh rise=1 td=12n
meas tran ta1 when v(a)=$&vh rise=1 td=$&tr1
if tr1 < 0 | ta1 < 0
  echo "ERROR: line_span: code 127: an edge was not found (rp $&tr1, a $&ta1)"
  quit 1
end
let d1 = ta1 - tr1
let span_ns = (d1 - $d0s)*1e9
let delay0_ns = $d0s*1e9
let lsb_ps = span_ns*1e3/127
echo "span_ns = $&span_ns"
echo "delay0_ns = $&delay0_ns"
echo "lsb_ps = $&lsb_ps"
let delay127_ns = d1*1e9
echo "delay127_ns = $&delay127_ns"
