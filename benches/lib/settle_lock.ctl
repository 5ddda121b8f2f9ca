* settle_lock.ctl: the loop bench's settle and lock figures from the code sequence. Needs
* codes[1..nupd] and nread in the current plot (lib/read_codes.ctl) and the `set` variables
* nupd (the updates read, at least 5), start (the code the run started from: the preset's
* 64 in benches/loop.sp) and target (the called-for code). Prints the called-for code,
* settle_updates (the first update from which the code stays within 1 LSB of target up to
* the last; 99 when the last update is outside), lock_code and lock_error_lsb
* (|lock_code - target|).
* The lock is taken where the code itself has settled, wherever the target is: a bang-bang
* loop walks one code an update from its start until its decision turns, and from the turn
* on it dithers about its lock. The turn is the last update of that walk: the first update
* k whose next step (codes[k+1] - codes[k]) does not continue the first step (codes[1] -
* start); a first step of 0 (a hold at a rail) makes update 1 the turn. lock_code is the mean
* of the four updates from the turn (k to k + 3). A lock that is five codes off reads five
* codes off, as long as the run is long enough to reach it: with no turn in the run (still
* walking) or fewer than four updates from the turn to the end, the deck prints an ERROR
* line and quits with status 1, no figure printed. When the codes from the turn to the last
* update span more than two codes (the four averaged included: not one dither about one
* lock), no mean is taken: lock_code is the code from the turn on farthest from the
* called-for code and lock_error_lsb its distance, so a loop that hunts fails the row
* (a figure, not a refusal: a planted fault counts as caught only where its row fails).
* The input is checked first, since most faults would still give figures: nupd >= 5, nread
* >= nupd (read_codes.ctl leaves an unread codes[k] at vector()'s k), codes of nupd + 1
* elements or more (an index past the end reads the last element, with only a warning), each
* of codes[1..nupd] a whole number 0-127, start and target numbers 0-127. Otherwise the run
* stops with exit code 1 before any figure. A comparison on a vector that does not exist is
* false, so the check sets codes_ok only where every part of it holds.
let codes_ok = 0
if $?target & $?start & $?nupd
  if ($nupd ge 5) & (nread ge $nupd) & (length(codes) ge $nupd + 1) & ($target ge 0) & ($target le 127) & ($start ge 0) & ($start le 127)
    let codes_ok = 1
  end
end
if codes_ok eq 1
  let k = 1
  while k le $nupd
    if (codes[k] ge 0) & (codes[k] le 127) & (codes[k] eq floor(codes[k]))
      let k = k + 1
    else
      let codes_ok = 0
      break
    end
  end
end
if codes_ok eq 0
  echo "ERROR: settle/lock: codes[1..nupd] are not nupd >= 5 codes read (nread $&nread), or no start or target"
  quit 1
end
let nu = $nupd
* settle: the update after the last one more than 1 from target
let settle = 1
let k = nu
while k >= 1
  if abs(codes[k] - $target) > 1
    let settle = k + 1
    break
  end
  let k = k - 1
end
if abs(codes[nu] - $target) > 1
  let settle = 99
end
* the turn: the last update of the walk from start
let step1 = codes[1] - $start
let turn = 0
let k = 1
while k < nu
  if (codes[k + 1] - codes[k])*step1 le 0
    let turn = k
    break
  end
  let k = k + 1
end
if turn eq 0
  echo "ERROR: settle/lock: the code is still walking at update $&nu (no turn): the run is too short for a lock"
  quit 1
end
if turn + 3 > nu
  echo "ERROR: settle/lock: the code turned at update $&turn, fewer than four updates before the end of the run at $&nu"
  quit 1
end
let t3 = turn + 3
let four = codes[turn,t3]
let after = codes[turn,nu]
let span4 = vecmax(four) - vecmin(four)
let spanr = vecmax(after) - vecmin(after)
let lock = mean(four)
let err = abs(lock - $target)
if (span4 > 2) | (spanr > 2)
  * not one dither about one lock: no mean is taken; the lock figure is the code from the
  * turn on that lies farthest from the called-for code, and its distance the error
  let devs = abs(after - $target)
  let err = vecmax(devs)
  let lock = $target + err
  let k = turn
  while k le nu
    if abs(codes[k] - $target) eq err
      let lock = codes[k]
      break
    end
    let k = k + 1
  end
  echo "settle/lock: from the turn at update $&turn the codes span $&spanr (the four averaged $&span4), more than two codes: no dither about one lock; the lock is the farthest code from the called-for one"
end
echo "called-for code $target"
echo "lock from updates $&turn to $&t3"
echo "settle_updates = $&settle"
echo "lock_code = $&lock"
echo "lock_error_lsb = $&err"
