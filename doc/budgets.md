# Budgets: CPU, supply current, headroom, supply slope

Simulated figures are from ngspice 45 with the IHP SG13G2 models. In the CI run below the
delay line is its extracted layout (capacitance only, in layout/merge_extracted.py's
form) and the other blocks are schematics with estimated wire loads; each section says
which run a figure comes from.

## CPU time of each bench run

From the CI run of a clean clone on 2026-12-23 (09:01-09:31, `bash .ci/run` with an empty
HOME, 8 cores, nothing else running, commit "Loop bench: a loop that hunts over more than
two codes after its turn reads its farthest code as the lock ..."): the whole of CI took
**29.5 min of wall time and 199.9 CPU-min** (user; 0.6 min sys), against the limits of
30 min and 180 CPU-min: **the CPU cap is missed by 20 CPU-min** (signoff/pending,
cpu_budget). Each run's wall time below runs from the creation of its deck (or, for a
command, its header) to the last write of its logs, with signoff running up to 8 runs at
once; pytest (433 tests, 113 s) runs beside signoff. The model bench is one run of four
ngspice lanes (model/run_model.py), so its CPU is up to four times its wall time.

signoff/davit.toml (spec 1198 s, then the planted faults 478 s):

| bench | runs | each (min) | sum (min) |
|---|---|---|---|
| bias_op | 3 | ff_hot 0.0, ss_cold 0.0, tt 0.0 | 0.0 |
| dcdl | 6 | ff_hot_temp_-40 3.7, ff_hot_temp_85 3.4, ss_cold_temp_-40 3.6, ss_cold_temp_85 3.1, tt_temp_-40 3.7, tt_temp_85 3.4 | 20.9 |
| dcdl_dnl | 20 | 1.2-1.5 | 25.3 |
| flow | 1 | tt 1.6 | 1.6 |
| idd | 1 | tt 6.1 | 6.1 |
| logic | 1 | tt 0.0 | 0.0 |
| loop | 3 | ff_hot 4.9, ss_cold 4.9, tt 4.1 | 13.9 |
| loop_supply | 1 | tt 8.8 | 8.8 |
| loop_temp | 1 | tt 6.5 | 6.5 |
| model | 3 | ff_hot 5.9, ss_cold 6.1, tt 6.0 | 17.9 |
| override_stick | 1 | ss_cold 4.0 | 4.0 |
| pd_offset | 20 | 0.1-0.1 | 1.6 |
| replica | 3 | ff_hot 0.2, ss_cold 0.4, tt 0.2 | 0.7 |
| ripple | 3 | ff_hot 6.7, ss_cold 6.7, tt 6.5 | 19.9 |
| rx | 20 | 0.2-0.4 | 5.1 |
| rx_ampm | 23 | 0.3-1.5 | 16.5 |
| startup | 3 | ff_hot 3.1, ss_cold 2.5, tt 3.0 | 8.6 |
| all | 113 | | 157.4 |

signoff/splits.toml: bench dcdl (benches/dcdl_span.sp) 4 runs 0.3-0.6 min, bias_op 2,
replica 2: 1.8 min in all; signoff/dcdl.toml: DRC 8 s, LVS and extraction 2 s each, its
span bench 6 runs, 2.3 min.

**One run went past the 8 minutes a run may take: loop_supply at tt, 8.8 min** (7.4 min in
the clean-clone run of 08:34-08:59 on the commit before; signoff/pending, cpu_budget).

Where the CPU went, against the run before this revision (2026-12-23 01:38-02:01, 150
min of bench runs): bench dcdl 14.7 to 20.9 min (three codes behind the settling guard,
three long runs a point in place of six short ones, KLU; six points, not seven: the
ampm_shift row reads the tt -40 and 85 C runs); dcdl_dnl 44.6 to 25.3 (the blocks without
the logic, ascending codes); rx 8.5 to 5.1 (the blocks without the logic); the model 9.8
to 17.9 of wall time (four line runs from code 0 and two whole-top locks at fixed sensor
delays, about 16 lane-minutes a corner), which the planted receiver fault runs again at
each corner (the faults took 478 s against 194); loop 11.9 to 13.9 (10 updates); ripple
18.1 to 19.9; idd 4.0 to 6.1; startup 7.1 to 8.6; loop_supply 6.8 to 8.8 (a short run at
each condition for its own lock, and one for the line's step); and the new
signoff/splits.toml (1.8 min).

## Supply current at tt

Row supply_current (bench idd, whole supply, locked, one update block, logic as standard
cells): 3.557 mA against 3.6 mA (CI run above; 3.437 mA before this revision): the four
output stages at a quarter of a cell tail (42 uA each, about 28 uA more each, attempt 6
of doc/attempts/supply_slope.md) and the logic's override latch (141 cells against 114) took most
of the margin: 43 uA are left. The receivers draw about 0.83 mA each at tt (2026-12-22,
scratch transient of one receiver, schematic); the next receiver is to draw at most
0.40 mA (Revision 3 item 4). Bench block_idd (each block on its own supply) was not
rerun on this circuit.

## R5 headroom, .op of the replica loop and a cell

Bench bias_op (CI run above), schematic bias and cells, the bias generator's revision 3.
The corner splits are in signoff/splits.toml (same CI run: tail headroom 56.2 mV, diode
share 48.8 %, amplifier headroom 193.5 mV at ss_bcs; replica margin 80.0 deg at ss_bcs,
81.8 at ff_wcs; span 2.13 ns worst at ff_wcs 85 C).

| figure | ss_cold | tt | ff_hot | rule |
|---|---|---|---|---|
| swing vdd - vbp (V) | 0.710 | 0.655 | 0.584 | |
| cell tail Vds - Vdsat (mV) | 55.4 | 232.0 | 418.3 | >= 50 (R5) |
| diode share of I at the low level (%) | 48.9 | 49.2 | 49.5 | >= 30 (R5) |
| error-amp tail Vds - Vdsat (mV) | 193.8 | 202.4 | 206.9 | >= 50 (S2) |
| I_tail (uA) | 171.2 | 171.2 | 172.1 | 8 I_b |
| I_tail / iref at 1.08 / 1.2 / 1.32 V | 17.12 / 17.18 / 17.24 | 17.06 / 17.12 / 17.18 | 17.09 / 17.16 / 17.21 | |
| I_tail / iref over the range (%) | 0.73 | 0.70 | 0.70 | within 0.5 (r1_tail_current: missed) |
| replica tail copy / cell tail over the range (%) | 0.0000 | 0.0001 | 0.0018 | within 0.5 (r1_tail_tracking) |
| loop error vrep - vbp (mV) | 5.76 | 4.75 | 3.28 | |
| I_b (uA) / its cascode's Vds - Vdsat (mV) | 43.76 / 20.4 | 43.54 / 175.6 | 43.51 / 347.2 | |
| OTA output devices XPO / XNA2 headroom (mV) | 76.4 / 319.3 | 60.2 / 213.0 | 43.4 / 108.9 | > 0 (Y4, Y3) |
| M1 / cascode Mc Vds - Vdsat (mV) | 94.9 / 112.9 | 64.1 / 21.1 | 29.9 / -64.4 (linear) | |
| bias block current (mA) | 0.110 | 0.112 | 0.114 | |

## Crossings (outside CI)

On the bias generator's revision 3: `signoff sim crossings/davit_cross.toml BENCH --corner
C --samples 0`, 2026-12-23 (bias_op and replica 06:45, bench dcdl 06:40-07:05; the
ff_hot_lowv and ff_hot_wcs dcdl runs again after a rebuild of the logic's view had
crashed the first ones, doc/design_notes.md), delay line extracted, other blocks
schematic. rx_ampm and pd_offset were not rerun (the receiver and the arbiter did not
change; their figures of 2026-12-22 are below). Corners: ss_hot_lowv (ss, 1.08 V, 85 C,
wcs), ff_hot_lowv (ff, 1.08 V, 85 C, bcs), ss_cold_bcs (ss, 1.08 V, -40 C, bcs passives),
ff_hot_wcs (ff, 1.32 V, 85 C, wcs passives).

| figure | ss_hot_lowv | ff_hot_lowv | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| bias_op: swing (V) | 0.690 | 0.583 | 0.709 | 0.586 |
| bias_op: diode share (%) (R5: >= 30) | 49.2 | 49.4 | 48.8 | 49.6 |
| bias_op: cell tail headroom (mV) (R5: >= 50) | 54.6 | 197.5 | 56.2 | 416.7 |
| bias_op: error-amp tail headroom (mV) | 219.7 | 205.3 | 193.5 | 207.7 |
| bias_op: I_b cascode headroom (mV) | **-26.5** (linear) | 113.0 | 53.0 | 313.6 |
| bias_op: I_tail / iref over 1.08-1.32 V (%) (within 0.5) | **0.83** | **0.70** | **0.74** | **0.64** |
| replica: phase margin (deg) | 82.3 | 82.2 | 80.0 | 81.8 |
| dcdl at -40 / 85 C: span (ns, >= 1.6) | 2.89 / 2.70 | 2.01 / 1.83 | 2.38 / 2.22 | 2.44 / 2.21 |
| dcdl at -40 / 85 C: supply slope, worst code (ps/mV, within 0.15) | **-0.169** / **-0.168** | **-0.249** / **-0.187** | **-0.213** / **-0.243** | **-0.154** / -0.113 |
| dcdl at the corner's temperature: ampm_shift (LSB, at most 1) | 0.86 | **1.47** | **2.69** | 0.24 |
| rx_ampm (LSB, at most 1), 2026-12-22 | 0.36 | -0.59 | **-1.77** | **+1.57** |

Misses (bold) are on signoff/pending (crossings, supply_slope, r1_tail_current). The
revision-2 figures these replace (2026-12-22 21:58-22:15) had the diode share at 12.9 %
at ss_cold_bcs and the replica loop at its limit at ff_hot_wcs with a span of 1.24 ns.

## R1 supply tracking and slope

Supply slope of a - b (reference path minus sense path) at codes 8 / 64 / 120 over a
50 mV step inside each corner's supply range (bench dcdl, CI run above; up from 1.08 V at
ss_cold, up from 1.2 V at tt, down from 1.32 V at ff_hot), with the parts that make it:

| corner, temp | a - b, codes 8 / 64 / 120 | line rp-t8 | twin | rx ref / rx sense | out a - out b |
|---|---|---|---|---|---|
| tt -40 C | -0.217 / -0.230 / -0.241 | -0.105 / -0.097 / -0.056 | 0.134 / 0.132 / 0.157 | -0.247 / -0.227 | 0.043 / 0.020 / -0.010 |
| tt 85 C | -0.138 / -0.163 / -0.177 | -0.059 / -0.050 / -0.021 | 0.108 / 0.108 / 0.115 | -0.213 / -0.200 | 0.042 / 0.009 / -0.027 |
| ss_cold -40 C | -0.176 / -0.169 / -0.093 | 0.206 / 0.223 / 0.230 | 0.389 / 0.396 / 0.372 | -0.489 / -0.432 | 0.064 / 0.061 / 0.107 |
| ss_cold 85 C | -0.148 / -0.167 / -0.165 | 0.012 / 0.029 / 0.054 | 0.192 / 0.192 / 0.189 | -0.454 / -0.423 | 0.064 / 0.028 / 0.001 |
| ff_hot -40 C | -0.099 / -0.125 / -0.157 | -0.034 / -0.043 / -0.051 | 0.075 / 0.073 / 0.072 | -0.150 / -0.139 | 0.022 / 0.003 / -0.022 |
| ff_hot 85 C | -0.069 / -0.096 / -0.126 | -0.005 / -0.008 / -0.007 | 0.078 / 0.079 / 0.078 | -0.134 / -0.123 | 0.026 / 0.003 / -0.030 |

The row supply_slope (at most 0.15 in magnitude) is missed everywhere but ff_hot 85 C;
the line's term no longer grows with the code (it did by 0.45 ps/mV from code 8 to 120 at
ss_cold -40 C before this revision); what is left is the twin (a stage driven by the
receiver's CMOS edges) against the line's seven CML-driven stages, and at ss_cold the two
receivers (doc/attempts/supply_slope.md). The specification's static row supply_shift
(tt only) reads 2 LSB against 3 (1 LSB before this revision).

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
