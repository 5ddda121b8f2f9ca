* line_fake.inc: stands in for benches/lib/blocks_bench.inc in model/blocks.py's line deck
* (tests/test_model_runs.py), with every edge at a known time. Each output is a sine of
* the 160 MHz period squashed by tanh (0 to 1.2 V, about 50 ps edges), so it crosses
* 0.6 V rising at a known phase:
*   rp    100 ps before each rising zero crossing of the bench clock (rx_ref_ps -100)
*   a     lps + code * slope after rp (the line: lps 2.1 ns, slope 18 ps a code)
*   sp    120 ps before each crossing plus tsense (rx_sense_ps -120)
*   b     0.7 ns after sp (twin_ps 700); bdead = 1 holds b low
*   t8p - t8n  crosses 0 rising 0.2 ns before a, 3.016 V/ns (0.6 V x 5 x 2 pi / 6.25 ns),
*         common mode 0.6 V
* The code is read from the deck's code pins (each bit at 0.6 V).
.param tsense=1.4n lps=2.1n slope=18p bdead=0
Vclk bclk 0 sin(0 0.4 160e6)
.subckt fake_tap cv
Bp t8p 0 V = 0.6 + 0.3*tanh(5*sin(2*3.14159265*(time + 0.1n - {lps} - {slope}*v(cv) + 0.2n)/6.25n))
Bn t8n 0 V = 0.6 - 0.3*tanh(5*sin(2*3.14159265*(time + 0.1n - {lps} - {slope}*v(cv) + 0.2n)/6.25n))
.ends fake_tap
.subckt fake_blocks code0 code1 code2 code3 code4 code5 code6
Bcv cv 0 V = u(v(code0)-0.6) + 2*u(v(code1)-0.6) + 4*u(v(code2)-0.6) + 8*u(v(code3)-0.6)
+ + 16*u(v(code4)-0.6) + 32*u(v(code5)-0.6) + 64*u(v(code6)-0.6)
Brp rp 0 V = 0.6 + 0.6*tanh(20*sin(2*3.14159265*(time + 0.1n)/6.25n))
Ba a 0 V = 0.6 + 0.6*tanh(20*sin(2*3.14159265*(time + 0.1n - {lps} - {slope}*v(cv))/6.25n))
Bsp sp 0 V = 0.6 + 0.6*tanh(20*sin(2*3.14159265*(time + 0.12n - {tsense})/6.25n))
Bb b 0 V = {bdead} > 0.5 ? 0 : 0.6 + 0.6*tanh(20*sin(2*3.14159265*(time + 0.12n - {tsense} - 0.7n)/6.25n))
xdcdl cv fake_tap
.ends fake_blocks
xdut code0 code1 code2 code3 code4 code5 code6 fake_blocks
