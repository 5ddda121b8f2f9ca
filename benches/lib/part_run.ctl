* part_run.ctl: one run of the dcdl bench at the code the override holds, with vdd moved
* by the `set` variable dv (V) and the sense pad as the deck left it, followed through
* its parts by part_times.ctl. Needs tstep and tsense0 (`set` variables).
alterparam dvdd=$dv
reset
tran $tstep 20n
.include part_times.ctl
