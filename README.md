# oursarcal

oursarcal is a 10-bit, 1 MS/s successive-approximation ADC for SKY130 that measures and corrects its own capacitor mismatch at power-up. It samples a single-ended input of 0 to 1.2 V on the bottom plates of a binary cap_mim_m3_1 array, compares the top plate against VCM with a resistively loaded preamp and a StrongARM latch, and adds a 5-bit capacitive calibration DAC on the top plate. At start-up the controller measures each of the upper five capacitors against the sum of those below it, in both swap directions, and applies the resulting corrections to every conversion.

```
 VIN ──[input switch]──┐ bottom plates B9..B0, BD
                       │   ┌────────────────────┐
 VREF ─[plate driver]──┴──►│ main array 1024 Cu ├──┐ TOP ──[reset switch]── VCM
                           └────────────────────┘  │
 VREF ─[plate driver]─────►│ cal DAC 31 Cu ├─X─[bridge 12 Cu]─┤
                                           X──[reset switch]── VCM
                                                   │
                          VCM ──►[preamp]──►[StrongARM + SR]──► COMP
                                    ▲            ▲
                                 [bias]        LATCH
  CLK, RST_N, CAL_* ──► sar_ctrl ──► SAMPLE, RESET, D[9:0], DD, CAL[4:0], LATCH
                                 ──► DATA[9:0], VALID, READY, CAL_FAULT, READ_DATA[9:0]
```

## Results

All figures come from the schematic: no block is drawn or extracted yet. Unless a row says otherwise, each comes from one `signoff run signoff/oursarcal.toml` by `.ci/run` on a clean clone of commit 8df9f54 (2026-12-24, 1615 s on 8 cores), and the Run column names the bench and corner. The limits are the specification's; the project's own rows are marked *project*.

| Row | Limit | Result | Run |
|---|---|---|---|
| conversion_typical: worst error of the code centres 51, 511, 512 and 972 after calibration | at most 3 LSB | 0 LSB (codes 51, 511, 512, 972) | converter, tt |
| conversion: the same at every corner | at most 3 LSB | 0 LSB at tt, slow and fast | converter, tt, slow, fast; schematic array, the extracted array is not drawn yet |
| correction_terms: five read terms against 1024 C_k / C_all - 2^k from the netlist | at most 0.25 LSB | 0.000 LSB (identical schematic units, every term reads 0) | converter, tt |
| skewed_calibrated_error (*project*): 3 Cu added to C9 and 1 Cu to C6, levels 400, 511, 512, 600 | at most 1 LSB | 0 LSB | converter_skewed, tt |
| skewed_raw_error (*project*): the same levels with CAL_EN low | at least 2 LSB | 2 LSB (401, 511, 511, 598) | converter_skewed, tt |
| skewed_terms (*project*) | at most 0.25 LSB | 0.028 LSB (e9 reads +1.024 against +0.996 LSB) | converter_skewed, tt |
| supply_current: VDD, VREF and VCM over four conversions plus the controller | at most 420 uA | 135.8 uA (VDD 82.1, VREF 5.4, VCM 1.5, controller 46.8) | converter, tt; controller from OpenSTA on the synthesised netlist |
| comparator_resolve: 0.5 LSB after a full-scale opposite decision | at most 31 ns | 4.73 ns at -40 C, 2.93 ns at 85 C | comparator, slow |
| comparator_noise: .noise estimate referred to the input | at most 0.4 mV rms | 0.295 mV at 27 C, 0.307 mV at 85 C | comparator_noise, tt |
| comparator_offset (stretch, reported): 3 sigma of 30 fixed-seed samples | 3.5 mV | 3.88 mV, stretch missed | comparator_offset, tt |
| preamp_tail_headroom (*project*) | at least 0.15 V | 0.357 V | preamp_bias, slow |
| preamp_tail_current (*project*) | at least 38.5 uA | 39.3 uA | preamp_bias, slow |
| sampling_time_constant (*project*): MSB plate, worst over 0 to 1.2 V | at most 0.5 ns | 0.124, 0.338, 0.061 ns | sampling, tt, slow, fast |
| sampling_distortion (*project*): -0.5 dBFS sine at 490 kHz behind 200 ohm | at most -65 dBc | -68.0, -66.9, -68.9 dBc | sampling, tt, slow, fast |
| controller_bench, controller_reset, controller_gate | 0 | 0 failures, 0 unknown outputs, 0 failures | Icarus on the RTL and on the synthesised netlist |
| model_dnl, model_sndr, model_agreement and the stretch rows | see the specification | not built: the model does not exist yet | open in `signoff/pending` |
| controller_route and the four slack rows | see the specification | not built: no flow script yet | open in `signoff/pending` |

The planted faults of this stage are caught in the same run: a flipped correction sign in the controller fails skewed_calibrated_error, and crossed latch inputs fail comparator_resolve.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys, OpenSTA (`sta`), Python 3 with numpy, scipy and pytest, and the `signoff` command, which judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`.

Run the converter at the typical corner (netlists, controller build, calibration and four conversions):

    make sim

It prints the four codes, their errors, the offset and base codes, the five read terms and the supply current, then each row of the converter bench. Until the model exists, model_agreement, a row of the converter bench, has no figure, so `signoff sim` and with it `make sim` exit with an error after printing; the row is open in `signoff/pending`. On a clean clone of commit 0b59a33 it took 9 minutes (526 s), the converter on one core.

Run the tests and the whole sign-off, as CI does:

    make check

`.ci/run` installs the Python packages into `build/venv` and then runs `make check`.

## Design

| Block | Source | Function |
|---|---|---|
| input switch | `cells/input_switch.sch` | lvt transmission gate, L = 0.35 um, repeated per plate |
| reset switch | `cells/reset_switch.sch` | NMOS from TOP or X to VCM with a half-size dummy |
| plate driver | `cells/plate_driver.sch` | PMOS to VREF, NMOS to VSS, both off while SAMPLE is high |
| capacitor array | `cells/cap_array.sch` | C9..C0 = 512..1 Cu, CD = 1 Cu, calibration DAC 16..1 Cu on X, 12 Cu bridge |
| preamp | `cells/preamp.sch` | pfet_01v8_lvt pair with resistor loads |
| latch | `cells/latch.sch` | PMOS-input StrongARM with an SR latch |
| bias | `cells/bias.sch` | res_high_po into an lvt diode |
| DAC | `spice/cdac.spice` | switches, drivers and array with estimated wire loads |
| comparator | `spice/comparator.spice` | preamp, latch and bias with wire loads |
| converter | `spice/sar_adc.spice` | DAC and comparator |
| controller | `rtl/sar_ctrl.sv` | conversion frame, calibration, correction, readout |

No block holds a feedback amplifier or a self-biased loop: the preamp has resistor loads and no common-mode feedback, and the bias is a poly resistor into a diode, which has one operating point. So no stability or start-up row applies.

The unit capacitor is a 1.5 um x 1.5 um cap_mim_m3_1 (about 5.45 fF). The calibration step is 1024 C_bridge C_unit / (C_all C_X), about 0.26 LSB, where C_X is the whole capacitance on X.

### Conversion frame

A conversion takes 16 cycles of the 16 MHz clock.

| Cycle | Action |
|---|---|
| 15, 0 to 3 | Track: SAMPLE and RESET high, CAL at 16 |
| 4 (rising edge) | RESET falls, which is the sampling instant |
| 5 to 14 | Trials for bits 9 to 0, LATCH high in the second half of each cycle |
| 15 (rising edge) | Last decision captured, DATA and VALID registered |

### Calibration

After RST_N is released, and after the current conversion when CALIBRATE is pulsed, the controller makes one null measurement and then two residue measurements for each of C9 to C5. Each measurement takes 8 cycles. A 5-step search on the calibration code finds where TOP crosses the comparator threshold.

The null measurement gives the offset code c0. The residue searches start from the base B = 32 - c0, limited to 31. For bit k the up measurement switches Ck from VSS to VREF and the lower plates from VREF to VSS, and the down measurement does the reverse. The residue R_k = (c_down - c_up) / 2 is positive when Ck exceeds the sum below it. The terms are e9 = R9 / 2 and e_k = (R_k - e(k+1) - ... - e9) / 2, in calibration steps. A trial's calibration code is 16 - round(sum of e_k over its set upper bits), saturated to 0..31 with CAL_FAULT raised.

CAL_REPEAT sets 1, 2, 4 or 8 measurements per direction. The transistor benches run one measurement per direction, because ngspice devices make no noise in a transient, so a repeat returns the same code.

### Controller ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | 16 MHz clock |
| RST_N | in | asynchronous reset, active low; calibration starts when it is released |
| CALIBRATE | in | repeat the calibration after the current conversion |
| CAL_EN | in | high: corrections applied; low: calibration code held at 16 |
| CAL_REPEAT[1:0] | in | 1, 2, 4 or 8 measurements per direction |
| READ_SEL[3:0] | in | readout select |
| COMP | in | comparator decision, 1 when TOP is above VCM |
| DATA[9:0], VALID | out | result, VALID high for one cycle |
| READY | out | calibration done |
| CAL_FAULT | out | a measurement or a correction code saturated |
| READ_DATA[9:0] | out | readout item selected by READ_SEL |
| SAMPLE, RESET, D[9:0], DD, CAL[4:0], LATCH | out | analog controls |

READ_SEL is four bits wide, one more than the three bits in the Ports section of the oursarcal architecture, because the readout has twelve items.

| READ_SEL | READ_DATA |
|---|---|
| 0 to 4 | terms e5 to e9 in sixteenths of a step, two's complement |
| 5 to 9 | residue sums D5 to D9 (sum of c_down - c_up over the repeats), two's complement |
| 10 | offset code c0 |
| 11 | base code B |

## Benches

| Bench | Kind | Figures |
|---|---|---|
| converter | command, `oursarcal.converter_bench` | worst_error_lsb, worst_term_error_lsb, supply_ua |
| converter_skewed | command, the same with `--skewed` | worst_error_lsb, worst_term_error_lsb, raw_error_lsb |
| comparator | deck | resolve_ns |
| comparator_noise | deck | input_noise_mv |
| comparator_offset | deck, 30 samples | offset_mv |
| preamp_bias | deck | tail_vsd_v, tail_current_ua |
| sampling | deck with `oursarcal.sampling` | tau_ns, thd_dbc |
| controller_bench, controller_reset, controller_gate | command, no corners | failures, unknown_outputs |

The converter bench runs the whole converter on transistors with the controller inside ngspice through d_cosim. VIN is fed through 200 ohm, VREF and VCM through 2 ohm and 1 nH. After calibration it converts the code centres of 51, 511, 512 and 972 and reads the readout items through READ_SEL. It compares each term with 1024 C_k / C_all - 2^k computed from the capacitors of the netlist, where C_k counts every capacitor between TOP and plate k. supply_ua adds the mean currents of VDD, VREF and VCM over the four conversions to the controller's current from OpenSTA, which reads the activity of a gate-level Icarus replay of the same cycles.

converter_skewed adds 3 Cu to C9 and 1 Cu to C6 in the bench and converts the code centres of 400, 511, 512 and 600 with CAL_EN high and then low. Those levels are where the added capacitors move the raw code most.

## Open items

Everything not yet built or met is listed with its reason in `signoff/pending`, which CI prints. The design review of the plan is kept in `doc/design_review.rst`, and the failures met during design in `doc/failures.rst`.
