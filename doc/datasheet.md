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
| bias | spice/bias.spice | low-voltage cascoded mirror from the bench reference current (input branch self-biased through an rppd); vbp the gate-drain of two load fingers at I_b = 4.25 iref (a copy whose cascode a booster amplifier holds at the input device's Vds), so the swing is the load's own Vsg; a replica-bias loop whose amplifier drives vbn (decoupled by 3.8 pF to vss) and holds a quarter replica's low level at vbp, so that each cell carries 8 I_b (170 uA) with its load's diode half at half of it |
| delay line | spice/dcdl*.spice, layout/dcdl.py | eight differential symmetric-load cells (each input pair in an isolated p-well tied to its tail), a 7-bit binary-weighted cap_cmim array switched across the taps, a twin stage on the sense path (loaded as a line stage), output stages for a and b, a separate clock driver; drawn 269.5 x 121 um |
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
| ovr_en | in | CMOS, active high | code = ovr_code at once; released, the loop starts from ovr_code with or without a clock edge during the override (ovr_code is latched while ovr_en is high); the first update comes on the 8th clock after the release; ovr_code must be steady while ovr_en falls |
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
passives); the span row runs each corner at -40 and 85 C. The corner splits
(signoff/splits.limits.toml): ff_wcs (ff, 1.32 V, 85 C, wcs passives) and ss_bcs (ss,
1.08 V, -40 C, bcs passives), where the MOS and passive corners move apart; the span row
and the project's R5 and stability rows run there (signoff/splits.toml). No trim is
applied: every figure is raw. An LSB is the line's mean step at that corner.

## Characteristics

Every row of the sign-off (signoff/davit.toml and its locked signoff/davit.limits.toml),
from `bash .ci/run` in a clean clone with an empty HOME, 2026-12-24 06:26-07:03 (36.6 min,
commit "Documents: each figure beside the tables ...", the circuit of "Supply bench: three
decks at once ..."): signoff's table
(build/signoff/davit/spec/table.md) with its words "on the schematic" dropped and the
source of each figure added. "Worst" is the worst over the row's corners, samples and
temperatures; "Where" says which. The rows after "Detailed-router violations" are the
project's own (doc/design_review.rst). Verdict: SIGNOFF OPEN (every failure on
signoff/pending with its figure and reason).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Delay-line span, code 0 to 127, each corner at -40 and 85 C (extracted layout) | at least 1.6 | 1.7699 | ns | ff_hot temp=85 | 1.7699 | 2.757 | met | extracted line; rx, bias, pd schematic |
| DNL at every major carry (codes 16k-1 to 16k), 20 mismatch samples (extracted layout) | at least -1 | -0.086435 | LSB | tt sample 15 | -0.086435 | 0.052845 | met | extracted line; rx, bias, pd schematic |
| Updates from preset until the code stays within 1 LSB of a 6 LSB bench offset | at most 10 | 5 | updates | tt | 5 | 5 | met | transistors: extracted line; rx, bias, pd schematic |
| Mean locked code shift over 1.08 to 1.32 V at typical | at most 3 | 2 | LSB | tt | 2 | 2 | met | transistors: extracted line; rx, bias, pd schematic |
| Code excursion from the quiet code, 50 mV pp 10 MHz square on the supply, 12 updates | at most 2 | 1 | LSB | tt | 1 | 1 | met | transistors: extracted line; rx, bias, pd schematic |
| Locked-code standard deviation with bang-bang dither (model) | at most 0.8 | 0.71088 | LSB | ff_hot | 0.5 | 0.71088 | met | model (on block runs: extracted line, schematic rx, bias, pd) |
| Supply current, locked, at typical | at most 3.6 | 3.5608 | mA | tt | 3.5608 | 3.5608 | met | transistors: extracted line; rx, bias, pd schematic |
| Locked-code drift over -40 to 85 C at typical (stretch) | at most 4 | 2 | LSB | tt | 2 | 2 | met (stretch) | transistors: extracted line; rx, bias, pd schematic |
| Receiver-pair skew sigma at 100 mV peak under mismatch (stretch) | at most 3 | 1.214 | LSB | tt, sigma of 20 samples | 1.214 | 1.214 | met (stretch) | transistors: extracted line; rx, bias, pd schematic |
| Mean locked code within 1 LSB of the code the bench's sensor delay calls for, at typical | at most 1 | 0.5 | LSB | tt | 0.5 | 0.5 | met | transistors: extracted line; rx, bias, pd schematic |
| Mean locked code within 1 LSB of the code the bench's sensor delay calls for, every corner | at most 1 | 0.5 | LSB | tt | 0.5 | 0.5 | met | transistors: extracted line; rx, bias, pd schematic |
| Replica-bias loop phase margin | at least 45 | 85.052 | deg | ss_cold | 85.052 | 85.778 | met | transistors: extracted line; rx, bias, pd schematic |
| Bias generator settled to 1 % after the supply ramp | at most 1000 | 582.77 | ns | ss_cold | 276.23 | 582.77 | met | transistors: extracted line; rx, bias, pd schematic |
| Both receivers toggling at the input period, duty 40 to 60 %, after the supply ramp | at most 1000 | 162.51 | ns | ss_cold | 7.2152 | 162.51 | met | transistors: extracted line; rx, bias, pd schematic |
| Model's mean locked code against the transistors' at the same corner | at most 1 | 1 | LSB | ss_cold | 0 | 1 | met | model (on block runs: extracted line, schematic rx, bias, pd) |
| Self-checking logic bench against its reference model (Icarus) | at most 0 | 0 | failures | tt | 0 | 0 | met | RTL |
| Outputs that are x or z after reset (Icarus) | at most 0 | 0 | outputs | tt | 0 | 0 | met | RTL |
| Worst setup slack, slow corner, 5 % derate, routed | at least 0 | 0.3883 | ns | tt | 0.3883 | 0.3883 | met | routed (ORFS) |
| Worst hold slack, fast corner, 5 % derate, routed | at least 0 | 0.1805 | ns | tt | 0.1805 | 0.1805 | met | routed (ORFS) |
| Detailed-router violations | at most 0 | 0 | violations | tt | 0 | 0 | met | routed (ORFS) |
| Code at the 9th update after a release at code 0 against a sensor calling for 126 (S1) | at least 9 | 65 | code | ss_cold | 65 | 65 | met | transistors: extracted line; rx, bias, pd schematic |
| Delay-cell tail Vds - Vdsat at the low level, .op (R5) | at least 50 | 76.284 | mV | ss_cold | 76.284 | 484.95 | met | schematic (bias, one cell) |
| Share of the cell current in the load's diode half at the low level, .op (R5) | at least 30 | 48.914 | % | ss_cold | 48.914 | 49.422 | met | schematic (bias, one cell) |
| Replica error amplifier's tail \|Vds\| - \|Vdsat\|, .op (R5, S2) | at least 50 | 193.26 | mV | ss_cold | 193.26 | 205.98 | met | schematic (bias, one cell) |
| Replica's tail copy over a cell tail's current, change from 1.08 to 1.32 V, .op (R1) | at least -0.5, at most 0.5 | 0.0023657 | % | ff_hot | -2.9554e-06 | 0.0023657 | met | schematic (bias, one cell) |
| Cell tail current over iref, change from 1.08 to 1.32 V, .op (R1, C10) | at least -0.5, at most 0.5 | 0.21097 | % | ss_cold | 0.20035 | 0.21097 | met | schematic (bias, one cell) |
| Bias generator's booster loop phase margin (whole drawn line as load) | at least 45 | 66.014 | deg | ff_hot | 66.014 | 67.616 | met | schematic bias, extracted line as load |
| Arbiter time offset with its drivers, sigma of 20 mismatch samples, in LSB of the tt line (stretch: the model takes it) | at most 0.33 | 0.1839 | LSB | tt, sigma of 20 samples | 0.1839 | 0.1839 | met (stretch) | schematic (pd with its drivers) |
| Supply slope of a - b, the worst of codes 8, 64 and 120, inside the supply range of each corner, each corner at -40 and 85 C (R1) | at least -0.15, at most 0.15 | -0.1436 | ps/mV | tt temp=-40 | -0.1436 | 0.1406 | met | transistors: extracted line; rx, bias, pd schematic |
| Path difference a - b at the arbiter, sense channel 100 to 200 mV peak, the worst of codes 8, 64 and 120, at -40 and 85 C (the dcdl bench's runs for the span and supply rows) | at most 1 | 0.68275 | LSB | tt temp=85 | 0.57405 | 0.68275 | met | transistors: extracted line; rx, bias, pd schematic |
| One receiver's delay at 100 mV minus at 400 mV peak (single-ended, 50 ohm), in LSB of the corner, nominal | at most 1 | 0.5208 | LSB | tt | 0.081137 | 0.5208 | met | schematic rx, extracted line as load |
| The same delay difference (signed) over 20 fixed-seed mismatch samples at typical, sigma | at most 0.33 |  | LSB |  |  |  | not measured | schematic rx, extracted line as load |

The supply row (bench loop_supply in the same run, at tt; extracted line, schematic rx,
bias, pd): the whole top locked at three sensor delays fixed in the bench, each at 1.08
and 1.32 V from that condition's own lock, the mean of four dither updates: 35.5 / 36.5
at 1910 ps, 113.5 / 115.5 at 3335 ps, 120.5 / 122.5 at 3460 ps; the largest move, 2 LSB,
at 3335 ps (code 114.5).

The drawn line alone (signoff/dcdl.toml, same run: zero DRC errors, LVS match, extraction;
SIGNOFF PASS): span 1.706 ns worst (ff_hot 85 C), up to 2.6686 ns. The corner splits
(signoff/splits.toml, same run, SIGNOFF PASS): span 2.0663 ns worst (ss_bcs 85 C), up to
2.256 ns; tail headroom 77.0 mV and diode share 48.8 % worst (ss_bcs); amplifier headroom
193.0 mV; replica phase margin 84.6 deg worst (ss_bcs); booster phase margin 65.9 deg
worst (ff_wcs).

Beside the rows, the model at each corner (bench model, same run; LSB 17.87 / 21.71 /
13.98 ps at tt / ss_cold / ff_hot). The model predicts each lock from the blocks alone
(four line runs from code 0, each receiver at its amplitude, the twin and output stage,
the arbiter's offset); the whole top locks at two sensor delays fixed in the bench, each
from the override three codes below the model's code:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sensor delays, low / high (ps, fixed in model/run_model.py) | 1880 / 3190 | 2040 / 3660 | 1740 / 2780 |
| model's code / transistors' mean code, low delay | 34.5 / 34.5 | 34.5 / 33.5 | 37.5 / 37.5 |
| model's code / transistors' mean code, high delay | 106.5 / 106.5 | 106.5 / 106.5 | 110.5 / 110.5 |
| agreement_lsb, low / high (row: the larger, at most 1) | 0 / 0 | 1 / 0 | 0 / 0 |
| code_sigma_lsb (quiet supply: dither, jitter estimate, static offset at one sigma; the larger of the two delays) | 0.706 | 0.500 | 0.711 |
| code_sigma_ripple_lsb (the ripple row's square added; not a row) | 0.653 | 0.500 | 0.707 |
| table_check_lsb (the table against the line measured at 63, 95, 127) | -0.17 | -0.87 | 0.44 |
| err_quant_lsb | 0.289 | 0.289 | 0.289 |
| err_skew_rx_lsb (receiver pair, 1 sigma of 8 samples) | 0.99 | 1.64 | 0.87 |
| err_skew_pd_lsb (arbiter, 1 sigma of 8 samples) | 0.13 | 0.23 | 0.11 |
| err_ampm_lsb (sense channel 6 dB up, signed) | -0.46 | -1.40 | -0.72 |
| err_supply_static_lsb (slope x 240 mV) | 1.47 | 1.43 | 0.15 |
| err_supply_ripple_lsb (slope x 25 mV) | 0.15 | 0.15 | 0.02 |
| err_jitter_est_lsb (estimate from .noise) | 0.23 | 0.19 | 0.32 |
| jitter estimate, receiver at 200 / 100 mV peak (ps rms, from .noise) | 1.66 / 3.31 | 1.54 / 3.09 | 1.83 / 3.66 |
| jitter estimate, one delay stage (ps rms, from .noise) | 0.62 | 0.69 | 0.56 |

The agreement reads 1 LSB, the row's limit, at the low delay at ss_cold: the transistors
lock one code below the model there (33.5 against 34.5); at tt and ff_hot they agree.

## Curves

Made by scripts/datasheet_plots.py (`make datasheet-plots`) from the logs of the CI run of
2026-12-24 06:26-07:03 (named in each plot's title as "CI run 2026-12-24 06:26"), except
the receiver's curve, from `make datasheet-runs` (bench rx_sweep) of 2026-12-23 01:39-01:58
at tt, ss_cold and ff_hot on the circuit before the bias generator's revision 3 (not run
again since; the receiver's own circuit has not changed).

![Delay against code](datasheet_delay_code.png)

The line's delay (the reference receiver's output rp to the arbiter input a) against the
code, from code 0, at the three corners (bench model's four line runs on the blocks
without the logic: codes 0, 1, 2, 4, every eighth code to 120, 63, 95 and 127, each held
two periods; extracted line, schematic receivers). The slope is the LSB of the corner.

![DNL at the carries](datasheet_dnl.png)

DNL at the seven major carries over 20 mismatch samples at tt (bench dcdl_dnl, extracted
line). The row bounds it from below (-1 LSB); the carries at 32, 64 and 96 step by about
two LSB (DNL +1 to +1.2): the line is monotonic there but coarser by one step.

![Lock from preset](datasheet_lock.png)

The code after each update from preset (64) against a sensor set for code 70 (bench loop,
each corner, 10 updates): one code an update (50 ns), then the two-code cycle of the
bang-bang law; the lock is the mean of the four updates from the code's turn.

![Code under supply ripple](datasheet_ripple.png)

The code after each update with a 50 mV pp, 10 MHz square on the supply, released from
the quiet code 64 through the override (bench ripple, each corner), each step of the
square 1 ns before a decision, the worst of the phases swept (doc/budgets.md).

![Receiver delay against amplitude](datasheet_rx_amplitude.png)

One receiver's delay (pin's rising zero crossing to its output at vdd/2) against the
input amplitude, single-ended from 50 ohm, driving the line (bench rx_sweep, schematic
receiver, extracted line, read at the edge after 37.5 ns). Negative: the AC coupling's
phase advance (about 37 deg at 160 MHz) exceeds the receiver's delay. The row rx_ampm
holds the 100-to-400 mV difference within 1 LSB at each corner.

![Error terms from the model](datasheet_budget.png)

The model's error terms at each corner, in LSB of that corner (bench model): quantisation
(1/sqrt 12), receiver-pair skew and arbiter offset (one sigma of 8 mismatch samples each,
inside the bench), AM-PM (a - b change for the sense channel 6 dB up), the supply's
static term over 1.08-1.32 V and the ripple's peak (the measured slope times 240 mV and
25 mV), jitter (an estimate from .noise at the operating point: ngspice has no periodic
noise analysis and its devices are silent in transient), and the locked code's standard
deviation from 200,000 updates of the law with the dither, the jitter estimate and the
static offset at one sigma.

## What is not met, and open items

Each item is a key of signoff/pending, which CI prints, with its figure and reason; the
attempts are in doc/attempts/. Figures are from the CI run named under "Characteristics"
unless a line names another.

- **rx_ampm_mismatch** (the project's row, sigma of the 100-to-400 mV delay difference over
  20 mismatch samples at tt, at most 0.33 LSB): no figure. 19 of the 20 samples settle;
  sample 7 is refused by the bench's settling measurement, whose extrapolation divides by
  nearly zero when two equal steps of 0.14 ps follow each other (a defect of the
  measurement, not fixed). The nominal row rx_ampm is met at every corner. Five attempts:
  doc/attempts/rx_ampm.md; the next receiver (Revision 3 item 4) is to close it.
- **out_stage_match** (out_a - out_b within 0.05 ps/mV at codes 8, 64 and 120): met at tt
  and ff_hot, missed at ss_cold -40 C (up to 0.32 ps/mV): the twin's output and t8 are not
  the same edge. The row that reads the whole path, supply_slope, is met there.
- **rx_coupling_narrow** (a planted circuit slip that is to fail a row of the model): a
  listed miss, kept in. The receiver coupling slip moves code_sigma, but at ss_cold one of
  the model's mismatch samples of the receiver pair (skew_s8) stops toggling and the model
  errors there, so the row is not measured rather than failed. The other planted faults
  (the replica's tail copy's length, the arbiter's precharge length, the logic's rail
  compares, a layout via) are caught.
- **ampm_corners** (ampm_shift away from tt): a row at tt (-40 and 85 C: 0.68 LSB worst);
  bench dcdl reads up to 1.49 LSB at ss_cold -40 C (the receiver).
- **crossings** (each block's shortest bench at ss 1.08 V 85 C, ff 1.08 V 85 C, ss -40 C
  with bcs passives, ff 85 C with wcs passives; signoff sim, runs ending 2026-12-24 00:14,
  doc/budgets.md): span 1.78-2.60 ns, supply slope within 0.15 ps/mV at all four, diode
  share 48.8-49.6 %, replica phase margin 84.6-86.4 deg, booster 65.9-69.4 deg; ampm_shift
  3.00 LSB at ss -40 C bcs, 1.50 at ff 1.08 V 85 C; I_b's cascode runs in its linear region
  at ss 1.08 V 85 C, where the booster holds its copy's drain.
- **iso_well_junction** (tool): the kit's isolbox device is in neither signoff's schematic
  reader nor Magic's extraction; the simulated line carries each well's junction as a
  linear capacitor (41.0 fF, the kit's junction model at 0.85 V), added from the GDS.
- **rx_servo** (review W1, W3, W4, W6): settled nominally at every corner, not under
  mismatch; its stability from a step response is not shown; its ripple is estimated, not
  measured; the receiver's current-mode stages have no .op headroom row.
- **replica_step** (review R3's cross-check): the supply step moves vrep and vbp together;
  the deck has no signal and no row; not rerun on the present bias generator.
- **bench_measure_tests**: idd's lock_code (printed, read by no row) has no test, and
  benches/lib/line_span.ctl reads a line delay past one period one period short instead of
  failing.
- **tap_load_margin**: the extracted line's delay at code 127 at ss_cold -40 C is 4.78 ns;
  the first reference edge after an update at high codes can enter the line before the
  array has switched; the loop decides in period 7, six periods later.
- **cpu_budget**: the CI run took 36.6 min and 251.2 CPU-min, over 30 min and 180 CPU-min,
  with eight bench runs past 8 minutes (the longest, ripple at ff_hot, 10.2 min).
- **rx_revision3** and **second_channel**, not built: the next receiver (review X1, a
  no-input row with seeded noise; Revision 3 item 4, at most 0.40 mA at tt) and the second
  sense channel (Revision 3 item 6, review X3).
- The jitter figures are estimates from .noise at an operating point, not transient noise.
