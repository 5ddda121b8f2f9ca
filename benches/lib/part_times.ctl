* part_times.ctl: the delay of each part of both paths, for one edge of the bench clock,
* in the run just made (read into a deck's .control block after its tran). Each edge is
* taken after the one before it on its own path, so one edge is followed through:
*   cs   the bench clock's rising zero crossing after pt_after (a `set` variable, s; 7 ns
*        when the deck has not set it)
*   trp  the reference receiver's output rp rising through vdd/2, after cs - 1.5 ns (the
*        receiver's edge may come before its pin's zero crossing: its input coupling
*        advances the phase)
*   tt8  the line's last tap, t8p - t8n rising through 0, after trp
*   ta   the arbiter input a rising through vdd/2, after tt8
*   tsp  the sense receiver's output sp rising through vdd/2, after cs + tsense0 - 1.5 ns
*   ttw  the twin stage's output, tsp - tsn rising through 0, after tsp
*   tb   the arbiter input b rising through vdd/2, after ttw
* Sets (as `set` variables, in s): pt_rxr = trp - cs, pt_rxs = tsp - cs - tsense0 (each
* receiver from its own input's zero crossing: the pads and the sensor model are
* resistive and the line is matched), pt_line = tt8 - trp, pt_twin = ttw - tsp,
* pt_oa = ta - tt8, pt_ob = tb - ttw, pt_ab = ta - tb (the path difference at the
* arbiter), pt_vdd (the supply at the end of the run). Needs the `set` variable tsense0
* and the vectors of those nodes saved. Each time starts at -1 (a failed meas keeps the
* value it had): if any is still below 0 the deck prints an ERROR line and quits with
* status 1 before anything is set.
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let cs = -1
let trp = -1
let tt8 = -1
let ta = -1
let tsp = -1
let ttw = -1
let tb = -1
if $?pt_after
  let pt_t0 = $pt_after
else
  let pt_t0 = 7e-9
end
meas tran cs when v(bclk)=0 rise=1 td=$&pt_t0
let tq = cs - 1.5e-9
meas tran trp when v(xdut.rp)=$&vh rise=1 td=$&tq
meas tran tt8 when v(xdut.xdcdl.t8p)=v(xdut.xdcdl.t8n) rise=1 td=$&trp
meas tran ta when v(xdut.a)=$&vh rise=1 td=$&tt8
let tq = cs + $tsense0 - 1.5e-9
meas tran tsp when v(xdut.sp)=$&vh rise=1 td=$&tq
meas tran ttw when v(xdut.xdcdl.tsp)=v(xdut.xdcdl.tsn) rise=1 td=$&tsp
meas tran tb when v(xdut.b)=$&vh rise=1 td=$&ttw
if cs < 0 | trp < 0 | tt8 < 0 | ta < 0 | tsp < 0 | ttw < 0 | tb < 0
  echo "ERROR: part_times: an edge was not found (cs trp tt8 ta tsp ttw tb:"
  echo "  $&cs $&trp $&tt8 $&ta $&tsp $&ttw $&tb)"
  quit 1
end
let p1 = trp - cs
let p2 = tsp - cs - $tsense0
let p3 = tt8 - trp
let p4 = ttw - tsp
let p5 = ta - tt8
let p6 = tb - ttw
let p7 = ta - tb
let p8 = v(vdd)[length(v(vdd))-1]
set pt_rxr = "$&p1"
set pt_rxs = "$&p2"
set pt_line = "$&p3"
set pt_twin = "$&p4"
set pt_oa = "$&p5"
set pt_ob = "$&p6"
set pt_ab = "$&p7"
set pt_vdd = "$&p8"
