* bisect_dt.ctl: the dt at which an arbiter's decision turns over, by bisection (read
* into a deck's .control block). The deck has a parameter dt (s) that moves one input's
* edge, a node late read at the end of each run (high or low against vdd/2), and sets
* (as `set` variables) lo and hi (the range, s), nbis (bisection steps) and tstop (each
* run's length). The two ends must decide opposite ways, else the deck prints an ERROR
* line and quits with status 1, as it does when late or vdd cannot be read. Sets dt_turn (s), the middle of the last interval; its
* resolution is (hi - lo) / 2^nbis. Every tran makes a new plot, where vectors of the
* last are not seen: the state is kept in `set` variables.
alterparam dt=$lo
reset
tran 5p $tstop
let l1 = -1
let l1 = v(late)[length(v(late))-1] gt 0.5*v(vdd)[length(v(vdd))-1]
if l1 < 0
  echo "ERROR: bisect_dt: late or vdd was not read"
  quit 1
end
set llo = "$&l1"
alterparam dt=$hi
reset
tran 5p $tstop
let l2 = -1
let l2 = v(late)[length(v(late))-1] gt 0.5*v(vdd)[length(v(vdd))-1]
if l2 < 0
  echo "ERROR: bisect_dt: late or vdd was not read"
  quit 1
end
if l2 = $llo
  echo "ERROR: bisect_dt: late is the same at both ends of the range: no turn-over in it"
  quit 1
end
repeat $nbis
  let mid = 0.5*($lo + $hi)
  set smid = "$&mid"
  alterparam dt=$smid
  reset
  tran 5p $tstop
  let lm = -1
let lm = v(late)[length(v(late))-1] gt 0.5*v(vdd)[length(v(vdd))-1]
  if lm < 0
    echo "ERROR: bisect_dt: late or vdd was not read"
    quit 1
  end
  if lm = $llo
    set lo = "$smid"
  else
    set hi = "$smid"
  end
end
let dtm = 0.5*($lo + $hi)
set dt_turn = "$&dtm"
