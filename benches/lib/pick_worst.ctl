* pick_worst.ctl: of a list of signed figures, the one of largest magnitude (a row with a
* two-sided limit reads it). Needs (`set` variables) pw_vals, a list of numbers, and
* pw_keys, a list of their names (the same length, e.g. the codes). Sets pw_worst (the
* value, signed) and pw_key (its name). A list of unequal lengths, or an empty one, stops
* the deck with an ERROR line and status 1. On a tie the first in the list is kept.
let pw_n = 0
foreach pw_v $pw_vals
  let pw_n = pw_n + 1
end
let pw_m = 0
foreach pw_v $pw_keys
  let pw_m = pw_m + 1
end
if pw_n < 1 | pw_n <> pw_m
  echo "ERROR: pick_worst: $&pw_n values for $&pw_m names"
  quit 1
end
let pwi = 1
let pw_best = -1
let pwat = 1
while pwi <= pw_n
  let pw_a = abs($pw_vals[$&pwi])
  if pw_a > pw_best
    let pw_best = pw_a
    let pwat = pwi
  end
  let pwi = pwi + 1
end
set pw_worst = $pw_vals[$&pwat]
set pw_key = $pw_keys[$&pwat]
