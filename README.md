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
 iref ->[bias: LV cascode mirror, quarter replica, swing ref, error amp]               |
                                                preset_n, ovr_en, ovr_code[6:0] -> code[6:0], upd
```

Blocks, one a file: `spice/rx.spice` (AC-coupled, self-biased receiver: current-mode
stages under an offset servo, a built-in offset against the amplitude term, CMOS output),
`spice/bias.spice` (low-voltage cascoded mirror, replica-bias loop), `spice/dcdl*.spice`
(the line, its array, the twin stage, output stages and clock driver),
`spice/pd.spice` (StrongARM-style arbiter), `rtl/davit_logic.sv` (divider and
accumulator), `spice/davit.spice` (the top, wiring only). The delay line is drawn by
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

From `bash .ci/run` in a clean clone (a path with capitals) on 2026-12-22, 21:36-21:54,
at commit "Receiver edges searched from 1.5 ns before the clock's crossing; ..."; the
tables are the run's spec/table.md of each configuration (the next clean-clone run,
22:11-22:29 at commit "Crossings run for every block and recorded", wrote the same
table), with signoff's words "on the
schematic" dropped from the status column: in `signoff/davit.toml` the delay line is its
**extracted layout** (capacitance only, layout/merge_extracted.py's form) and the other
blocks (rx, bias, pd) are **schematics** with estimated wire loads, so every transistor
figure below is that mix; the logic rows are RTL simulations. The verdicts: SIGNOFF OPEN
for davit.toml (every row that failed, or has no figure, is on `signoff/pending` with its
reason: the model and the logic's flow are not built, supply_slope is missed at -40 C,
rx_ampm at ss_cold and ff_hot, rx_ampm_mismatch has no figure), SIGNOFF PASS for
dcdl.toml. The rows after "Detailed-router violations" are the project's own
(doc/design_review.rst). Where a row runs at several corners, "Least" and "Greatest" span
them.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Delay-line span, code 0 to 127, each corner at -40 and 85 C (extracted layout) | at least 1.6 | 1.8446 | ns | ff_hot temp=85 | 1.8446 | 2.8761 | met |
| DNL at every major carry (codes 16k-1 to 16k), 20 mismatch samples (extracted layout) | at least -1 | -0.14341 | LSB | tt sample 15 | -0.14341 | 0.032235 | met |
| Updates from preset until the code stays within 1 LSB of a 6 LSB bench offset | at most 10 | 5 | updates | tt | 5 | 5 | met |
| Mean locked code shift over 1.08 to 1.32 V at typical | at most 3 | 1 | LSB | tt | 1 | 1 | met |
| Code excursion from the quiet code, 50 mV pp 10 MHz square on the supply, 12 updates | at most 2 | 1 | LSB | tt | 1 | 1 | met |
| Locked-code standard deviation with bang-bang dither (model) | at most 0.8 |  | LSB |  |  |  | not measured |
| Supply current, locked, at typical | at most 3.6 | 3.4545 | mA | tt | 3.4545 | 3.4545 | met |
| Locked-code drift over -40 to 85 C at typical (stretch) | at most 4 | 2.5 | LSB | tt | 2.5 | 2.5 | met (stretch) |
| Receiver-pair skew sigma at 100 mV peak under mismatch (stretch) | at most 3 | 1.253 | LSB | tt, sigma of 20 samples | 1.253 | 1.253 | met (stretch) |
| Mean locked code within 1 LSB of the code the bench's sensor delay calls for, at typical | at most 1 | 0 | LSB | tt | 0 | 0 | met |
| Mean locked code within 1 LSB of the code the bench's sensor delay calls for, every corner | at most 1 | 0.5 | LSB | ss_cold | 0 | 0.5 | met |
| Replica-bias loop phase margin | at least 45 | 80.041 | deg | ss_cold | 80.041 | 83.277 | met |
| Bias generator settled to 1 % after the supply ramp | at most 1000 | 192.66 | ns | ss_cold | 121.92 | 192.66 | met |
| Both receivers toggling at the input period, duty 40 to 60 %, after the supply ramp | at most 1000 | 126.54 | ns | ss_cold | 13.655 | 126.54 | met |
| Model's mean locked code against the transistors' at the same corner | at most 1 |  | LSB |  |  |  | not measured |
| Self-checking logic bench against its reference model (Icarus) | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Outputs that are x or z after reset (Icarus) | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Worst setup slack, slow corner, 5 % derate, routed | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, fast corner, 5 % derate, routed | at least 0 |  | ns |  |  |  | not measured |
| Detailed-router violations | at most 0 |  | violations |  |  |  | not measured |
| Delay-cell tail Vds - Vdsat at the low level, .op (R5) | at least 50 | 82.531 | mV | ss_cold | 82.531 | 401.8 | met |
| Share of the cell current in the load's diode half at the low level, .op (R5) | at least 30 | 38.154 | % | ss_cold | 38.154 | 55.658 | met |
| Replica error amplifier's tail \|Vds\| - \|Vdsat\|, .op (R5, S2) | at least 50 | 153.98 | mV | ss_cold | 153.98 | 225.9 | met |
| Tail-copy over tail current, change from 1.08 to 1.32 V, .op (R1) | at least -0.5, at most 0.5 | -0.057677 | % | ss_cold | -0.057677 | -0.031795 | met |
| Arbiter time offset with its drivers, sigma of 20 mismatch samples, in LSB of the tt line (stretch: the model takes it) | at most 0.33 | 0.1839 | LSB | tt, sigma of 20 samples | 0.1839 | 0.1839 | met (stretch) |
| Supply slope of a - b at code 64, inside the supply range of each corner, each corner at -40 and 85 C (R1) | at least -0.15, at most 0.15 | 0.45 | ps/mV | ss_cold temp=-40 | 0.0102 | 0.45 | missed |
| Path difference a - b at the arbiter, sense channel 100 to 200 mV peak, override at code 64 | at most 1 | 0.46633 | LSB | tt | 0.46633 | 0.46633 | met |
| One receiver's delay at 100 mV minus at 400 mV peak (single-ended, 50 ohm), in LSB of the corner, nominal | at most 1 |  | LSB |  |  |  | not measured |
| The same delay difference (signed) over 20 fixed-seed mismatch samples at typical, sigma | at most 0.33 |  | LSB |  |  |  | not measured |

The drawn line alone (`signoff run signoff/dcdl.toml`, same CI run: zero DRC errors, LVS
match of 581 devices, extraction, planted layout fault caught by LVS):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Delay-line span, code 0 to 127, each corner at -40 and 85 C, the drawn line alone (extracted layout) | at least 1.6 | 1.8017 | ns | ff_hot temp=85 | 1.8017 | 2.9162 | met |

Figures printed beside the rows in the same run (bench dcdl, extracted line): the supply
slope of each part at ss_cold -40 C, reference receiver -0.565, sense receiver -0.564,
line +0.829, twin stage +0.346 ps/mV; ampm_shift, a row at tt only, reads 0.38 / 0.87 LSB
at ss_cold -40 / 85 C and 0.02 / 1.22 LSB at ff_hot -40 / 85 C (over 1 at ff_hot 85 C);
rx_ampm's receiver delay at 100 mV (pin to rp) is +4.7 ps at tt and +197 ps at ss_cold.

![The loop at tt from preset](doc/loop_tt.png)

The loop at tt from preset (`make demo`, which wrote this PNG through scripts/demo.py from
bench `loop`, run of 2026-12-22 12:21, on the first circuit: all schematic, before the
receivers, bias and drawn line of revision 2; not redrawn since): one code a 50 ns update
from 64 to the called-for 70, then the two-code cycle 69/70. The same bench in the CI run
above settled in 5 updates at every corner, within 0.5 LSB of the called-for code.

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
is too long for CI (doc/budgets.md records them). Tools taken from the machine: ngspice
45, Icarus Verilog, Verilator, Yosys, KLayout (with `$PYTHON_EXE`, a Python that has its
klayout.db module), Magic and netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`.
