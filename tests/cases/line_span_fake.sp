line_span_fake: benches/lib/line_span.ctl on edges placed by the code pins' parameter
* rp rises every 6.25 ns from 0.4 ns (12.9 ns is its first rise after 12 ns); a rises
* d0 + cb*span after each rp edge (1 ns and 2.54 ns unless -D d0=... -D span=... move
* them), each a 50 ps linear edge through 0.6 V. So span_ns 2.54, delay0_ns 1,
* lsb_ps 20, delay127_ns 3.54. -D amiss=1 takes a's edges out of the code-127 run.
.param cb=0 d0=1n span=2.54n amiss=0 per=6.25n
Vdd vdd 0 1.2
Vrp rp 0 pulse(0 1.2 {0.4n - 25p} 50p 50p {per/2 - 50p} {per})
Vpa pa 0 pulse(0 1.2 {0.4n + d0 + cb*span - 25p} 50p 50p {per/2 - 50p} {per})
Ba a 0 V = (cb*amiss > 0.5) ? 0 : v(pa)
.control
if $?d0
  alterparam d0=$d0
end
if $?span
  alterparam span=$span
end
if $?amiss
  alterparam amiss=$amiss
end
set tstep = 10p
set tstop = 20n
.include ../../benches/lib/line_span.ctl
.endc
.end
