# The planted circuit fault that must fail a row of the model: attempts

The specification asks for two planted circuit faults, one of which must move a figure
of the model; the step that built the model asks that one fail a row of the model
(code_sigma, at most 0.8 LSB; model_agreement, at most 1 LSB). Each slip below was
applied to a copy of the project and bench model run there (`signoff sim
signoff/davit.toml model --corner C`, extracted line, schematic receivers, bias and
arbiter), 2026-12-23 00:05-01:35. Figures of the unchanged circuit (bench model in the
clean-clone CI run of 2026-12-23 01:38-02:01): code_sigma 0.578 / 0.572 / 0.653 LSB at
tt / ss_cold / ff_hot, agreement 0.04 / 0.43 / 0.58 LSB.

The model's rows are hard to fail by a slip: agreement holds the model against the
transistors, and the model's line run measures whatever the slip does to the line and
the arbiter, so it follows; code_sigma moves only with the edge noise (the dither is the
law's, and a static offset barely changes the spread), and a slip that raises the
receivers' noise enough also takes away the margin of the weakest mismatch sample at
ss_cold, where the model then stops with an error instead of a figure.

## Attempt 1: the arbiter's precharge device at L = 13 um (tests/cases/fault_circuit_pd_precharge_l.patch)

- tt: the transistors' mean code 67.5 (69.5 unchanged), the model's 68.1: agreement 0.60,
  code_sigma 0.69; table_check_lsb -7.3. Both rows met: the model follows the slip.
- Kept as a planted fault with the row that does catch it, lock_typical (loop bench at
  tt: 2.5 LSB, settle 99 updates). It moves figures of the model (the transistors' and
  the model's mean code, the table's error) but fails none of the model's rows.

## Attempt 2: the receiver's input coupling cmim 2.83 um wide for 28.3 um (tests/cases/fault_circuit_rx_coupling_w.patch)

- tt: the sense receiver's jitter estimate 3.3 to 11.1 ps, code_sigma 0.79; ff_hot:
  code_sigma 0.99 (row failed); ss_cold: mismatch sample 8 of the receiver pair stops
  toggling (no reference edge after 18.6 ns), and the bench exits with an error.
- In CI (clean clone, 2026-12-23 00:53-01:15) signoff read the row as not measured at
  ss_cold, not failed: the fault is not counted as caught. Kept in signoff/davit.toml as
  a listed miss (signoff/pending, davit:faults:rx_coupling_narrow).

## Attempt 3: the same cmim 8.3 um wide (a dropped digit)

- ss_cold sample 8 toggles (skew 24.7 ps against 0.6 ps unchanged); ff_hot: code_sigma
  0.74, jitter estimate 6.0 ps (sense). Row met: not caught.

## Attempt 4: the first stage's pair at L = 2.5 um for 0.25 um

- ff_hot: code_sigma 0.795, jitter estimate 7.3 ps (sense), agreement 0.72. Row met (by
  0.005 LSB): not caught.

## Attempt 5: the first stage's tail at one unit for eight (nt=1)

- ff_hot: code_sigma 0.807 (row failed), jitter estimate 9.3 ps (sense); ss_cold: the
  same mismatch sample 8 stops toggling (skew run), so the bench errors there as in
  attempt 2.

## Where it stands

Attempts 2 and 5 fail code_sigma at ff_hot, but take the receiver of one ss_cold
mismatch sample below toggling, which the model reports as an error. A slip between
attempts 3 and 4 and attempt 5 in size would likely fail the row with every corner
running, but none found is a natural slip. Left open: the weak margin of that ss_cold
sample (seed 8 of the model's skew runs) is itself worth a look in the receiver.

## With the model rebuilt on the blocks alone (2026-12-23)

The model's agreement now comes from the blocks alone at two fixed sensor delays, with the
whole top locked at each from three codes below the prediction (model/run_model.py); the
receiver pair's skew lane (eight mismatch samples, model/blocks.py's skew deck) is as
before. With the slip in a copy of the cells, that lane's sample 8 at ss_cold still stops
toggling (the skew deck alone, seed 8, ss_cold, extracted line: "ERROR: skew: a reference
edge was not found"), so the bench still exits with an error there and the fault stays a
listed miss. The whole bench was not rerun with the slip.
