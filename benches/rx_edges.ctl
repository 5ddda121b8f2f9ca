* rx_edges.ctl: one receiver's delay at three rising edges of its input, and whether it
* has settled (read into a deck's .control block after its tran; benches/rx_ampm.sp).
* The deck's input pin is node pin (a sine about 0 V) and the receiver's true output is
* node rp. For the input's rising zero crossings after 12.4, 24.9 and 37.4 ns (i1..i3),
* dk = the first rising crossing of rp through vdd/2 after ik - 1.5 ns, minus ik (the
* receiver's edge may come before its pin's crossing: its coupling network advances the
* phase). A dk outside
* -1.5 to +3 ns means that the edge that belongs to ik is missing.
* Settling (W1 of the design review): the reading is d1, the edge a bench that starts from
* .op measures at 12.5 ns. With s1 = d2 - d1 and s2 = d3 - d2: when both move the same way
* and the second step is smaller, the drift is taken as geometric and its end is
* dinf = d3 + s2 r / (1 - r), r = s2 / s1; when they move the same way and the second step
* is not smaller (and over 0.2 ps) the receiver is not settling and the run fails; otherwise
* (a change of sign: noise) dinf = d3 and the error counts both steps. err = |d1 - dinf|
* must stay within the `set` variable re_lim (s; 2 ps unless the deck sets it).
* Sets (as `set` variables, in s): re_d1 re_d2 re_d3 re_dinf re_err. Each time starts at
* -1 (a failed meas keeps the value it had); on any failure the deck prints an ERROR line
* and quits with status 1 before anything is set.
if $?re_lim = 0
  set re_lim = 2e-12
end
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let re_i1 = -1
let re_i2 = -1
let re_i3 = -1
meas tran re_i1 when v(pin)=0 rise=1 td=12.4n
meas tran re_i2 when v(pin)=0 rise=1 td=24.9n
meas tran re_i3 when v(pin)=0 rise=1 td=37.4n
if re_i1 < 0 | re_i2 < 0 | re_i3 < 0
  echo "ERROR: rx_edges: an input crossing was not found ($&re_i1 $&re_i2 $&re_i3)"
  quit 1
end
let re_o1 = -1
let re_o2 = -1
let re_o3 = -1
let tq = re_i1 - 1.5e-9
meas tran re_o1 when v(rp)=$&vh rise=1 td=$&tq
let tq = re_i2 - 1.5e-9
meas tran re_o2 when v(rp)=$&vh rise=1 td=$&tq
let tq = re_i3 - 1.5e-9
meas tran re_o3 when v(rp)=$&vh rise=1 td=$&tq
if re_o1 < 0 | re_o2 < 0 | re_o3 < 0
  echo "ERROR: rx_edges: an output edge was not found ($&re_o1 $&re_o2 $&re_o3)"
  quit 1
end
let dd1 = re_o1 - re_i1
let dd2 = re_o2 - re_i2
let dd3 = re_o3 - re_i3
if dd1 < -1.5e-9 | dd1 > 3e-9 | dd2 < -1.5e-9 | dd2 > 3e-9 | dd3 < -1.5e-9 | dd3 > 3e-9
  echo "ERROR: rx_edges: an output edge is not the one of its input edge ($&dd1 $&dd2 $&dd3)"
  quit 1
end
let s1 = dd2 - dd1
let s2 = dd3 - dd2
let ddinf = dd3
let dderr = abs(s1) + abs(s2)
if s1*s2 > 0
  if abs(s2) < abs(s1)
    let rr = s2/s1
    let ddinf = dd3 + s2*rr/(1 - rr)
    let dderr = abs(dd1 - ddinf)
  else
    if abs(s2) > 0.2e-12
      echo "ERROR: rx_edges: the delay is not settling (steps $&s1 then $&s2 s)"
      quit 1
    end
  end
end
if dderr > $re_lim
  echo "ERROR: rx_edges: the delay at 12.5 ns is $&dderr s from its settled value (d1 $&dd1, d2 $&dd2, d3 $&dd3)"
  quit 1
end
set re_d1 = "$&dd1"
set re_d2 = "$&dd2"
set re_d3 = "$&dd3"
set re_dinf = "$&ddinf"
set re_err = "$&dderr"
