# davit-delay datasheet

Delay-to-digital conditioner IP on IHP SG13G2 (sg13_lv devices, one 1.2 V supply) for a
surface-acoustic-wave (SAW) delay-line humidity sensor. A 160 MHz clock drives the sensor;
a bang-bang delay-locked loop delays the reference channel through a 7-bit digitally
controlled delay line until it lines up with the sense channel, and returns the line's
code as the reading, updated at 20 MHz.

Every figure below names the run that made it and says where it comes from: **model**
(model/davit_model.py on block runs), **schematic** (receivers, bias, arbiter as
hand-written SPICE with estimated wire loads), **extracted** (the delay line drawn by
layout/dcdl.py and extracted, capacitance only), or **RTL / routed** for the logic. The
loop benches simulate the whole top with the extracted line and the schematic blocks.
ngspice has no periodic noise analysis and its devices are silent in transient: every
jitter figure is an estimate from .noise at an operating point, and says so.

## What is inside

| block | file | what it is |
|---|---|---|
| receivers (2) | spice/rx.spice | AC-coupled (1.2 pF cmim into 1.2 kOhm rppd), self-biased constant-gm reference, three NMOS current-mode stages under a passive offset servo (200 kOhm, 8 pF), a fourth stage with a built-in offset that cancels the later stages' lag (a sink that follows that lag over the corners), CMOS conversion, latch-free inverter output |
| bias | spice/bias.spice | low-voltage cascoded mirror from the bench reference current (input branch self-biased through an rppd), replica-bias loop that sets the delay cells' swing, swing reference from a tail copy under an input-device copy |
| delay line | spice/dcdl*.spice, layout/dcdl.py | eight differential symmetric-load cells, a 7-bit binary-weighted cap_cmim array switched across the taps, a twin stage on the sense path (loaded as a line stage), output stages for a and b, a separate clock driver; drawn 269.5 x 121 um |
| arbiter | spice/pd.spice | StrongARM-style arbiter with a NAND SR latch |
| logic | rtl/davit_logic.sv | the /8 divider and the 7-bit accumulator: zero-latency bang-bang update, saturation at 0 and 127, reload to 64 on the eighth push against a rail, asynchronous preset to 64, external override |

![The drawn delay line](dcdl_layout.png)

## Pins

| pin | direction | level | what |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for the analog blocks and the logic |
| ref_p, ref_n | in | sine, 100 to 400 mV peak, 160 MHz, from 50 ohm into a 50 ohm termination; AC-coupled inside | reference channel (the clock's own amplitude in use: 200 mV peak at ref_p, ref_n through 50 ohm to ground) |
| sense_p, sense_n | in | as ref_p/n | sense channel, after the sensor (100 mV peak in the benches) |
| iref | in | 10 uA into the pin (a current source from vdd); the pin sits 0.2 V (iref through a 20 kOhm rppd) above vbn, about 0.5 to 0.7 V over the corners (from spice/bias.spice's .op notes; not a row) | bias reference current |
| preset_n | in | CMOS, active low, asynchronous | code to 64, divider and state cleared |
| ovr_en | in | CMOS, active high | code = ovr_code at once; released, the first update comes on the 8th clock |
| ovr_code[6:0] | in | CMOS | override code |
| code[6:0] | out | CMOS, about 5 fF load each | the locked delay code; stable for 4 periods (25 ns) on each side of upd's rise |
| upd | out | CMOS | high during periods 4 and 5 of each block after an update: strobe for the code |

## Operating conditions

| | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.20 | 1.32 | V |
| temperature | -40 | 25 | 85 | C |
| clock (reference and sensor drive) | | 160 | | MHz |
| input amplitude at the pins, each channel | 100 | | 400 | mV peak |
| reference current into iref | | 10 | | uA |
| update rate (clock / 8) | | 20 | | MHz |

Corners of the sign-off (signoff/davit.limits.toml): tt (tt, 1.20 V, 25 C, typical
passives), ss_cold (ss, 1.08 V, -40 C, wcs passives), ff_hot (ff, 1.32 V, 85 C, bcs
passives); the span row runs each corner at -40 and 85 C. No trim is applied: every figure
is raw. An LSB is the line's mean step at that corner.

TABLE

CURVES

NOTMET
