* hold_run.ctl: one locked run from the override. Needs the `set` variables nupd, tstop
* (the run's length; about 50 ns an update plus 50 ns) and tstep (largest step); the deck has set the conditions (alterparam, then reset,
* then any option temp). The override holds until trel (10 ns; benches/ripple.sp puts it
* half a clock period before an edge, 6-13 ns), then the loop runs on its own for nupd
* updates, read into codes[1..nupd] (lib/read_codes.ctl) from the rises of upd after 10 ns.
tran $tstep $tstop
set tfrom = 10e-9
.include read_codes.ctl
