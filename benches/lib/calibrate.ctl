* calibrate.ctl: control-language part shared by the loop benches (read into a deck's
* .control block). The override holds codes 0 and 127 in two short runs; each gives da,
* the delay from the bench clock's rising zero crossing at 12.5 ns to a's rising edge.
* lib/calibrate_code.ctl then holds code 64 and gives da64 and db, the sense path's.
* Before it the deck sets (as `set` variables) offs, the offset in LSB the sensor must
* call for past code 64, tsense0, the sensor delay of these runs, and tstep, the
* transient's largest step.
* After it (as `set` variables, since each tran starts a new plot and a vector made in one
* is not seen in the next): lsb, span, da64, db, and tsense1 = the sensor delay that calls
* for 64 + offs. Prints lsb_ps, span_ns, delay0_ns (receiver output rp to a at code 0),
* rise_a_ps and rise_b_ps (20-80 % at the arbiter inputs at code 64, R7).
* Each measured time starts at -1 (a failed meas keeps the value it had): if one is still
* below 0 the deck prints an ERROR line and quits with status 1 before any figure.
alterparam ovr=1
alterparam ocode=0
reset
tran $tstep 20n
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let cs = -1
let ca = -1
let cr = -1
meas tran cs when v(bclk)=0 rise=1 td=7n
let tsrc = cs + 0.2e-9
meas tran ca when v(xdut.a)=$&vh rise=1 td=$&tsrc
* rp from 1.5 ns before the clock's crossing: the receiver's edge may come before its
* pin's zero crossing (its input coupling advances the phase)
let tsrr = cs - 1.5e-9
meas tran cr when v(xdut.rp)=$&vh rise=1 td=$&tsrr
if cs < 0 | ca < 0 | cr < 0
  echo "ERROR: calibrate: code 0: an edge was not found"
  quit 1
end
let da = ca - cs
let d0 = ca - cr
set da0 = "$&da"
set delay0 = "$&d0"
alterparam ocode=127
reset
tran $tstep 20n
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let cs = -1
let ca = -1
meas tran cs when v(bclk)=0 rise=1 td=7n
let tsrc = cs + 0.2e-9
meas tran ca when v(xdut.a)=$&vh rise=1 td=$&tsrc
if cs < 0 | ca < 0
  echo "ERROR: calibrate: code 127: an edge was not found"
  quit 1
end
let da = ca - cs
set da127 = "$&da"
let spanv = da - $da0
let lsbv = spanv/127
set lsb = "$&lsbv"
let lsb_ps = lsbv*1e12
let span_ns = spanv*1e9
let delay0_ns = $delay0*1e9
echo "lsb_ps = $&lsb_ps"
echo "span_ns = $&span_ns"
echo "delay0_ns = $&delay0_ns"
set span = "$&spanv"
.include calibrate_code.ctl
