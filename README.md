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

The stage-1 core kradc_mdac1_core is drawn (doc/notes/mdac1_layout.rst), with zero DRC errors and an LVS
match, and every converter run simulates its extracted netlist with the other blocks' schematics. Rows
that are not met yet, and parts not built yet, are listed in `signoff/pending`, each with its figure and
reason.

Every figure below is from the clean-clone `.ci/run` of commit d9ff1fa (`signoff run signoff/kradc.toml`
and `signoff run signoff/kradc_mdac1_core.toml`). The adc, startup, settle, aperture and clkgen benches
simulate the extracted stage-1 core with every other block's schematic, the last row simulates the core
alone, and the other benches are on the schematic. You
repeat one with `signoff sim signoff/kradc.toml BENCH --corner CORNER`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| convert_typ, convert: peak error of the 32-sample sine | 2 LSB | 1.72 | 1.65 | 1.80 | 1.63 | adc |
| residual_lsb: sine-fit residual | 0.5 LSB rms | 0.69 (unmet) | 0.84 (unmet) | 0.77 (unmet) | 0.65 (unmet) | adc |
| residual_mismatch_lsb: three mismatch draws at tt | 0.5 LSB rms | 0.62, 0.88, 0.81 (unmet) | | | | adc, `--samples 3` |
| gain: fitted amplitude over the 114 LSB due | 0.85 to 1.05 | 0.872 | 0.849 (unmet) | 0.857 | 0.877 | adc |
| cm_error_mv: output common mode from VCM at the next stage's sampling | 10 mV | 49.9 (unmet) | 53.7 (unmet) | 48.5 (unmet) | 75.8 (unmet) | adc |
| cm_error_mismatch_mv: the same in the three draws | 10 mV | 45.0, 47.3, 42.0 (unmet) | | | | adc, `--samples 3` |
| cal_clocks: reset release to CAL_DONE | 64 clocks | 56 | 56 | 56 | 56 | adc |
| power_mw: VDD power while converting | 4 mW | 1.50 | | | | adc |
| settle_ns: stage-1 residue to 0.1% of the settled value | 11 ns | 12.27 (unmet) | 13.21 (unmet) | 14.46 (unmet) | 10.32 | settle |
| settle_cm_mv: stage-1 common mode where stage 2 samples | 10 mV | 14.1 (unmet) | 12.7 (unmet) | 16.3 (unmet) | 10.6 (unmet) | settle |
| offset_sigma_mv: stage-1 comparator, 40 draws | 12 mV | 7.52 | | | | offset, `--samples 40` |
| ota_gain_db: least gain over +-0.4 V | 40 dB | 45.6 | 47.8 | 41.1 | 49.1 | gain |
| dm_phase_margin_deg | 60 deg | 88.7 | 89.0 | 89.8 | 88.2 | loop |
| cm_phase_margin_deg | 45 deg | 92.7 | 79.4 | 90.1 | 94.2 | loop |
| startup_clocks: common modes within 5 mV of VCM, bootstrap caps and bias current within 1% | 32 clocks | 27 | 33 (unmet) | 37 (unmet) | 26 | startup |
| residue_budget_v: worst inner residue at 3 sigma | 0.4 V | 0.405 (unmet) | 0.405 (unmet) | 0.3996 | 0.421 (unmet) | budget |
| backend_error_mv: stage-2 and stage-3 gain error at the input | 0.38 mV | 0.465 (unmet) | 0.426 (unmet) | 0.723 (unmet) | 0.347 | backend |
| sample_skew_ps: stage-1 comparators' sampling instant after the fall of P1E | +-50 ps | 11.5 | 19.9 | 7.6 | 17.2 | aperture |
| decision_ns: comparator decision at 10 mV overdrive | 0.5 ns | 0.280 | 0.461 | 0.450 | 0.186 | aperture |
| ladder_kickback_mv: tap disturbance left at the next sampling edge | 0.1 mV | 0.017 | 0.018 | 0.026 | 0.012 | ladder |
| gap12_ns, gap21_ns: non-overlap gaps with the macro's phase loads | 0.25 ns | 0.427, 0.440 | 0.681, 0.705 | 0.678, 0.697 | 0.281, 0.290 | clkgen |
| settle_ns of kradc_mdac1_core, extracted core alone | 11 ns | 11.87 (unmet) | 13.20 (unmet) | 14.23 (unmet) | 10.16 | settle, signoff/kradc_mdac1_core.toml |

That run ended SIGNOFF OPEN for kradc_mdac1_core and SIGNOFF FAIL for kradc, and `.ci/run` exited 1. The
spec rows failed only on the pending list of that commit, which had been written from a single adc run
at tt: it listed convert, which the run met at every corner, and left out the gain row, which missed at
ss_cold by 0.0013. Every other failed row was on the list. The list was corrected after the run. The
clean-clone `.ci/run` of commits 2398a47 and 00ec10f, on the same cells and benches, gave every figure of
the table again, ended SIGNOFF OPEN for both configurations and exited 0.

Stage 1's CMFB now opens its Cs switches on the CMFB side on P2E, before stage 2's comparators latch
(doc/notes/cmfb.rst), and each comparator pair has its own tail switch (doc/notes/residue_budget.rst).
With both, the peak error met 2 LSB at every corner for the first time and the back-end gains in the
converter rose to 3.79 and 3.75 at tt (doc/notes/converter_error.rst). Stage 1's common mode, about
50 mV from VCM at stage 2's sampling instant while the sine is converted, is still the largest error.

The gain row holds the gain error that the calibration leaves. Its bound keeps the -1 dBFS sine above
45 dB of SNDR in the plan's error budget at 0.85, and keeps the sine's peaks inside the code range with
5% to spare at 1.05.

The clean-clone CI run of 00ec10f took 87 minutes (5239 s) on this machine, with no other simulation
beside it, under the 100-minute bound of the plan but well over the 30-minute aim (doc/notes/run_time.rst).
Its seven adc runs took 37 to 38.7 minutes of analysis each, side by side. It ran the same decks on the
same cells as the run of 2398a47, which took 62 minutes, and gave every figure of the table again.

After reset release the macro calibrates in 56 clocks. Hold RST_N low for at least 28 clocks after the
supply is in range. That was the worst start-up of the first cut (24 clocks at ss_cold and ss_hot) plus
4. The present cells start in 27 clocks at tt and 26 at ff_cold, but in 33 at ss_cold and 37 at ss_hot,
where the back-end common modes come last (doc/notes/startup_bench.rst). Those two miss the 32-clock row,
so a hold of the worst start-up plus 4 clocks is not yet possible, and at the slow corners the
calibration starts while stages 2 and 3 still settle.

The project's own rows (switch resistance, clock gaps, comparator decision time, calibration settling,
ladder kickback, sampling skew, the code streams and the zero-input code of the correction) are listed
in `signoff/kradc.toml`. The model rows (sndr_db, model_gap_lsb) and the logic bench and flow rows are
not built yet.

## Use

You need the tools that `.ci/run` checks for: ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3
with NumPy, pytest and the KLayout module, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command that this
project is judged by. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list.

```
make typ     # the whole converter on transistors at the typical corner
make test    # the project's tests (pytest): measurement code and the logic on code streams
make check   # signoff run signoff/kradc.toml
```

`.ci/run` builds the d_cosim library from source, draws the stage-1 core (`make layout`), runs `make test`,
runs `signoff run` on every configuration in `signoff/` at the same time, and prints `signoff/pending`.
`signoff/kradc.toml` holds the converter's rows, simulated with the stage-1 core's extracted netlist and
every other block's schematic, and `signoff/kradc_mdac1_core.toml` checks the drawn core (DRC, LVS,
extraction, and its settling on the extracted netlist alone in benches/settle_core.sp).

Other targets: `make corners` (the adc bench at every corner), `make mc` (three mismatch draws at tt),
`make bridge10ps` (the adc bench at tt with 10 ps bridge delays in place of 1 ns) and `make stages CORNER=tt` (one adc run
decoded stage by stage with model/stages.py, doc/notes/stage_decoder.rst), `make layout` and
`make layout-png` (the drawn core and its picture, doc/notes/mdac1_layout.rst) and `make crossed` (the
block benches at the crossed corners, the drawn core's included, about four core-hours, doc/notes/crossed_corners.rst).

## Reference and signal inputs

Drive VREFP at 0.8 V, VREFN at 0.4 V and VCM at 0.6 V at every supply, each through 10 ohm, and centre INP
and INN on 0.6 V. The 0.4 V between VREFP and VREFN sets the 0.8 Vpp differential full scale and drives
about 1 mA through the ladder. The stage-1 comparators weigh the input against ladder taps centred on
0.6 V, so their trip points move when the input common mode moves away from it.

Every figure in this file from a bench that drives INP and INN (adc, startup, settle, the core's settle
bench, aperture and clkgen) was run with each input driven through 50 ohm with 0.5 pF to ground at the
pin. That capacitance takes up the kick of the stage-1 comparators into the source at each decision, so
the driver must keep it at the pin. No other source impedance has been run.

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
| kradc_boot | bootstrap gate driver, one per side | its boosted gate drives the sampling devices in kradc_mdac1_core |
| kradc_calmux | calibration tap selection with its p2 phase latches | drives the sides SIDEP, SIDEN and the strobes onto the core's plate switches, and RUN |
| kradc_ota | telescopic OTA, NMOS input, switched-capacitor CMFB closed in both phases | `size` 2 in stage 1, 1 in the back end |
| kradc_bias | bias from the 20 uA bench current, with the VCMI replica | self-biased through VCMI, with a start-up device |
| kradc_cmp | StrongARM with two input pairs | Q = QB = 0 while its clock is low, back end at `size` 0.5 |
| kradc_ladder | 16 rppd segments of about 25 ohm, 1 pF on each used tap | about 1 mA from the references |
| kradc_clkgen | non-overlapping phases from sg13g2 gates | P1 P1E P2 P2E and complements, CK1, DCLK |
| kradc_daclogic | stage-1 DAC drive with the force latches and mux | sg13g2 gates |
| kradc_dacdrive | back-end DAC drive | sg13g2 gates |
| kradc_sw | transmission gate for mid-rail nodes | flip, back-end inputs, zero level, top plate, reset |
| kradc_mdac1_core | stage-1 core: 4 + 4 unit caps of 60 fF, every device on their plates and summing nodes, the stage-1 OTA | drawn, layout/kradc_mdac1_core.py |
| kradc_mdac1, kradc_mdac | stage 1 around its core, stages 2 and 3 (30 and 20 fF) | levels |
| kradc_subadc, kradc_flash | 6 and 7 comparators on symmetric tap pairs | levels |
| kradc | the macro, with kradc_cal in d_cosim | level |

The ports and the few changes from the original block plan are in doc/notes/plan_changes.rst.

## Files

| Folder | Contents |
|---|---|
| cells/ | circuits, one block a file |
| rtl/ | kradc_cal.sv and its d_cosim wrapper |
| layout/ | the klayout.db script that draws kradc_mdac1_core |
| benches/ | ngspice decks and their post-processing |
| model/ | behavioural model and measurement code |
| tests/ | pytest tests, the Icarus code-stream bench, tests/cases/ |
| signoff/ | the configuration, the locked limits copy and the pending list |
| doc/ | design review table and design notes |
