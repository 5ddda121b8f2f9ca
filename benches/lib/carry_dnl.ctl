* carry_dnl.ctl: the line's DNL at each major carry (codes 16k - 1 to 16k, k = 1..7) and
* the worst of them, for benches/dcdl_dnl.sp (read into its .control block after the run
* and the measurements that benches/make_dnl_deck.py writes). Needs the vectors da0,
* da127 and da15, da16, da31, ... da111, da112 (s): a's delay with the line held at that
* code. The generated deck starts each at -1 before its meas (a failed meas keeps the
* value it had) and subtracts its edge's time after, so a missing edge reads below 0.
* LSB = (da127 - da0) / 127; DNL at carry 16k = (da16k - da(16k-1)) / LSB - 1.
* The deck also sets the vector dmax (s): the latest a delay may be, the next code's step
* after its edge's crossing (an edge later than that was still in the line at the step).
* Prints each carry's DNL, lsb_ps and carry_dnl_lsb (the lowest of the seven). A delay
* that is missing, not positive or past dmax, no dmax, or an LSB that is not positive,
* prints an ERROR line and quits with status 1 before any figure. (A comparison on a
* vector that does not exist is false, so each delay is counted only where it is found
* inside 0 .. dmax.)
let nfound = 0
foreach c 0 127 15 16 31 32 47 48 63 64 79 80 95 96 111 112
  if (da$c > 0) & (da$c < dmax)
    let nfound = nfound + 1
  else
    echo "ERROR: carry_dnl: no delay at code $c inside 0 .. dmax"
  end
end
if nfound <> 16
  echo "ERROR: carry_dnl: $&nfound of the 16 delays found"
  quit 1
end
let lsb = (da127 - da0)/127
if lsb <= 0
  echo "ERROR: carry_dnl: the LSB is not positive ($&lsb s)"
  quit 1
end
let worst = 1e3
foreach k 16 32 48 64 80 96 112
  let kb = $k - 1
  set kbelow = "$&kb"
  let dnlk = (da$k - da$kbelow)/lsb - 1
  echo "dnl at carry $k: $&dnlk"
  if dnlk < worst
    let worst = dnlk
  end
end
let lsb_ps = lsb*1e12
echo "lsb_ps = $&lsb_ps"
echo "carry_dnl_lsb = $&worst"
