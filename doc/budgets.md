# Budgets: CPU, supply current, headroom, supply slope

Simulated figures are from ngspice 45 with the IHP SG13G2 models. In the CI run below the
delay line is its extracted layout (capacitance only, in layout/merge_extracted.py's
form) and the other blocks are schematics with estimated wire loads; each section says
which run a figure comes from.

## CPU time of each bench run

From the CI run of a clean clone on 2026-12-24 (06:26-07:03, `bash .ci/run` with an empty
HOME, 8 cores, nothing else running, commit "Documents: each figure beside the tables
...", the circuit of "Supply bench: three decks at once ..."): the whole of CI took
**36.6 min of wall time and 251.2 CPU-min** (user; 1.1 min sys), against the limits of
30 min and 180 CPU-min: **both caps are missed** (signoff/pending, cpu_budget). Each
run's wall time below runs from the creation of its first file to the last write of its
logs, with signoff running up to 8 runs at once; pytest (476 tests, 157 s) runs beside
signoff. The model bench is one run of four ngspice lanes (model/run_model.py) and
loop_supply one of three, so their CPU is up to four and three times their wall time.

signoff/davit.toml (spec 1598 s, then the planted faults 486 s):

| bench | runs | each (min) | sum (min) |
|---|---|---|---|
| bias_op | 3 | ff_hot 0.0, ss_cold 0.0, tt 0.0 | 0.1 |
| booster | 3 | ff_hot 0.1, ss_cold 0.3, tt 0.1 | 0.6 |
| dcdl | 6 | ff_hot_temp_-40 5.2, ff_hot_temp_85 4.7, ss_cold_temp_-40 4.7, ss_cold_temp_85 4.2, tt_temp_-40 4.6, tt_temp_85 4.5 | 27.9 |
| dcdl_dnl | 20 | 1.5-2.1 | 32.9 |
| flow | 1 | tt 1.9 | 1.9 |
| idd | 1 | tt 6.8 | 6.8 |
| logic | 1 | tt 0.0 | 0.0 |
| loop | 3 | ff_hot 8.0, ss_cold 5.4, tt 5.8 | 19.2 |
| loop_supply | 1 | tt 7.7 | 7.7 |
| loop_temp | 1 | tt 8.2 | 8.2 |
| model | 3 | ff_hot 8.5, ss_cold 8.7, tt 9.4 | 26.7 |
| override_stick | 1 | ss_cold 4.4 | 4.4 |
| pd_offset | 20 | 0.1-0.1 | 2.0 |
| replica | 3 | ff_hot 0.1, ss_cold 0.4, tt 0.2 | 0.8 |
| ripple | 3 | ff_hot 10.2, ss_cold 9.5, tt 9.8 | 29.5 |
| rx | 20 | 0.2-0.4 | 5.9 |
| rx_ampm | 23 | 0.3-1.6 | 17.7 |
| startup | 3 | ff_hot 7.0, ss_cold 5.5, tt 6.2 | 18.8 |
| all | 116 | | 211.0 |

The planted faults: the receiver coupling slip runs bench model at the three corners
(4.0-4.1 min each, 8.1 min in all), the arbiter's precharge slip bench loop at tt
(3.5 min), the other two under 0.1 min. signoff/splits.toml: 10 runs, 2.6 min in all
(46 s of wall time); signoff/dcdl.toml: DRC 6 s, LVS and extraction 2 s each, its span
bench 6 runs, 2.2 min.

**Eight runs went past the 8 minutes a run may take**: ripple at ff_hot (10.2 min), tt
(9.8) and ss_cold (9.5), model at tt (9.4), ss_cold (8.7) and ff_hot (8.5), loop_temp
(8.2) and loop at ff_hot (8.0) (signoff/pending, cpu_budget).

Where the time went: the spec stage runs more ngspice threads than there are cores (the
model's four lanes at each corner and loop_supply's three beside up to six other runs),
so each run's wall time stretches: the same model deck took 4.0-4.1 min a corner in the
faults stage, where two corners ran at a time (eight lanes), against 8.5-9.4 min in the
spec stage. The same commit's circuit took 41.2 min and 281.3 CPU-min in the clean-clone
CI run of 2026-12-24 05:38-06:20 and 34.2 min and 233.3 CPU-min in that of 01:19-01:54
(with loop_supply two lanes at a time), with the same figures in every table: the times
move with the machine's load. The places to cut, none tried: the model's locks and line
runs (about 16 lane-minutes a corner, run again at each corner by the planted receiver
fault), the dcdl bench's windows (two periods a code), start-up's 800 ns (bias_ns reads
up to 583 ns), and ripple's phases.

## Supply current at tt

Row supply_current (bench idd, whole supply, locked, one update block, logic as standard
cells): 3.561 mA against 3.6 mA (CI run above): 39 uA are left. The receivers draw about
0.83 mA each at tt (2026-12-22, scratch transient of one receiver, schematic); the next
receiver is to draw at most 0.40 mA (Revision 3 item 4). Bench block_idd (each block on
its own supply) was not rerun on this circuit.

## R5 headroom, .op of the replica loop and a cell

Bench bias_op (CI run above), schematic bias and cells, the bias generator's revision 4
(the cells' pairs with their bulk on their tails, I_b's cascode under the booster). The
corner splits are in signoff/splits.toml (same CI run: tail headroom 77.0 mV, diode share
48.8 %, amplifier headroom 193.0 mV at ss_bcs; replica margin 84.6 deg at ss_bcs, booster
65.9 deg at ff_wcs; span 2.07 ns worst at ss_bcs 85 C).

| figure | ss_cold | tt | ff_hot | rule |
|---|---|---|---|---|
| swing vdd - vbp (V) | 0.709 | 0.654 | 0.583 | |
| cell tail Vds - Vdsat (mV) | 76.3 | 275.0 | 485.0 | >= 50 (R5) |
| diode share of I at the low level (%) | 48.9 | 49.2 | 49.4 | >= 30 (R5) |
| error-amp tail Vds - Vdsat (mV) | 193.3 | 201.8 | 206.0 | >= 50 (S2) |
| I_tail (uA) | 170.4 | 170.6 | 171.1 | 8 I_b |
| I_tail / iref at 1.08 / 1.2 / 1.32 V | 17.04 / 17.06 / 17.08 | 17.04 / 17.06 / 17.08 | 17.08 / 17.10 / 17.11 | |
| I_tail / iref over the range (%) | 0.21 | 0.20 | 0.20 | within 0.5 (r1_tail_current) |
| replica tail copy / cell tail over the range (%) | 0.0000 | 0.0000 | 0.0024 | within 0.5 (r1_tail_tracking) |
| loop error vrep - vbp (mV) | 5.76 | 4.74 | 3.27 | |
| I_b (uA) / its cascode's Vds - Vdsat (mV) | 43.57 / 40.4 | 43.38 / 195.2 | 43.25 / 371.8 | |
| booster: bd - d1 (mV) / output device Vsd - Vsdsat (mV) / tail (uA) | -5.66 / 66.2 / 2.80 | -4.02 / 98.8 / 3.23 | -2.18 / 125.8 / 3.56 | |
| OTA output devices XPO / XNA2 headroom (mV) | 75.9 / 318.7 | 59.8 / 212.3 | 42.7 / 107.8 | > 0 (Y4, Y3) |
| M1 / cascode Mc Vds - Vdsat (mV) | 94.9 / 112.9 | 64.1 / 21.1 | 29.9 / -64.4 (linear) | |
| bias block current (mA) | 0.113 | 0.115 | 0.117 | |

Stability (same CI run, benches replica and booster at each corner, double injection;
schematic bias with the whole extracted line as load): the replica loop 85.1 / 85.3 /
85.8 deg at ss_cold / tt / ff_hot (unity gain 5.1 / 4.6 / 4.1 MHz with vbn's 3.8 pF
decoupling), the booster 67.6 / 66.7 / 66.0 deg (unity gain 11.7 / 10.8 / 9.8 MHz). Bias
start-up after the supply ramp (bench startup, same run, schematic bias and receivers,
extracted line): 583 / 401 / 276 ns (row at most 1000; the amplifier slews the decoupled
vbn).

## Crossings (outside CI)

On revision 4: `signoff sim crossings/davit_cross.toml BENCH --corner C --samples 0`,
runs ending 2026-12-24 00:14 (bias_op, booster, replica, dcdl; delay line extracted,
other blocks schematic). rx_ampm and pd_offset were not rerun (the receiver and the
arbiter did not change; their figures of 2026-12-22 are below). Corners: ss_hot_lowv (ss,
1.08 V, 85 C, wcs), ff_hot_lowv (ff, 1.08 V, 85 C, bcs), ss_cold_bcs (ss, 1.08 V, -40 C,
bcs passives), ff_hot_wcs (ff, 1.32 V, 85 C, wcs passives). bench dcdl runs each at -40
and 85 C, so ss_hot_lowv's dcdl runs are ss_cold's.

| figure | ss_hot_lowv | ff_hot_lowv | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| bias_op: swing (V) | 0.690 | 0.583 | 0.708 | 0.584 |
| bias_op: diode share (%) (R5: >= 30) | 49.2 | 49.3 | 48.8 | 49.6 |
| bias_op: cell tail headroom (mV) (R5: >= 50) | 82.2 | 241.8 | 77.0 | 484.2 |
| bias_op: error-amp tail headroom (mV) | 220.0 | 205.2 | 193.0 | 206.2 |
| bias_op: I_b cascode headroom (mV) / bd - d1 (mV) | **-14.4** (linear) / -4.9 | 129.7 / -2.7 | 71.6 / -4.7 | 348.4 / -3.0 |
| bias_op: booster output device headroom (mV) | 58.3 | 84.0 | 75.1 | 119.3 |
| bias_op: I_tail / iref over 1.08-1.32 V (%) (within 0.5) | 0.23 | 0.20 | 0.22 | 0.19 |
| replica / booster: phase margin (deg) | 86.4 / 69.4 | 85.9 / 67.0 | 84.6 / 67.5 | 86.2 / 65.9 |
| dcdl at -40 / 85 C: span (ns, >= 1.6) | 2.76 / 2.60 | 1.93 / 1.78 | 2.25 / 2.13 | 2.35 / 2.16 |
| dcdl at -40 / 85 C: supply slope, worst code (ps/mV, within 0.15) | 0.141 / -0.036 | -0.143 / -0.097 | 0.087 / -0.123 | -0.056 / 0.051 |
| dcdl, the worse temperature: ampm_shift (LSB, at most 1) | **1.49** | **1.50** | **3.00** | 0.40 |
| rx_ampm (LSB, at most 1), 2026-12-22 | 0.36 | -0.59 | **-1.77** | **+1.57** |

Misses (bold) are on signoff/pending (crossings). I_b's cascode in its linear region at
ss 1.08 V 85 C is no miss now: the booster holds its copy's drain (bd - d1 -4.9 mV) and
I_tail / iref moves 0.23 % over the range there.

## R1 supply tracking and slope

Supply slope of a - b (reference path minus sense path) at codes 8 / 64 / 120 over a
50 mV step inside each corner's supply range (bench dcdl, CI run above; up from 1.08 V at
ss_cold, up from 1.2 V at tt, down from 1.32 V at ff_hot), with the parts that make it
(line rp-t8, twin, each receiver at code 64, output stages):

| corner, temp | a - b, codes 8 / 64 / 120 | line rp-t8 | twin | rx ref / rx sense | out a - out b |
|---|---|---|---|---|---|
| tt -40 C | -0.103 / -0.127 / -0.144 | -0.010 / 0.000 / 0.017 | 0.106 / 0.106 / 0.113 | -0.247 / -0.224 | 0.036 / 0.002 / -0.022 |
| tt 85 C | -0.043 / -0.064 / -0.075 | 0.013 / 0.032 / 0.055 | 0.087 / 0.084 / 0.089 | -0.212 / -0.198 | 0.044 / 0.002 / -0.026 |
| ss_cold -40 C | 0.000 / 0.085 / 0.141 | 0.176 / 0.282 / 0.316 | 0.440 / 0.436 / 0.427 | -0.492 / -0.435 | 0.320 / 0.298 / 0.311 |
| ss_cold 85 C | -0.036 / 0.001 / 0.016 | 0.079 / 0.148 / 0.187 | 0.219 / 0.215 / 0.217 | -0.452 / -0.423 | 0.134 / 0.097 / 0.075 |
| ff_hot -40 C | 0.006 / -0.030 / -0.057 | 0.004 / -0.005 / -0.007 | 0.022 / 0.020 / 0.022 | -0.149 / -0.138 | 0.036 / 0.005 / -0.019 |
| ff_hot 85 C | 0.024 / -0.010 / -0.035 | 0.026 / 0.025 / 0.032 | 0.032 / 0.031 / 0.030 | -0.133 / -0.120 | 0.042 / 0.008 / -0.025 |

The row supply_slope (at most 0.15 in magnitude) is met at every corner and temperature,
worst -0.144 ps/mV at tt -40 C and +0.141 at ss_cold -40 C (code 120).
The specification's static row supply_shift (tt only, bench loop_supply at three fixed
sensor delays, each locked at 1.08 and 1.32 V) reads 2 LSB at 3335 ps (code 114.5)
against 3 (doc/attempts/supply_shift.md).

## The ripple square's phase against the decision edge (outside CI)

`make ripple-phase` (benches/ripple.sp with its parameter rph, the time from each step of
the 50 mV pp 10 MHz square's centre to the next decision edge; the deck places the
release and the square from its own calibration and checks after the run that every upd
rise and a-edge came where it was placed), 2026-12-23 06:00-06:36, two runs at once,
4082 s of CPU in all, on the circuit of commit "Corner splits configuration: ..." (the
bias generator before revision 3; extracted line, schematic rx, bias, pd). Every run
read 1 LSB, the loop's two-code dither: the square moved the code no further at any
phase. Each measured phase was within 0.16 ns of its rph.

| rph (ns) | corner | excursion (LSB) | codes, updates 1-12 | run (s) |
|---|---|---|---|---|
| 1 | tt | 1 | 63 64 65 64 65 64 65 64 65 64 65 64 | 277 |
| 3 | tt | 1 | 65 64 (x6) | 268 |
| 6 | tt | 1 | 65 64 (x6) | 303 |
| 12 | tt | 1 | 65 64 (x6) | 304 |
| 25 | tt | 1 | 63 64 (x6) | 260 |
| 1 | ss_cold | 1 | 63 64 65 64 65 64 65 64 65 64 65 64 | 258 |
| 3 | ss_cold | 1 | 65 64 (x6) | 259 |
| 6 | ss_cold | 1 | 65 64 (x6) | 257 |
| 12 | ss_cold | 1 | 65 64 (x6) | 265 |
| 25 | ss_cold | 1 | 63 64 (x6) | 280 |
| 1 | ff_hot | 1 | 65 64 (x6) | 303 |
| 3 | ff_hot | 1 | 65 64 (x6) | 310 |
| 6 | ff_hot | 1 | 65 64 (x6) | 251 |
| 12 | ff_hot | 1 | 65 64 (x6) | 251 |
| 25 | ff_hot | 1 | 63 64 (x6) | 275 |

Every phase tied at 1 LSB, so the row runs at the latest step before a decision, rph =
1 ns (signoff/davit.toml's ripple bench).

The same sweep again on the bias generator's revision 3 (doc/design_review.rst; its vbn
is a node inside the replica loop, review Y2), `make ripple-phase` with RIPPLE_JOBS=2,
2026-12-23 06:53-08:10, on the merged work tree with the logic that takes ovr_code
without a clock edge (extracted line, schematic rx, bias, pd; the machine carried 8 to 12
runs at once, so the run times, 263-840 s, are not CPU budgets): every one of the 15 runs
read 1 LSB again, the two-code dither (63 and 64 alternating at rph = 1 ns, 65 and 64
at the other phases, from update 1 to 12):

| rph (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | 1 (63 64 ...) | 1 (63 64 ...) | 1 (63 64 ...) |
| 3 | 1 (65 64 ...) | 1 (65 64 ...) | 1 (65 64 ...) |
| 6 | 1 (65 64 ...) | 1 (65 64 ...) | 1 (65 64 ...) |
| 12 | 1 (65 64 ...) | 1 (65 64 ...) | 1 (65 64 ...) |
| 25 | 1 (65 64 ...) | 1 (65 64 ...) | 1 (65 64 ...) |

The row stays at rph = 1 ns.

Not rerun on revision 4 (the booster, vbn's decoupling, the isolated wells): the row at
rph = 1 ns reads 1 LSB at every corner in the CI run above.
