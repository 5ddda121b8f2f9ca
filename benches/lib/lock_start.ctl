* lock_start.ctl: where a condition locks, found before its locked run (the decks of
* benches/loop_supply.py, benches/loop_temp.sp), so that the run starts at its own lock
* and not at the previous one. The deck has set the condition and the override at code
* pcode (alterparam ovr=1, ocode, reset, any option temp) with the sensor fixed; this part
* runs 20 ns and takes, after the bench clock's rising crossing past 7 ns (+ 0.2 ns), a's
* and b's first rising edges. pe = b's less a's: b later than a calls for more delay, a
* higher code. With lsb (s) above 0 the lock lies pe/lsb codes from pcode: start (a `set`
* variable) is that code rounded, held to 1-126, and the part prints "<cond>: lock found
* near code <start>". Needs the `set` variables pcode, tstep, lsb (0 asks for pe alone)
* and cond; leaves pe (s) as a `set` variable. An edge not found (each starts at -1: a
* failed meas keeps the value it had), or lsb below 0, prints an ERROR line and quits with
* status 1.
tran $tstep 20n
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let ls_c = -1
let ls_a = -1
let ls_b = -1
meas tran ls_c when v(bclk)=0 rise=1 td=7n
let tsrc = ls_c + 0.2e-9
meas tran ls_a when v(xdut.a)=$&vh rise=1 td=$&tsrc
meas tran ls_b when v(xdut.b)=$&vh rise=1 td=$&tsrc
if (ls_c < 0) | (ls_a < 0) | (ls_b < 0) | ($lsb < 0)
  echo "ERROR: lock_start: $cond: code $pcode: an edge was not found, or lsb is negative"
  quit 1
end
let pev = ls_b - ls_a
set pe = "$&pev"
let pe_ps = pev*1e12
echo "$cond: b - a at code $pcode: $&pe_ps ps"
if $lsb > 0
  let st = floor($pcode + pev/$lsb + 0.5)
  if st < 1
    let st = 1
  end
  if st > 126
    let st = 126
  end
  set start = "$&st"
  echo "$cond: lock found near code $&st"
end
