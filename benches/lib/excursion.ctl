* excursion.ctl: the largest |code - quiet| over codes 1..nupd of the current plot (read
* after lib/hold_run.ctl). Needs the `set` variables nupd and quiet; fewer than nupd codes
* read prints an ERROR line and quits with status 1. Leaves the vector excursion.
if nread < $nupd
  echo "ERROR: excursion: only $&nread of $nupd updates read"
  quit 1
end
let excursion = vecmax(abs(codes[1,$nupd] - $quiet))
