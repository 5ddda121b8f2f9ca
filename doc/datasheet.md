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

## Characteristics

Every row of the sign-off (signoff/davit.toml and its locked signoff/davit.limits.toml),
from `bash .ci/run` in a clean clone, 2026-12-23 01:38-02:01 (23.2 min, commit "Flow
script runs ORFS's make without a calling make's flags; ..."): signoff's table
(build/signoff/davit/spec/table.md) with its words "on the schematic" dropped and the
source of each figure added. "Worst" is the worst over the row's corners, samples and
temperatures; "Where" says which. The rows after "Detailed-router violations" are the
project's own (doc/design_review.rst). Verdict: SIGNOFF OPEN (every failure on
signoff/pending with its figure and reason).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Delay-line span, code 0 to 127, each corner at -40 and 85 C (extracted layout) | at least 1.6 | 1.8443 | ns | ff_hot temp=85 | 1.8443 | 2.8657 | met | extracted line; rx, bias, pd schematic |
| DNL at every major carry (codes 16k-1 to 16k), 20 mismatch samples (extracted layout) | at least -1 | -0.12726 | LSB | tt sample 7 | -0.12726 | 0.036611 | met | extracted line; rx, bias, pd schematic |
| Updates from preset until the code stays within 1 LSB of a 6 LSB bench offset | at most 10 | 5 | updates | tt | 5 | 5 | met | transistors: extracted line; rx, bias, pd schematic |
| Mean locked code shift over 1.08 to 1.32 V at typical | at most 3 | 1 | LSB | tt | 1 | 1 | met | transistors: extracted line; rx, bias, pd schematic |
| Code excursion from the quiet code, 50 mV pp 10 MHz square on the supply, 12 updates | at most 2 | 1 | LSB | tt | 1 | 1 | met | transistors: extracted line; rx, bias, pd schematic |
| Locked-code standard deviation with bang-bang dither (model) | at most 0.8 | 0.65324 | LSB | ff_hot | 0.57182 | 0.65324 | met | model (on block runs: extracted line, schematic rx, bias, pd) |
| Supply current, locked, at typical | at most 3.6 | 3.437 | mA | tt | 3.437 | 3.437 | met | transistors: extracted line; rx, bias, pd schematic |
| Locked-code drift over -40 to 85 C at typical (stretch) | at most 4 | 2 | LSB | tt | 2 | 2 | met (stretch) | transistors: extracted line; rx, bias, pd schematic |
| Receiver-pair skew sigma at 100 mV peak under mismatch (stretch) | at most 3 | 1.1398 | LSB | tt, sigma of 20 samples | 1.1398 | 1.1398 | met (stretch) | transistors: extracted line; rx, bias, pd schematic |
| Mean locked code within 1 LSB of the code the bench's sensor delay calls for, at typical | at most 1 | 0 | LSB | tt | 0 | 0 | met | transistors: extracted line; rx, bias, pd schematic |
| Mean locked code within 1 LSB of the code the bench's sensor delay calls for, every corner | at most 1 | 0.5 | LSB | ss_cold | 0 | 0.5 | met | transistors: extracted line; rx, bias, pd schematic |
| Replica-bias loop phase margin | at least 45 | 80.041 | deg | ss_cold | 80.041 | 83.277 | met | transistors: extracted line; rx, bias, pd schematic |
| Bias generator settled to 1 % after the supply ramp | at most 1000 | 199.02 | ns | ss_cold | 121.76 | 199.02 | met | transistors: extracted line; rx, bias, pd schematic |
| Both receivers toggling at the input period, duty 40 to 60 %, after the supply ramp | at most 1000 | 163.91 | ns | ss_cold | 7.2107 | 163.91 | met | transistors: extracted line; rx, bias, pd schematic |
| Model's mean locked code against the transistors' at the same corner | at most 1 | 0.58081 | LSB | ff_hot | 0.041891 | 0.58081 | met | model (on block runs: extracted line, schematic rx, bias, pd) |
| Self-checking logic bench against its reference model (Icarus) | at most 0 | 0 | failures | tt | 0 | 0 | met | RTL |
| Outputs that are x or z after reset (Icarus) | at most 0 | 0 | outputs | tt | 0 | 0 | met | RTL |
| Worst setup slack, slow corner, 5 % derate, routed | at least 0 | 0.7277 | ns | tt | 0.7277 | 0.7277 | met | routed (ORFS) |
| Worst hold slack, fast corner, 5 % derate, routed | at least 0 | 0.1693 | ns | tt | 0.1693 | 0.1693 | met | routed (ORFS) |
| Detailed-router violations | at most 0 | 0 | violations | tt | 0 | 0 | met | routed (ORFS) |
| Code at the 9th update after a release at code 0 against a sensor calling for 126 (S1) | at least 9 | 65 | code | ss_cold | 65 | 65 | met | transistors: extracted line; rx, bias, pd schematic |
| Delay-cell tail Vds - Vdsat at the low level, .op (R5) | at least 50 | 82.531 | mV | ss_cold | 82.531 | 401.8 | met | schematic (bias, one cell) |
| Share of the cell current in the load's diode half at the low level, .op (R5) | at least 30 | 38.154 | % | ss_cold | 38.154 | 55.658 | met | schematic (bias, one cell) |
| Replica error amplifier's tail \|Vds\| - \|Vdsat\|, .op (R5, S2) | at least 50 | 153.98 | mV | ss_cold | 153.98 | 225.9 | met | schematic (bias, one cell) |
| Tail-copy over tail current, change from 1.08 to 1.32 V, .op (R1) | at least -0.5, at most 0.5 | -0.057677 | % | ss_cold | -0.057677 | -0.031795 | met | schematic (bias, one cell) |
| Arbiter time offset with its drivers, sigma of 20 mismatch samples, in LSB of the tt line (stretch: the model takes it) | at most 0.33 | 0.1839 | LSB | tt, sigma of 20 samples | 0.1839 | 0.1839 | met (stretch) | schematic (pd with its drivers) |
| Supply slope of a - b at code 64, inside the supply range of each corner, each corner at -40 and 85 C (R1) | at least -0.15, at most 0.15 | 0.4516 | ps/mV | ss_cold temp=-40 | 0.0132 | 0.4516 | missed | transistors: extracted line; rx, bias, pd schematic |
| Path difference a - b at the arbiter, sense channel 100 to 200 mV peak, override at code 64 | at most 1 | 0.48422 | LSB | tt | 0.48422 | 0.48422 | met | transistors: extracted line; rx, bias, pd schematic |
| One receiver's delay at 100 mV minus at 400 mV peak (single-ended, 50 ohm), in LSB of the corner, nominal | at most 1 | 0.5009 | LSB | tt | 0.070899 | 0.5009 | met | schematic rx, extracted line as load |
| The same delay difference (signed) over 20 fixed-seed mismatch samples at typical, sigma | at most 0.33 |  | LSB |  |  |  | not measured | schematic rx, extracted line as load |

The drawn line alone (signoff/dcdl.toml, same run: zero DRC errors, LVS match, extraction;
SIGNOFF PASS): span 1.8017 ns worst (ff_hot 85 C), up to 2.9162 ns (ss_cold).

Beside the rows, the model at each corner (bench model, same run; LSB 18.50 / 22.63 /
14.58 ps at tt / ss_cold / ff_hot):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code_sigma_lsb (quiet supply: dither, jitter estimate, static offset at one sigma) | 0.578 | 0.572 | 0.653 |
| code_sigma_ripple_lsb (the ripple row's square added; not a row) | 0.749 | 0.587 | 0.669 |
| model_mean_code / transistors' mean code (4 updates) | 69.96 / 70 | 69.93 / 69.5 | 70.08 / 69.5 |
| agreement_lsb | 0.04 | 0.43 | 0.58 |
| model_mean_code_table (the bit-weight table not anchored; not a row) | 70.44 | 70.56 | 70.90 |
| table_check_lsb (bit-weight table against the measured 63 and 127) | 1.57 | 0.85 | 1.07 |
| err_quant_lsb | 0.289 | 0.289 | 0.289 |
| err_skew_rx_lsb (receiver pair, 1 sigma of 8 samples) | 0.97 | 1.57 | 0.84 |
| err_skew_pd_lsb (arbiter, 1 sigma of 8 samples) | 0.12 | 0.22 | 0.11 |
| err_ampm_lsb (sense channel 6 dB up, signed) | -0.48 | -1.32 | -0.68 |
| err_supply_static_lsb (slope x 240 mV) | 1.79 | 4.84 | 0.21 |
| err_supply_ripple_lsb (slope x 25 mV) | 0.19 | 0.50 | 0.02 |
| err_jitter_est_lsb (estimate from .noise) | 0.23 | 0.17 | 0.30 |
| jitter estimate, receiver at 100 / 200 mV peak (ps rms, from .noise) | 3.31 / 1.66 | 3.09 / 1.54 | 3.66 / 1.83 |
| jitter estimate, one delay stage (ps rms, from .noise) | 0.68 | 0.50 | 0.52 |

## Curves

Made by `make datasheet-plots` (scripts/datasheet_plots.py) from the logs of the CI run of 2026-12-23 01:38-02:01 (figures named in each plot's title as "CI run 2026-12-23 01:38");
the receiver's curve from `make datasheet-runs` (bench rx_sweep), run 2026-12-23 01:39-01:58 at tt, ss_cold and ff_hot on the same commit (beside the CI run, one more ngspice process on the machine).

![Delay against code](datasheet_delay_code.png)

The path difference a - b at the arbiter against the override code, from code 0, at the
three corners (bench model's line run: codes 0, 2^k, 63, 64, 70 and 127, each held two
periods; extracted line, schematic receivers). The slope is the LSB of the corner.

![DNL at the carries](datasheet_dnl.png)

DNL at the seven major carries over 20 mismatch samples at tt (bench dcdl_dnl, extracted
line). The row bounds it from below (-1 LSB); the carries at 32, 64 and 96 step by about
two LSB (DNL +1 to +1.2): the line is monotonic there but coarser by one step.

![Lock from preset](datasheet_lock.png)

The code after each update from preset (64) against a sensor set for code 70 (bench loop,
each corner): one code an update (50 ns), then the two-code cycle of the bang-bang law.

![Code under supply ripple](datasheet_ripple.png)

The code after each update with a 50 mV pp, 10 MHz square on the supply, released from
the quiet code 64 through the override (bench ripple, each corner).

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

Each is on signoff/pending with its figure and reason; the attempts are in doc/attempts/.

- **supply_slope** (the project's row, |slope of a - b| at most 0.15 ps/mV at every corner
  at -40 and 85 C): missed at -40 C, 0.45 ps/mV at ss_cold (0.26 at tt, 0.17 at ff_hot);
  met at 85 C. The receivers and the output stages cancel; what is left is the line's
  seven stages more than the twin's one, whose tail current follows vdd. The
  specification's own supply row (at most 3 LSB over 1.08-1.32 V at tt) is met with
  1 LSB; the model's static supply term is 4.8 LSB at ss_cold (not a row of the
  specification, which sets that row at tt). Three attempts: doc/attempts/supply_slope.md.
- **rx_ampm_mismatch** (the project's row, sigma of the 100-to-400 mV delay difference over
  20 mismatch samples at tt, at most 0.33 LSB): no figure. In 4 of 20 samples the
  receiver's offset servo is still moving at 12.5 ns, past the bench's 2 ps guard; the
  16 that settle give 0.36 LSB (biased). The nominal row rx_ampm is met at every corner
  (0.50 LSB worst). Five attempts: doc/attempts/rx_ampm.md; the cure needs a new front
  end (an input offset that is small without a slow loop), for a plan review.
- **The model fault** (a planted circuit slip that fails a row of the model): the
  receiver coupling slip fails code_sigma at ff_hot (0.99 LSB) but stops one ss_cold
  mismatch sample's receiver, so the row errors there and signoff does not count it as
  caught; it is kept as a listed miss. Five attempts: doc/attempts/fault_circuit_model.md.
  The four other planted faults (a tail copy's length, the arbiter's precharge length,
  the logic's rail compares, a layout via) are caught.
- **ampm_shift at the other corners**: a row at tt only (0.48 LSB); the dcdl bench reads
  -1.31 LSB at ss_cold -40 C (signed), measured before the receivers' start-up is over.
- **Crossings** (each block's shortest bench at ss 1.08 V 85 C, ff 1.08 V 85 C, ss -40 C
  with bcs passives, ff 85 C with wcs passives; doc/budgets.md): the load's diode share
  12.9 % at ss -40 C bcs (against 30 %); at ff 85 C wcs the replica loop is at its limit
  and the span falls to 1.24 ns at -40 C (the specification's 1.6 ns); rx_ampm -1.77 and
  +1.57 LSB at those two. The swing follows the resistor corner while the load's diode
  follows the PMOS corner.
- **Receiver servo** (review W1, W4): settled nominally at every corner, not under
  mismatch; its stability from a step response is not shown.
- **replica_step** (review R3's cross-check): a supply step's overshoot cannot resolve a
  margin above 76.3 deg (80-83 deg by double injection); no row
  (doc/attempts/replica_step.md).
- **Tap loading**: the extracted line's code-127 delay at ss_cold -40 C is 5.31 ns; with
  the logic's code arriving 1.27 ns after the clock at the slow Liberty corner, the first
  reference edge after an update can enter the line before the array has switched. The
  loop decides in period 7, six periods later; no bench exercises high codes there
  except override_stick.
- **Under the ripple square**, a - b swings about -71 to +37 ps at ss_cold while the code
  moves 1 LSB: the square is locked to the bench clock, so each decision sees one of two
  fixed phases of it; a sweep of that phase was not run.
- The jitter figures are estimates from .noise at an operating point, not transient noise.
- The receivers, bias and arbiter are simulated as schematics with estimated wire loads;
  only the delay line is drawn and extracted. The logic is routed (ORFS) but its layout
  is not merged with the analog blocks.
