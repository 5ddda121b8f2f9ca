* lock_mean.ctl: the mean locked code of a run from the override (read into a deck's .control
* block after lib/hold_run.ctl, which leaves codes[1..nupd] and nread in the current plot).
* Needs the `set` variables nupd (at least 4), start (the override's code, where the run
* began: the condition's own lock, lib/lock_start.ctl) and cond (names the condition).
* The mean is taken where the code dithers, never on a walk: a bang-bang loop walks one code
* an update from start until its decision turns. The turn is the first update k whose next
* step (codes[k+1] - codes[k]) does not continue the first (codes[1] - start; a first step of
* 0, a hold at a rail, makes update 1 the turn). The update before the turn and the turn are
* the dither's two codes (the decision changed between them), so the mean is that of the
* four updates from the one before the turn (from update 1 when the turn is update 1 or 2:
* a start in the dither or one code from it). A run with no turn before its last update,
* fewer than four updates from there, codes from there to the end spanning more than 2
* codes, or fewer than nupd codes read prints an ERROR line and quits with status 1 (a walk
* still moving, or a run too short for the walk). Prints "<cond>: mean locked code <m>"
* (from updates f-f+3), and appends m to the `set` list mlist (unset it before the first run).
let lm_ok = 0
if $?start & $?nupd
  if ($nupd ge 4) & (nread ge $nupd) & (length(codes) ge $nupd + 1) & ($start ge 0) & ($start le 127)
    let lm_ok = 1
  end
end
if lm_ok eq 0
  echo "ERROR: $cond: not locked (fewer than nupd >= 4 codes read, or no start)"
  quit 1
end
let nu = $nupd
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
let from = turn - 1
if from < 1
  let from = 1
end
let f3 = from + 3
let spanr = -1
if (turn > 0) & (f3 le nu)
  let after = codes[from,nu]
  let spanr = vecmax(after) - vecmin(after)
end
if (turn eq 0) | (f3 > nu) | (spanr > 2) | (spanr < 0)
  echo "ERROR: $cond: not locked (still walking: turn at update $&turn of $&nu, codes from there span $&spanr)"
  quit 1
end
let m = mean(codes[from,f3])
echo "$cond: mean locked code $&m (updates $&from to $&f3)"
if $?mlist
  set mlist = ( $mlist $&m )
else
  set mlist = ( $&m )
end
