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

The figures below are from the schematic (no layout is drawn yet), each from the named command.
Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`.

RESULTS_TABLE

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

Other targets: `make corners` (the adc bench at every corner), `make mc` (three mismatch draws at tt) and
`make bridge1ns` (the adc bench at tt with 1 ns bridge delays).

## Blocks

Each block is one SPICE file in `cells/`. The leaf cells are listed in `signoff/kradc.toml`; the levels
(`kradc_mdac1`, `kradc_mdac`, `kradc_subadc`, `kradc_flash`, `kradc`) are included by the benches.

| Cell | Block | Notes |
|---|---|---|
| kradc_boot | bootstrapped input switch, one per side | one boosted gate drives a switch for each unit cap |
| kradc_calmux | calibration tap switches with their p2 phase latches | drives RUN, which enables the input switches |
| kradc_ota | telescopic OTA, NMOS input, switched-capacitor CMFB | one cell for all three stages |
| kradc_bias | bias from the 20 uA bench current, with the VCMI replica | self-biased through VCMI, with a start-up device |
| kradc_cmp | StrongARM with two input pairs | Q = QB = 0 while its clock is low |
| kradc_ladder | 16 rppd segments of about 51 ohm, 2 pF on each used tap | 0.49 mA from the references |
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
