* settle_guard.ctl: the settling guard of the dcdl bench's windows (X4 of the design
* review). Each window's a - b is read twice, the same edge one reference period apart
* (lib/code_windows.ctl, list cw_step: second read minus first, s); a window whose two
* reads differ by more than 0.1 LSB has not settled, and the deck stops with an ERROR line
* and status 1, so that no figure is taken from it. Needs (`set` variables): nwin; cw_step;
* lsb (s, the line's mean step at this corner); sg_run, the run's name for the messages.
* Prints settle_lsb_<sg_run>, the largest |step| of the run's windows in LSB, and each
* window's signed step as settle_step_lsb_w<i>_<sg_run>.
set sg_tag = "_$sg_run"
let sgi = 1
let sg_max = 0
while sgi <= $nwin
  let sg_d = abs($cw_step[$&sgi])
  let sg_s = $cw_step[$&sgi] / $lsb
  echo "settle_step_lsb_w$&sgi$sg_tag = $&sg_s"
  if sg_d > sg_max
    let sg_max = sg_d
  end
  let sgi = sgi + 1
end
let sg_lsb = sg_max / $lsb
echo "settle_lsb_$sg_run = $&sg_lsb"
if sg_lsb > 0.1
  echo "ERROR: settle_guard: run $sg_run: a - b moved $&sg_lsb LSB between two reads one period apart (at most 0.1): not settled"
  quit 1
end
