# Budgets: CPU, supply current, headroom, supply slope

Simulated figures are from ngspice 45 with the IHP SG13G2 models. In the CI run below the
delay line is its extracted layout (capacitance only, in layout/merge_extracted.py's
form) and the other blocks are schematics with estimated wire loads; each section says
which run a figure comes from.

## CPU time of each bench run

From the CI run of a clean clone on 2026-12-23 (01:38-02:01, `bash .ci/run`, 8 cores,
commit "Flow script runs ORFS's make without a calling make's flags; ..."): each run's
wall time from the creation of its deck (or, for a command, its header) to the last
write of its logs, with signoff running up to 8 runs at once; pytest (300 tests, 86 s)
runs beside signoff. For most of the run one more ngspice process shared the machine
(`make datasheet-runs`, 01:39-01:58). The model bench is one run of four ngspice lanes
(model/run_model.py), so its CPU is up to four times its wall time.

| bench | runs | each (min) | sum (min) |
|---|---|---|---|
| bias_op | 3 | ff_hot 0.0, ss_cold 0.0, tt 0.0 | 0.0 |
| dcdl | 7 | 1.6-3.7 | 14.7 |
| dcdl_dnl | 20 | 2.1-2.5 | 44.6 |
| flow | 1 | 1.0 (two threads) | 1.0 |
| idd | 1 | tt 4.0 | 4.0 |
| logic | 1 | 0.0 | 0.0 |
| loop | 3 | ff_hot 3.9, ss_cold 4.6, tt 3.5 | 11.9 |
| loop_supply | 1 | tt 6.8 | 6.8 |
| loop_temp | 1 | tt 4.7 | 4.7 |
| model | 3 | ff_hot 2.7, ss_cold 4.0, tt 3.0 (wall; four lanes) | 9.8 |
| override_stick | 1 | ss_cold 3.3 | 3.3 |
| pd_offset | 20 | 0.1 | 1.5 |
| replica | 3 | ff_hot 0.1, ss_cold 0.3, tt 0.1 | 0.6 |
| ripple | 3 | ff_hot 5.9, ss_cold 5.9, tt 6.2 | 18.1 |
| rx | 20 | 0.4-0.5 | 8.5 |
| rx_ampm | 23 | 0.2-1.4 | 13.6 |
| startup | 3 | ff_hot 2.6, ss_cold 2.1, tt 2.4 | 7.1 |
| all | 114 | | 150.3 |

The planted faults took 194 s after the rows (the receiver coupling fault reruns the
model at three corners); signoff/dcdl.toml (the drawn line alone) about 1 min: DRC 6 s,
LVS and extraction 2 s each, its span bench.

The whole CI took 23.2 min of wall time: inside the 30 min limit. The longest single run
was loop_supply at tt, 6.8 min; every run stayed under the 8 minutes a run may take. In
the run before the KLU change (2026-12-22 21:36-21:54, 17.8 min for fewer benches: no
model, flow or override_stick) ripple at ss_cold took 9.2 min.

The ripple deck selects KLU (.option klu) in place of Sparse 1.3, and so do the loop and
override_stick benches and the model's whole-top decks, each with rshunt=1e12 (1 TOhm from
every node to ground): with KLU alone the ripple deck's first operating point at ss_cold
fell back to a transient one in CI (2026-12-23 00:53), and with rshunt it converges by
gmin stepping (op-only copies of that deck). Sparse's time to
factor the matrix depended on the corner: of ripple's 650 ns run it took 184 s of 422 s
of analysis at ss_cold and 18 s of 252 s at tt; KLU took 15 and 14 s (ngspice rusage on
copies of the signoff decks, 2026-12-23 00:05-00:37). The rest is the devices' evaluation,
about 215 s at every corner (25,000 accepted and 7,000 rejected points, the rejections by
truncation error: itl4 = 30 left them unchanged). Wall time of each run, one bench alone
(`signoff sim signoff/davit.toml ripple --corner C`, with 3 to 5 other runs on the 8
cores), the same 12 codes and figure (1 LSB) before and after at each corner:

| corner | Sparse (min) | KLU (min) |
|---|---|---|
| ss_cold | 8.3 (2026-12-22 23:42) | 4.5 (2026-12-23 00:19) |
| tt | 3.8 (00:14) | 4.2 (00:24) |
| ff_hot | 4.2 (00:14) | 4.1 (00:37) |

At tt the two solvers took the same CPU (264 and 258 s, copies run side by side,
00:29-00:37). The loop bench at ss_cold with Sparse took 6.5 min (signoff sim, 00:19); a copy with KLU
took 3.4 min with the same codes, sensor delay and figures (00:27).

What made room for the extracted line: Magic's netlist holds every finger of a
transistor as its own device and keeps the layout's dummies (669 transistors against
257); on it one 20 ns run of the whole top took 20.5 s against 10.1 s on the schematic
(ngspice, tt, 2026-12-22 20:25). layout/merge_extracted.py merges the fingers and leaves
out the dummies, keeping every capacitor: 10.8 s. Both configurations simulate that form.
The loop benches also ran faster than in the run before (loop at ss_cold 5.9 min against
8.6 min); not isolated (the new receiver's operating point, the bias changes, and a less
loaded machine may each count).

## Supply current at tt

Row supply_current (bench idd, whole supply, locked, one update block, logic as standard
cells): 3.45 mA against 3.6 mA (CI run above). The receivers of revision 2 draw about
0.83 mA each at tt (0.50 mA at ss_cold, 1.26 mA at ff_hot; scratch transient of one
receiver, 2026-12-22, schematic), against 0.11 mA for the first receiver: they took
most of the room the first circuit left. Bench block_idd (each block on its own supply)
was not rerun on this circuit; its figures of 2026-12-22 11:16 (first circuit: rx 0.110 mA
each, bias 0.101, dcdl 1.627, pd 0.003, logic 0.073 mA) are no longer the circuit's.

## R5 headroom, .op of the replica loop and a cell

Bench bias_op (CI run above for the three corners; `signoff sim signoff/davit.toml
bias_op --corner C`, 2026-12-22 20:03-20:06, for the other figures), schematic bias and
cells.

| figure | ss_cold | tt | ff_hot | R5 rule |
|---|---|---|---|---|
| swing (V) | 0.674 | 0.645 | 0.606 | 0.57-0.70 |
| cell tail Vds - Vdsat (mV) | 82.5 | 241.3 | 401.8 | >= 50 |
| diode share of I at the low level (%) | 38.2 | 46.2 | 55.7 | >= 30 |
| error-amp tail Vds - Vdsat (mV) | 154.0 | 189.1 | 225.9 | >= 50 |
| I_tail (uA) | 162.7 | 170.0 | 175.6 | about 170 |
| I_tail / iref at 1.08 / 1.2 / 1.32 V | 16.27 / 17.03 / 17.75 | 16.32 / 17.00 / 17.63 | 16.41 / 17.01 / 17.56 | |
| M1 Vds - Vdsat (mV) | +95 | +64 | +30 | > 0 |
| cascode Mc Vds - Vdsat (mV) | +113 | +21 | -64 (linear) | |
| bias block current (mA) | 0.105 | 0.112 | 0.117 | 0.12 |

## Crossings (outside CI)

`signoff sim crossings/davit_cross.toml BENCH --corner C --samples 0` (`make
crossings`), 2026-12-22 21:58-22:15, delay line extracted, other blocks schematic.
Corners: ss_hot_lowv (ss, 1.08 V, 85 C, wcs), ff_hot_lowv (ff, 1.08 V, 85 C, bcs),
ss_cold_bcs (ss, 1.08 V, -40 C, bcs passives), ff_hot_wcs (ff, 1.32 V, 85 C, wcs passives).

| figure | ss_hot_lowv | ff_hot_lowv | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| bias_op: diode share (%) (R5: >= 30) | 44.0 | 46.2 | **12.9** | 99.0 (loop at its limit) |
| bias_op: error-amp tail headroom (mV) | 186.8 | 186.7 | 60.9 | 325.9 |
| bias_op: tail-copy shift over vdd (%) | -0.053 | -0.032 | -0.021 | -0.104 |
| replica: phase margin (deg) / crossover (MHz) | 83.4 / 8.9 | 81.5 / 11.1 | 63.5 / 26.4 | 142 / 0.31 (vbp 1.059 V, loop error 5.1 mV) |
| rx_ampm (LSB, at most 1) | 0.18 | no figure (settling guard: 2.7 ps) | 0.49 | 0.92 |
| pd_offset, nominal (ps) | -1.18 | -0.41 | -0.03 | -0.40 |
| dcdl at -40 / 85 C: span (ns, >= 1.6) | 2.88 / 2.82 | 1.89 / 1.86 | 1.76 / 1.83 | **1.24 / 1.39** |
| dcdl at -40 / 85 C: supply slope (ps/mV, within 0.15) | **0.45** / 0.13 | 0.14 / -0.03 | 0.14 / **-0.15** | **-7.19 / -3.54** |
| dcdl at the corner's temperature: ampm_shift (LSB, at most 1) | 0.87 | **2.04** | **2.12** | 0.16 |

The dcdl bench runs at -40 and 85 C at each crossing (its rows' temperatures), so the
crossings' own temperature shows only in ampm_shift. Misses (bold): the load's diode
share at ss -40 C with bcs passives; at ff 85 C with wcs passives the replica loop is at
its limit (the diode half alone carries the tail current below the swing wanted there),
the swing is no longer I_tail * R, and the line's span falls to 1.24 ns with a supply
slope of -7 ps/mV; the loop-level AM-PM (ampm_shift) reaches 2.1 LSB at ff 1.08 V 85 C and
at ss -40 C bcs. All are on signoff/pending (crossings).

## R1 supply tracking and slope

Tail-copy over tail current moves -0.047 / -0.058 / -0.032 % from 1.08 to 1.32 V at tt /
ss_cold / ff_hot (row r1_tail_tracking, CI run above; limit 0.5 %).

Supply slope of (reference path - sense path) at code 64 over a 50 mV step inside each
corner's supply range (bench dcdl, CI run above), with each part's own slope:

| corner, temp | a - b | rx ref | rx sense | line rp-t8 | twin | out a | out b |
|---|---|---|---|---|---|---|---|
| tt -40 C | 0.282 | -0.291 | -0.293 | 0.418 | 0.124 | -0.448 | -0.435 |
| tt 25 C | 0.139 | -0.246 | -0.244 | 0.270 | 0.120 | -0.423 | -0.413 |
| tt 85 C | 0.051 | -0.230 | -0.211 | 0.171 | 0.097 | -0.393 | -0.387 |
| ss_cold -40 C | 0.450 | -0.565 | -0.564 | 0.829 | 0.346 | -0.680 | -0.647 |
| ss_cold 85 C | 0.128 | -0.466 | -0.437 | 0.363 | 0.196 | -0.559 | -0.548 |
| ff_hot -40 C | 0.178 | -0.158 | -0.155 | 0.220 | 0.028 | -0.290 | -0.278 |
| ff_hot 85 C | 0.010 | -0.130 | -0.112 | 0.080 | 0.048 | -0.291 | -0.287 |

The row supply_slope (at most 0.15 in magnitude) is missed at -40 C at every corner; the
receivers and the output stages cancel; the line's eight stages against the twin's one
are what is left (doc/attempts/supply_slope.md). The static row supply_shift (tt only)
reads 1 LSB against 3.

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
