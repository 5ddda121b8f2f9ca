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
cascoded copy of iref, and a replica-bias loop that drives vbn, so that the swing follows
the load's own PMOS and the cells' current is the replica's), `spice/dcdl*.spice`
(the line, its array, the twin stage, output stages and clock driver),
`spice/pd.spice` (StrongARM-style arbiter), `rtl/davit_logic.sv` (divider and
accumulator), `spice/davit.spice` (the top, wiring only). The model of the loop,
`model/davit_model.py` (numpy: the loop law and the error terms as equations), runs on
block simulations that bench `model` makes at each corner (`model/run_model.py`,
`model/blocks.py`). The logic goes through the kit's stock OpenROAD flow by
`flow/run.sh` (bench `flow`). The datasheet is `doc/datasheet.md`. The delay line is drawn by
`layout/dcdl.py` (klayout.db, the kit's PCells; picture `doc/dcdl_layout.png`), checked and
extracted in `signoff/dcdl.toml`; every bench of `signoff/davit.toml` simulates its
extraction in the form of `layout/merge_extracted.py` (fingers merged, dummies left out).
The plan and its reviews: `doc/design_review.rst`; failures met and their fixes:
`doc/design_notes.md`; attempts at rows still missed: `doc/attempts/`; CPU, current and
headroom budgets: `doc/budgets.md`.

![The drawn delay line](doc/dcdl_layout.png)

The drawn delay line (layout/dcdl.py, drawn by `make layout-png` through layout/dcdl_png.py
from build/gds/dcdl.gds): eleven slots of one cell each (a dummy at each end, the eight
stages, the twin), the cmim array above them with its dummy ring, the gate buses and code
drivers on top, the output stages and clock driver below; 269.5 x 121 um.

## Results

From `bash .ci/run` in a clean clone on 2026-12-23, 01:38-02:01 (23.2 min), at commit
"Flow script runs ORFS's make without a calling make's flags; ...": the tables are the
run's spec/table.md of each configuration, with signoff's words "on the schematic"
dropped from the status column. In `signoff/davit.toml` the delay line is its **extracted
layout** (capacitance only, layout/merge_extracted.py's form) and the other blocks (rx,
bias, pd) are **schematics** with estimated wire loads, so every transistor figure below
is that mix; the rows marked (model) come from model/davit_model.py on block runs made in
the same bench at each corner; the logic rows are RTL simulations and the routed flow.
The verdicts: SIGNOFF OPEN for davit.toml (every row that failed, or has no figure, and
the one planted fault not counted as caught are on `signoff/pending` with their reasons:
supply_slope is missed at -40 C, rx_ampm_mismatch has no figure, the receiver coupling
fault is a listed miss), SIGNOFF PASS for dcdl.toml. The rows after "Detailed-router
violations" are the project's own (doc/design_review.rst). Where a row runs at several
corners, "Least" and "Greatest" span them. doc/datasheet.md has the same table with the
source of each row, the model's error terms at each corner, and the curves.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Delay-line span, code 0 to 127, each corner at -40 and 85 C (extracted layout) | at least 1.6 | 1.8443 | ns | ff_hot temp=85 | 1.8443 | 2.8657 | met |
| DNL at every major carry (codes 16k-1 to 16k), 20 mismatch samples (extracted layout) | at least -1 | -0.12726 | LSB | tt sample 7 | -0.12726 | 0.036611 | met |
| Updates from preset until the code stays within 1 LSB of a 6 LSB bench offset | at most 10 | 5 | updates | tt | 5 | 5 | met |
| Mean locked code shift over 1.08 to 1.32 V at typical | at most 3 | 1 | LSB | tt | 1 | 1 | met |
| Code excursion from the quiet code, 50 mV pp 10 MHz square on the supply, 12 updates | at most 2 | 1 | LSB | tt | 1 | 1 | met |
| Locked-code standard deviation with bang-bang dither (model) | at most 0.8 | 0.65324 | LSB | ff_hot | 0.57182 | 0.65324 | met |
| Supply current, locked, at typical | at most 3.6 | 3.437 | mA | tt | 3.437 | 3.437 | met |
| Locked-code drift over -40 to 85 C at typical (stretch) | at most 4 | 2 | LSB | tt | 2 | 2 | met (stretch) |
| Receiver-pair skew sigma at 100 mV peak under mismatch (stretch) | at most 3 | 1.1398 | LSB | tt, sigma of 20 samples | 1.1398 | 1.1398 | met (stretch) |
| Mean locked code within 1 LSB of the code the bench's sensor delay calls for, at typical | at most 1 | 0 | LSB | tt | 0 | 0 | met |
| Mean locked code within 1 LSB of the code the bench's sensor delay calls for, every corner | at most 1 | 0.5 | LSB | ss_cold | 0 | 0.5 | met |
| Replica-bias loop phase margin | at least 45 | 80.041 | deg | ss_cold | 80.041 | 83.277 | met |
| Bias generator settled to 1 % after the supply ramp | at most 1000 | 199.02 | ns | ss_cold | 121.76 | 199.02 | met |
| Both receivers toggling at the input period, duty 40 to 60 %, after the supply ramp | at most 1000 | 163.91 | ns | ss_cold | 7.2107 | 163.91 | met |
| Model's mean locked code against the transistors' at the same corner | at most 1 | 0.58081 | LSB | ff_hot | 0.041891 | 0.58081 | met |
| Self-checking logic bench against its reference model (Icarus) | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Outputs that are x or z after reset (Icarus) | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Worst setup slack, slow corner, 5 % derate, routed | at least 0 | 0.7277 | ns | tt | 0.7277 | 0.7277 | met |
| Worst hold slack, fast corner, 5 % derate, routed | at least 0 | 0.1693 | ns | tt | 0.1693 | 0.1693 | met |
| Detailed-router violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Code at the 9th update after a release at code 0 against a sensor calling for 126 (S1) | at least 9 | 65 | code | ss_cold | 65 | 65 | met |
| Delay-cell tail Vds - Vdsat at the low level, .op (R5) | at least 50 | 82.531 | mV | ss_cold | 82.531 | 401.8 | met |
| Share of the cell current in the load's diode half at the low level, .op (R5) | at least 30 | 38.154 | % | ss_cold | 38.154 | 55.658 | met |
| Replica error amplifier's tail \|Vds\| - \|Vdsat\|, .op (R5, S2) | at least 50 | 153.98 | mV | ss_cold | 153.98 | 225.9 | met |
| Tail-copy over tail current, change from 1.08 to 1.32 V, .op (R1) | at least -0.5, at most 0.5 | -0.057677 | % | ss_cold | -0.057677 | -0.031795 | met |
| Arbiter time offset with its drivers, sigma of 20 mismatch samples, in LSB of the tt line (stretch: the model takes it) | at most 0.33 | 0.1839 | LSB | tt, sigma of 20 samples | 0.1839 | 0.1839 | met (stretch) |
| Supply slope of a - b at code 64, inside the supply range of each corner, each corner at -40 and 85 C (R1) | at least -0.15, at most 0.15 | 0.4516 | ps/mV | ss_cold temp=-40 | 0.0132 | 0.4516 | missed |
| Path difference a - b at the arbiter, sense channel 100 to 200 mV peak, override at code 64 | at most 1 | 0.48422 | LSB | tt | 0.48422 | 0.48422 | met |
| One receiver's delay at 100 mV minus at 400 mV peak (single-ended, 50 ohm), in LSB of the corner, nominal | at most 1 | 0.5009 | LSB | tt | 0.070899 | 0.5009 | met |
| The same delay difference (signed) over 20 fixed-seed mismatch samples at typical, sigma | at most 0.33 |  | LSB |  |  |  | not measured |

The drawn line alone (`signoff run signoff/dcdl.toml`, same CI run: zero DRC errors, LVS
match, extraction, planted layout fault caught by LVS):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Delay-line span, code 0 to 127, each corner at -40 and 85 C, the drawn line alone (extracted layout) | at least 1.6 | 1.8017 | ns | ff_hot temp=85 | 1.8017 | 2.9162 | met |

Planted faults, same run: the swing reference's tail copy at L 0.5 um (caught by
r1_tail_tracking), the arbiter's precharge device at L 13 um (lock_typical), the logic's
rail compares swapped (logic_bench), a via left out of the drawn line (LVS); the receiver
coupling cmim 2.83 um wide is not counted as caught (code_sigma 0.99 LSB at ff_hot, but
the model errors at ss_cold: doc/attempts/fault_circuit_model.md).

Figures printed beside the rows in the same run: the model's code sigma with the ripple
square added (not a row) 0.75 / 0.59 / 0.67 LSB at tt / ss_cold / ff_hot; the supply slope
of each part at ss_cold -40 C (bench dcdl, extracted line), line +0.918 against the twin
stage's +0.402 ps/mV; ampm_shift, a row at tt only, reads -1.31 / -0.78 LSB at ss_cold
-40 / 85 C and -0.25 / -0.68 LSB at ff_hot -40 / 85 C (signed); rx_ampm's receiver delay
at 100 mV (pin to rp) is -125 ps at tt and +37 ps at ss_cold (the coupling's phase advance
exceeds the receiver's own delay at tt).

![The loop from preset at each corner](doc/datasheet_lock.png)

The loop from preset at each corner (bench loop, the CI run above; scripts/datasheet_plots.py):
one code a 50 ns update from 64 to the called-for 70, then the two-code cycle.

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
packages it uses and calls `make test`. `make outside-ci` and `make crossings` run what
is kept out of CI (doc/budgets.md records them); `make flow` runs the logic's OpenROAD
flow alone; `make datasheet-runs` and `make datasheet-plots RUN=... LABEL=...` make the
datasheet's curves. Tools taken from the machine: ngspice 45, Icarus Verilog, Verilator,
Yosys, OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`), KLayout (with `$PYTHON_EXE`, a
Python that has its klayout.db module), Magic and netgen, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`.
