* stick_codes.ctl: the saturation case's figures (benches/override_stick.sp) from the code
* sequence of its run (read after lib/read_codes.ctl with nupd = 9, which leaves
* codes[1..9] and nread in the current plot). Prints stuck_updates (how many of updates
* 1-7 read code 0: 7 when the arbiter is frozen at the rail), reload_code (the code at
* update 8, where the logic reloads 64 after the eighth push in a row), climb_codes (the
* code at update 9 less the code at update 8: above 0 when the loop climbs again) and
* end_code (the code at update 9).
* The input is checked first: nread >= 9 (read_codes.ctl leaves an unread codes[k] at
* vector()'s k), codes of 10 elements or more (an index past the end reads the last
* element, with only a warning) and each of codes[1..9] a whole number 0-127; otherwise
* the deck prints an ERROR line and quits with status 1 before any figure. A comparison
* on a vector that does not exist is false, so the check sets codes_ok only where every
* part of it holds.
let codes_ok = 0
if (nread ge 9) & (length(codes) ge 10)
  let codes_ok = 1
end
let k = 1
while k le 9
  if (codes[k] ge 0) & (codes[k] le 127) & (codes[k] eq floor(codes[k]))
    let k = k + 1
  else
    let codes_ok = 0
    break
  end
end
if codes_ok eq 0
  echo "ERROR: stick_codes: codes[1..9] are not 9 codes read (nread $&nread)"
  quit 1
end
let stuck = 0
let k = 1
while k <= 7
  if codes[k] eq 0
    let stuck = stuck + 1
  end
  let k = k + 1
end
let reload = codes[8]
let climb = codes[9] - codes[8]
let endcode = codes[9]
echo "stuck_updates = $&stuck"
echo "reload_code = $&reload"
echo "climb_codes = $&climb"
echo "end_code = $&endcode"
