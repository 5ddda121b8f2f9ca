* calibrate_code.ctl: the override holds code ccode in one short run, which gives da64
* (named for the usual ccode = 64: the bench clock's rising zero crossing at 12.5 ns to
* a's rising edge) and db (to b's). Before it the deck sets (as `set` variables) ccode,
* offs (LSB past ccode the sensor must call for), lsb (s; lib/calibrate.ctl sets it, a
* deck with offs = 0 may set 0), tsense0 (the sensor delay of the run) and tstep (the
* transient's largest step). After it: da64,
* db and tsense1, the sensor delay that calls for ccode + offs, as `set` variables.
* Prints rise_a_ps and rise_b_ps (20-80 % at the
* arbiter inputs, R7). Each measured value starts at -1 (a failed meas keeps the value it
* had): if one is still below 0 the deck prints an ERROR line and quits with status 1.
alterparam ovr=1
alterparam ocode=$ccode
reset
tran $tstep 20n
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let cs = -1
let ca = -1
let cb = -1
let cra = -1
let crb = -1
meas tran cs when v(bclk)=0 rise=1 td=7n
let tsrc = cs + 0.2e-9
meas tran ca when v(xdut.a)=$&vh rise=1 td=$&tsrc
meas tran cb when v(xdut.b)=$&vh rise=1 td=$&tsrc
let v20 = 0.4*vh
let v80 = 1.6*vh
meas tran cra trig v(xdut.a) val=$&v20 rise=1 td=$&tsrc targ v(xdut.a) val=$&v80 rise=1 td=$&tsrc
meas tran crb trig v(xdut.b) val=$&v20 rise=1 td=$&tsrc targ v(xdut.b) val=$&v80 rise=1 td=$&tsrc
if cs < 0 | ca < 0 | cb < 0 | cra < 0 | crb < 0
  echo "ERROR: calibrate_code: code $ccode: an edge was not found"
  quit 1
end
let da64v = ca - cs
let dbv = cb - cs
let per = 6.25e-9
let ts1 = $tsense0 + (da64v - dbv) + $offs*$lsb
if ts1 < 0.1e-9
  let ts1 = ts1 + per
end
if ts1 > per + 0.1e-9
  let ts1 = ts1 - per
end
set da64 = "$&da64v"
set db = "$&dbv"
set tsense1 = "$&ts1"
let rise_a_ps = cra*1e12
let rise_b_ps = crb*1e12
let tsense_ns = ts1*1e9
echo "rise_a_ps = $&rise_a_ps"
echo "rise_b_ps = $&rise_b_ps"
echo "sensor delay set to $&tsense_ns ns"
