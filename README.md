# kradc

kradc is an 8-bit, 40 MS/s pipelined ADC hard macro for IHP SG13G2. It is the fast analog input of a
motor-control microcontroller. The pipeline is SHA-less: three 2.5-bit stages with a gain of 4 feed a 3-bit
flash, giving 9 raw bits. At start-up a calibration state machine measures the six real steps between
adjacent stage-1 DAC levels, and the digital correction adds them in place of the ideal weights. Stage-1
capacitor mismatch and interstage gain error then leave only an overall gain error, so a fast single-stage
telescopic OTA of about 40 dB serves in place of a slow high-gain one.

The circuit is hand-written SPICE in sg13_lv devices, cap_cmim and rppd, for 1.08 to 1.32 V and -40 to
85 C. The calibration and correction logic is SystemVerilog, run inside ngspice through d_cosim and
Verilator.

## Block diagram

```
 VREFP VCM VREFN             IBIAS                     CLK  RST_N
   |    |    |                 |                        |     |
 [kradc_ladder, 16 x 25 mV] [kradc_bias]-> VBN VBCN VBCP VBP VCMI   [kradc_clkgen]
   | taps T1..T15               |                                     | P1 P1E P2 P2E CK1 DCLK
   v                            v                                     v
 INP/INN -[kradc_boot]-+-[stage 1]--res1--[stage 2]--res2--[stage 3]--res3--[flash]
   taps -[kradc_calmux]+    |                |                |               |
                      [sub-ADC 1]       [sub-ADC 2]      [sub-ADC 3]          |
                            | t1            | t2             | t3             | t4
                            +---------------+----------------+----------------+--> kradc_cal (d_cosim)
   force code, cal_en, tap select <-------------------------------------------------+  DOUT[7:0] CAL_DONE
```

## Results

No layout is drawn yet. Rows that are not met yet, and parts not built yet, are listed in
`signoff/pending`.

Every figure is from the schematic, with estimated wire loads, in the run named beside it. The runs are
`signoff sim signoff/kradc.toml BENCH --corner CORNER` on the state of this commit's circuits, except
where a row says otherwise; `signoff run signoff/kradc.toml` in CI repeats them all.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| convert_typ, convert: peak error of the 32-sample sine | 2 LSB | 2.56 (unmet) | 7.17 (unmet) | 1.80 | 2.97 (unmet) | adc |
| residual_lsb: sine-fit residual | 0.5 LSB rms | 1.22 (unmet) | 2.61 (unmet) | 0.87 (unmet) | 1.58 (unmet) | adc |
| residual_mismatch_lsb: three mismatch draws at tt | 0.5 LSB rms | 1.24 to 1.32 (unmet) | | | | adc, `--samples 3` |
| cal_clocks: reset release to CAL_DONE | 64 clocks | 56 | 56 | 56 | 56 | adc |
| power_mw: VDD power while converting | 4 mW | 1.18 | | | | adc |
| settle_ns: stage-1 residue to 0.1% | 11 ns | 11.81 (unmet) | 11.38 (unmet) | 11.29 (unmet) | 11.92 (unmet) | settle |
| offset_sigma_mv: stage-1 comparator, 40 draws | 12 mV | 6.06 | | | | offset, `--samples 40` |
| ota_gain_db: least gain over +-0.4 V | 40 dB | 47.6 | 49.3 | 43.6 | 50.8 | gain |
| dm_phase_margin_deg | 60 deg | 89.0 | 78.5 | 89.9 | 87.9 | loop |
| cm_phase_margin_deg | 45 deg | 110.0 | 111.6 | 112.1 | 107.9 | loop |
| startup_clocks: OTA common modes within 5 mV, bootstrap caps within 1% | 32 clocks | 19 | 24 | 24 | 16 | startup |

The adc figures come from the clean-clone `.ci/run` of this commit's circuits (`signoff run
signoff/kradc.toml`, 28-clock reset hold, 0.5 ns step, reltol 2e-3). At tt they equal those of the earlier
runs at a 0.2 ns step and reltol 1e-3 in peak error, residual and cal_clocks, and power differs by 0.001 mW (doc/notes/bridge_delay.rst). The settle and startup figures come from the same CI run. The model rows (sndr_db, model_gap_lsb) and
the logic bench and flow rows are not built yet.

After reset release the macro calibrates in 56 clocks. Hold RST_N low for at least 28 clocks after the
supply is in range: that is the worst measured start-up (24 clocks at ss_cold and ss_hot) plus 4.

The project's own rows (switch resistance, clock gaps, comparator decision time, calibration settling,
ladder kickback and the zero-input code of the correction) are listed in `signoff/kradc.toml`.

## Use

You need the tools that `.ci/run` checks for: ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3
with NumPy and pytest, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command that this
project is judged by. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list.

```
make typ     # the whole converter on transistors at the typical corner
make test    # the project's tests (pytest): measurement code and the logic on code streams
make check   # signoff run signoff/kradc.toml
```

`.ci/run` builds the d_cosim library from source, runs `make test`, runs `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`.

Other targets: `make corners` (the adc bench at every corner), `make mc` (three mismatch draws at tt),
`make bridge1ns` (the adc bench at tt with 1 ns bridge delays) and `make stages CORNER=tt` (one adc run
decoded stage by stage with model/stages.py, doc/notes/stage_decoder.rst).

## Bias input

IBIAS takes 20 uA from a current source on VDD. Running, the pin sits at 0.31 V at tt and 0.38 V at
ss_cold, so any source with 0.7 V of compliance below VDD serves. The source must also be able to pull
IBIAS up toward VDD while the block is still at zero current, because the start-up device turns on only
when IBIAS rises above VCMI by a threshold. A resistor from VDD can leave the block at zero current at
ss_cold (design review F3, doc/design_review.rst). Every bench feeds IBIAS from a kit PMOS mirror on the ramped supply
(benches/bias_source.inc), which delivers 20.3 uA at tt and 19.1 uA at ss_cold into the running block.

## Blocks

Each block is one SPICE file in `cells/`. The leaf cells are listed in `signoff/kradc.toml`; the levels
(`kradc_mdac1`, `kradc_mdac`, `kradc_subadc`, `kradc_flash`, `kradc`) are included by the benches.

| Cell | Block | Notes |
|---|---|---|
| kradc_boot | bootstrapped input switch, one per side | one boosted gate drives a switch for each unit cap |
| kradc_calmux | calibration tap switches with their p2 phase latches | drives RUN, which enables the input switches |
| kradc_ota | telescopic OTA, NMOS input, switched-capacitor CMFB closed in both phases | `size` 2 in stage 1, 1 in the back end |
| kradc_bias | bias from the 20 uA bench current, with the VCMI replica | self-biased through VCMI, with a start-up device |
| kradc_cmp | StrongARM with two input pairs | Q = QB = 0 while its clock is low, back end at `size` 0.5 |
| kradc_ladder | 16 rppd segments of about 25 ohm, 1 pF on each used tap | about 1 mA from the references |
| kradc_clkgen | non-overlapping phases from sg13g2 gates | P1 P1E P2 P2E and complements, CK1, DCLK |
| kradc_daclogic | stage-1 DAC drive with the force latches and mux | sg13g2 gates |
| kradc_dacdrive | back-end DAC drive | sg13g2 gates |
| kradc_sw | transmission gate for mid-rail nodes | flip, back-end inputs, zero level, top plate, reset |
| kradc_mdac1, kradc_mdac | stage 1 (60 fF unit caps), stages 2 and 3 (30 and 20 fF) | levels |
| kradc_subadc, kradc_flash | 6 and 7 comparators on symmetric tap pairs | levels |
| kradc | the macro, with kradc_cal in d_cosim | level |

The ports and the few changes from the original block plan are in doc/notes/plan_changes.rst.

## Files

| Folder | Contents |
|---|---|
| cells/ | circuits, one block a file |
| rtl/ | kradc_cal.sv and its d_cosim wrapper |
| benches/ | ngspice decks and their post-processing |
| model/ | behavioural model and measurement code |
| tests/ | pytest tests, the Icarus code-stream bench, tests/cases/ |
| signoff/ | the configuration, the locked limits copy and the pending list |
| doc/ | design review table and design notes |
