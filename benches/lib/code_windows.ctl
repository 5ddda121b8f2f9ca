* code_windows.ctl: a - b and the delay of each part, at each code window of the run just
* made (read into a deck's .control block after its tran). The override steps the line
* through one code a window (lib/code_steps.inc); a window's two reads are the same edge
* one reference period apart: the bench clock's rising crossings after wt0[i] and after
* wt0[i] + 6.25 ns, each followed through its parts by lib/part_times.ctl. The second read
* is the window's value; the first is only for the settling guard (lib/settle_guard.ctl).
* Needs (`set` variables): nwin, the number of windows to read; wt0, a list of nwin start
* times (s); tsense0, as part_times.ctl. Sets (lists in window order, s): cw_rxr, cw_rxs,
* cw_line, cw_twin, cw_oa, cw_ob, cw_ab (the second read's parts and a - b), cw_step (a - b
* of the second read minus the first), and cw_vdd (the supply at the run's end, V).
* part_times.ctl stops the run with an ERROR line when an edge is missing.
set cw_rxr = ( )
set cw_rxs = ( )
set cw_line = ( )
set cw_twin = ( )
set cw_oa = ( )
set cw_ob = ( )
set cw_ab = ( )
set cw_step = ( )
let cwi = 1
while cwi <= $nwin
  set pt_after = $wt0[$&cwi]
  .include part_times.ctl
  let cw_ab1 = $pt_ab
  let cw_t1 = $wt0[$&cwi] + 6.25e-9
  set pt_after = "$&cw_t1"
  .include part_times.ctl
  let cw_d = $pt_ab - cw_ab1
  set cw_rxr = ( $cw_rxr $pt_rxr )
  set cw_rxs = ( $cw_rxs $pt_rxs )
  set cw_line = ( $cw_line $pt_line )
  set cw_twin = ( $cw_twin $pt_twin )
  set cw_oa = ( $cw_oa $pt_oa )
  set cw_ob = ( $cw_ob $pt_ob )
  set cw_ab = ( $cw_ab $pt_ab )
  set cw_step = ( $cw_step "$&cw_d" )
  let cwi = cwi + 1
end
set cw_vdd = $pt_vdd
unset pt_after
