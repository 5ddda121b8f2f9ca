* lock_mean.ctl: the mean of a locked run's codes 1-4 (read into a deck's .control block
* after lib/hold_run.ctl, which leaves codes[1..] and nread in the current plot). A run
* with fewer than 4 codes read, or whose four codes span more than 2 codes (still
* travelling, not yet in the two-code dither), prints an ERROR line and quits with
* status 1. Prints "<cond>: mean locked code <m>" (cond, a `set` variable, names the
* condition), and appends m to the `set` list mlist (unset it before the first run).
let span4 = -1
let span4 = vecmax(codes[1,4]) - vecmin(codes[1,4])
if (nread < 4) | (span4 > 2) | (span4 < 0)
  echo "ERROR: $cond: not locked (codes 1-4 span more than 2, or updates missing)"
  quit 1
end
let m = mean(codes[1,4])
echo "$cond: mean locked code $&m"
if $?mlist
  set mlist = ( $mlist $&m )
else
  set mlist = ( $&m )
end
