# davit-delay

davit-delay is a delay-to-digital conditioner IP on IHP SG13G2 (sg13_lv devices, one
1.2 V supply). It reads a surface-acoustic-wave delay-line humidity sensor: a 160 MHz
reference drives the sensor, and a bang-bang delay-locked loop delays the reference
channel through a digitally controlled delay line until it lines up with the sense
channel. The 7-bit code of the line (about 18 ps a step at typical) is the reading, updated
at 20 MHz, with an asynchronous preset to 64 and an external override.

```
 160 MHz reference (sine, 50 ohm) --+---------------------------------+
                                    |                                 |
                          SAW delay line (bench model)                |
                                    |                                 |
 sense_p/n ->[rx]-- sp/sn -->[dcdl: twin stage -> output stage]------ b ----+
                                                                            v
 ref_p/n   ->[rx]-- rp/rn -->[dcdl: 8 symmetric-load cells, 7-bit    ]-- a -->[pd: arbiter + SR latch]
                             [ cmim array on the taps, output stage, ]              | late
                             [ separate clock driver                 ]-- clk --+    v
                                  ^ c0..c6           ^ vbn, vbp                +->[logic: /8, accumulator]
 iref ->[bias: LV cascode mirror, vbp diode at I_b, quarter replica, amp -> vbn]       |
                                                preset_n, ovr_en, ovr_code[6:0] -> code[6:0], upd
```

Blocks, one a file: `spice/rx.spice` (AC-coupled, self-biased receiver: current-mode
stages under an offset servo, a built-in offset against the amplitude term, CMOS output),
`spice/bias.spice` (low-voltage cascoded mirror; vbp the Vsg of two load fingers at a
copy of iref whose cascode a booster holds, and a replica-bias loop that drives vbn, so
that the swing follows the load's own PMOS and the cells' current is the replica's),
`spice/dcdl*.spice` (the line, each cell's input pair in an isolated p-well on its tail,
its array, the twin stage, output stages and clock driver),
`spice/pd.spice` (StrongARM-style arbiter), `rtl/davit_logic.sv` (divider and
accumulator), `spice/davit.spice` (the top, wiring only). The model of the loop,
`model/davit_model.py` (numpy: the loop law and the error terms as equations), runs on
block simulations that bench `model` makes at each corner (`model/run_model.py`,
`model/blocks.py`). The logic goes through the kit's stock OpenROAD flow by
`flow/run.sh` (bench `flow`). The datasheet is `doc/datasheet.md`. The delay line is drawn by
`layout/dcdl.py` (klayout.db, the kit's PCells; picture `doc/dcdl_layout.png`), checked and
extracted in `signoff/dcdl.toml`; every bench of `signoff/davit.toml` simulates its
extraction in the form of `layout/merge_extracted.py` (fingers merged, dummies left out,
each isolated well's junction added from the GDS).
The plan and its reviews: `doc/design_review.rst`; failures met and their fixes:
`doc/design_notes.md`; attempts at rows still missed: `doc/attempts/`; CPU, current and
headroom budgets: `doc/budgets.md`.

![The drawn delay line](doc/dcdl_layout.png)

The drawn delay line (layout/dcdl.py, drawn by `make layout-png` through layout/dcdl_png.py
from build/gds/dcdl.gds): eleven slots of one cell each (a dummy at each end, the eight
stages, the twin), the cmim array above them with its dummy ring, the gate buses and code
drivers on top, the output stages and clock driver below; 269.5 x 121 um.

## Results

From `bash .ci/run` in a clean clone with an empty HOME on 2026-12-24, 06:26-07:03, at
commit "Documents: each figure beside the tables ..." (the circuit of "Supply bench: three
decks at once ..."): the tables are the run's spec/table.md of
each configuration, with signoff's words "on the schematic" dropped from the status
column. In
`signoff/davit.toml` and `signoff/splits.toml` the delay line is its **extracted layout**
(capacitance only, layout/merge_extracted.py's form, with each isolated well's junction
added from the GDS) and the other blocks (rx, bias, pd) are **schematics** with estimated
wire loads, so every transistor figure below is that mix; the rows marked (model) come
from model/davit_model.py on block runs made in the same bench at each corner; the logic
rows are RTL simulations and the routed flow. The verdicts: SIGNOFF OPEN for davit.toml
(what has no figure, and the one planted fault not counted as caught, are on
`signoff/pending` with their reasons: rx_ampm_mismatch has no figure, the receiver
coupling fault is a listed miss), SIGNOFF PASS for dcdl.toml and for splits.toml. The
run took 36.6 min of wall time and 251.2 CPU-min, over the 30 min and 180 CPU-min caps,
with eight bench runs past the 8 minutes a run may take (signoff/pending, cpu_budget).
The rows after "Detailed-router violations" are the project's own
(doc/design_review.rst). Where a row runs at several corners, "Least" and "Greatest" span
them. doc/datasheet.md has the same table with the source of each row, the model's
figures at each corner, and the curves.

The specification's supply row (bench loop_supply in the same run, at tt: the whole top,
extracted line and schematic rx, bias, pd, locked at three fixed sensor delays, each at
1.08 and 1.32 V from its own lock) moves 1 / 2 / 2 codes at
1910 / 3335 / 3460 ps (codes 36 / 114.5 / 121.5 at the middle of the range): **2 LSB
worst, at 3335 ps (code 114.5)**, against 3 (doc/attempts/supply_shift.md).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Delay-line span, code 0 to 127, each corner at -40 and 85 C (extracted layout) | at least 1.6 | 1.7699 | ns | ff_hot temp=85 | 1.7699 | 2.757 | met |
| DNL at every major carry (codes 16k-1 to 16k), 20 mismatch samples (extracted layout) | at least -1 | -0.086435 | LSB | tt sample 15 | -0.086435 | 0.052845 | met |
| Updates from preset until the code stays within 1 LSB of a 6 LSB bench offset | at most 10 | 5 | updates | tt | 5 | 5 | met |
| Mean locked code shift over 1.08 to 1.32 V at typical | at most 3 | 2 | LSB | tt | 2 | 2 | met |
| Code excursion from the quiet code, 50 mV pp 10 MHz square on the supply, 12 updates | at most 2 | 1 | LSB | tt | 1 | 1 | met |
| Locked-code standard deviation with bang-bang dither (model) | at most 0.8 | 0.71088 | LSB | ff_hot | 0.5 | 0.71088 | met |
| Supply current, locked, at typical | at most 3.6 | 3.5608 | mA | tt | 3.5608 | 3.5608 | met |
| Locked-code drift over -40 to 85 C at typical (stretch) | at most 4 | 2 | LSB | tt | 2 | 2 | met (stretch) |
| Receiver-pair skew sigma at 100 mV peak under mismatch (stretch) | at most 3 | 1.214 | LSB | tt, sigma of 20 samples | 1.214 | 1.214 | met (stretch) |
| Mean locked code within 1 LSB of the code the bench's sensor delay calls for, at typical | at most 1 | 0.5 | LSB | tt | 0.5 | 0.5 | met |
| Mean locked code within 1 LSB of the code the bench's sensor delay calls for, every corner | at most 1 | 0.5 | LSB | tt | 0.5 | 0.5 | met |
| Replica-bias loop phase margin | at least 45 | 85.052 | deg | ss_cold | 85.052 | 85.778 | met |
| Bias generator settled to 1 % after the supply ramp | at most 1000 | 582.77 | ns | ss_cold | 276.23 | 582.77 | met |
| Both receivers toggling at the input period, duty 40 to 60 %, after the supply ramp | at most 1000 | 162.51 | ns | ss_cold | 7.2152 | 162.51 | met |
| Model's mean locked code against the transistors' at the same corner | at most 1 | 1 | LSB | ss_cold | 0 | 1 | met |
| Self-checking logic bench against its reference model (Icarus) | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Outputs that are x or z after reset (Icarus) | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Worst setup slack, slow corner, 5 % derate, routed | at least 0 | 0.3883 | ns | tt | 0.3883 | 0.3883 | met |
| Worst hold slack, fast corner, 5 % derate, routed | at least 0 | 0.1805 | ns | tt | 0.1805 | 0.1805 | met |
| Detailed-router violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Code at the 9th update after a release at code 0 against a sensor calling for 126 (S1) | at least 9 | 65 | code | ss_cold | 65 | 65 | met |
| Delay-cell tail Vds - Vdsat at the low level, .op (R5) | at least 50 | 76.284 | mV | ss_cold | 76.284 | 484.95 | met |
| Share of the cell current in the load's diode half at the low level, .op (R5) | at least 30 | 48.914 | % | ss_cold | 48.914 | 49.422 | met |
| Replica error amplifier's tail \|Vds\| - \|Vdsat\|, .op (R5, S2) | at least 50 | 193.26 | mV | ss_cold | 193.26 | 205.98 | met |
| Replica's tail copy over a cell tail's current, change from 1.08 to 1.32 V, .op (R1) | at least -0.5, at most 0.5 | 0.0023657 | % | ff_hot | -2.9554e-06 | 0.0023657 | met |
| Cell tail current over iref, change from 1.08 to 1.32 V, .op (R1, C10) | at least -0.5, at most 0.5 | 0.21097 | % | ss_cold | 0.20035 | 0.21097 | met |
| Bias generator's booster loop phase margin (whole drawn line as load) | at least 45 | 66.014 | deg | ff_hot | 66.014 | 67.616 | met |
| Arbiter time offset with its drivers, sigma of 20 mismatch samples, in LSB of the tt line (stretch: the model takes it) | at most 0.33 | 0.1839 | LSB | tt, sigma of 20 samples | 0.1839 | 0.1839 | met (stretch) |
| Supply slope of a - b, the worst of codes 8, 64 and 120, inside the supply range of each corner, each corner at -40 and 85 C (R1) | at least -0.15, at most 0.15 | -0.1436 | ps/mV | tt temp=-40 | -0.1436 | 0.1406 | met |
| Path difference a - b at the arbiter, sense channel 100 to 200 mV peak, the worst of codes 8, 64 and 120, at -40 and 85 C (the dcdl bench's runs for the span and supply rows) | at most 1 | 0.68275 | LSB | tt temp=85 | 0.57405 | 0.68275 | met |
| One receiver's delay at 100 mV minus at 400 mV peak (single-ended, 50 ohm), in LSB of the corner, nominal | at most 1 | 0.5208 | LSB | tt | 0.081137 | 0.5208 | met |
| The same delay difference (signed) over 20 fixed-seed mismatch samples at typical, sigma | at most 0.33 |  | LSB |  |  |  | not measured |

The corner splits (`signoff run signoff/splits.toml`, same CI run: ff devices with wcs
passives at 1.32 V, 85 C; ss devices with bcs passives at 1.08 V, -40 C):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Delay-line span, code 0 to 127, at the corner splits, each at -40 and 85 C (extracted layout) | at least 1.6 | 2.0663 | ns | ss_bcs temp=85 | 2.0663 | 2.256 | met |
| Delay-cell tail Vds - Vdsat at the low level, .op, at the corner splits (R5) | at least 50 | 77.008 | mV | ss_bcs | 77.008 | 484.15 | met |
| Share of the cell current in the load's diode half at the low level, .op, at the corner splits (R5) | at least 30 | 48.792 | % | ss_bcs | 48.792 | 49.551 | met |
| Replica error amplifier's tail \|Vds\| - \|Vdsat\|, .op, at the corner splits (R5, S2) | at least 50 | 192.99 | mV | ss_bcs | 192.99 | 206.16 | met |
| Replica-bias loop phase margin at the corner splits (whole drawn line as load) | at least 45 | 84.569 | deg | ss_bcs | 84.569 | 86.174 | met |
| Bias generator's booster loop phase margin at the corner splits (whole drawn line as load) | at least 45 | 65.858 | deg | ff_wcs | 65.858 | 67.499 | met |

The drawn line alone (`signoff run signoff/dcdl.toml`, same CI run: zero DRC errors, LVS
match, extraction, planted layout fault caught by LVS):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Delay-line span, code 0 to 127, each corner at -40 and 85 C, the drawn line alone (extracted layout) | at least 1.6 | 1.706 | ns | ff_hot temp=85 | 1.706 | 2.6686 | met |

Planted faults, same run: the replica's tail copy at L 0.5 um (caught by
r1_tail_tracking), the arbiter's precharge device at L 13 um (lock_typical), the logic's
rail compares swapped (logic_bench), a via left out of the drawn line (LVS); the receiver
coupling cmim 2.83 um wide is not counted as caught (one ss_cold mismatch sample's
receiver stops and the model errors there: doc/attempts/fault_circuit_model.md).

Figures printed beside the rows in the same run (bench dcdl, each corner at -40 and 85 C):
the supply slope of a - b at codes 8 / 64 / 120 is -0.103 / -0.127 / -0.144 ps/mV at tt
-40 C and +0.000 / +0.085 / +0.141 at ss_cold -40 C (doc/budgets.md has every point and
part); out_a - out_b at the three codes is within 0.044 ps/mV at tt and ff_hot and up to
0.320 at ss_cold -40 C; ampm_shift (signed, the worst code) reads -1.49 LSB at ss_cold
-40 C, -0.91 at ss_cold 85 C, -0.73 at ff_hot 85 C; every guarded window settled within
0.066 LSB. The model (bench model) predicts codes 34.5 / 106.5 at tt against the
transistors' 34.5 / 106.5 at the two fixed sensor delays (agreement 0); at ss_cold it
reads 34.5 against 33.5 at the low delay: 1 LSB, at the row's limit.

![The loop from preset at each corner](doc/datasheet_lock.png)

The loop from preset at each corner (bench loop, the CI run above; scripts/datasheet_plots.py):
one code a 50 ns update from 64 toward the called-for 70, then the two-code cycle.

## Sign-off

The project needs the `signoff` command (installed on the design machines; it is not part
of this repository). `signoff run signoff/davit.toml` simulates every bench at every corner
(the drawn delay line as its extraction), and `signoff run signoff/dcdl.toml` checks the
drawn line (DRC, LVS, extraction, its span); each prints a verdict as its last line: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
`signoff/pending`, with its figure and reason.

## Commands

    make demo    # the main job: the whole loop at tt from preset, the code after each
                 # update, the locked code, and build/demo/loop_tt.png
    make test    # pytest, then signoff run on every configuration in signoff/

`make all` builds the generated files (the logic's Verilator, Icarus and standard-cell
views in build/logic; the delay line's GDS in build/gds from layout/dcdl.py, Magic's
extraction of it and its simulation view in build/pex). `.ci/run` installs the Python
packages it uses and calls `make test`. `make outside-ci`, `make crossings` and `make ripple-phase` (the
supply square's phase against the decision edge) run what is kept out of CI (doc/budgets.md records them); `make flow` runs the logic's OpenROAD
flow alone; `make datasheet-runs` and `make datasheet-plots RUN=... LABEL=...` make the
datasheet's curves. Tools taken from the machine: ngspice 45, Icarus Verilog, Verilator,
Yosys, OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`), KLayout (with `$PYTHON_EXE`, a
Python that has its klayout.db module), Magic and netgen, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`.
