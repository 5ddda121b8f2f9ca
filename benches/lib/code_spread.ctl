* code_spread.ctl: largest minus smallest of the means that lib/lock_mean.ctl gathered in
* the `set` list mlist; the deck sets nmeans, how many there must be. Leaves the vector
* spread in the current plot (in codes, so in LSB); a list of another length prints an
* ERROR line and quits with status 1.
let mv = vector($nmeans)
let j = 0
foreach mm $mlist
  if j < $nmeans
    let mv[j] = $mm
  end
  let j = j + 1
end
if j <> $nmeans
  echo "ERROR: code_spread: $&j means, not $nmeans"
  quit 1
end
let spread = vecmax(mv) - vecmin(mv)
