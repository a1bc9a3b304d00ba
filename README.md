# oursarcal

oursarcal is a 10-bit, 1 MS/s successive-approximation ADC for SKY130 that measures and corrects its own capacitor mismatch at power-up. It samples a single-ended input of 0 to 1.2 V on the bottom plates of a binary cap_mim_m3_1 array, compares the top plate against VCM with a resistively loaded preamp and a StrongARM latch, and adds a 5-bit capacitive calibration DAC on the top plate. At start-up the controller measures each of the upper five capacitors against the sum of those below it, in both swap directions, and applies the resulting corrections to every conversion. The calibration DAC works in a fine mode, a step of about 0.14 LSB, which is the operating condition, or a coarse mode of twice that step for arrays that match worse.

```
 VIN ──[input switch, one per plate]──┐ bottom plates B9..B0, BD
            OPENED, HOLD              │   ┌────────────────────┐
 VREF ─[plate driver, one per plate]──┴──►│ main array 1024 Cu ├──┐ TOP ──[reset switch]── VCM
                                          └────────────────────┘  │
 VREF, VCM ─[cal driver]──►│ cal DAC 31 Cu ├─X─[bridge 12 Cu]─────┤
                                           X──[reset switch]── VCM
                                                                  │
                                         VCM ──►[preamp]─┬─[Cc]──►[StrongARM + SR]──► COMP
                                                   ▲   [equaliser]  ▲ storage to VCM on RESET
                            VREF ──►[bias loop: amplifier, PMOS, res string]   LATCH
  CLK, RST_N, CAL_* ──► sar_ctrl ──► SAMPLE, RESET, D[9:0], DD, CAL[4:0], FINE, LATCH
                                 ──► DATA[9:0], VALID, READY, CAL_FAULT, READ_DATA[9:0]
```

The comparator stores its own offset every time RESET is high: coupling capacitors sit between the preamp outputs and the latch inputs, and storage switches hold the latch side at VCM until RESET falls, so what is left is the latch's own offset divided by the preamp gain, the coupling ratio and the attenuation. An equaliser shorts the preamp outputs for a few nanoseconds after every fall of LATCH and clamps their difference, so each trial starts from balanced outputs and not from the saturated ones of the trial before. The plate drivers stay off until every input switch senses that it has opened, so the first trial cannot kick VIN. The capacitor array, the comparator's cells and the two reset switches are drawn by Magic scripts and simulated from their extractions; `layout/README.md` describes each. The array:

![the capacitor array](doc/cap_array_layout.png)

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the ports, the timing of a conversion and of the calibration, every row at every corner, the DC codes, DNL and INL before and after calibration in both modes, the spectrum, the supply current and the area. Unless a row says otherwise, each figure here comes from `signoff run signoff/oursarcal.toml` in `.ci/run` on a clean clone of commit ec8139d with an empty HOME (`.ci/run` took 35 min 43 s on 8 cores, 11,027 s of user CPU, and ended SIGNOFF OPEN with only the items of `signoff/pending` failing). The converter runs in fine mode. The capacitor array, the preamp, the equaliser, the coupling capacitors, the latch, the bias cell, the bias loop amplifier and both reset switches are simulated from Magic's extractions. The input switches, plate drivers and calibration drivers are simulated from their schematics with estimated wire loads, which is why signoff's own table still labels the runs "schematic". In the Run column, "extracted" means those drawn cells. The limits are the specification's; the project's own rows are marked *project*.

| Row | Limit | Result | Corner | Run |
|---|---|---|---|---|
| conversion_typical: worst error of the code centres 51, 511, 512 and 972 after calibration | at most 3 LSB | 0 LSB | tt | converter, extracted |
| conversion: the same at every corner | at most 3 LSB | 0 LSB at each corner (codes 51, 511, 512, 972) | tt, slow, fast | converter, extracted |
| correction_terms: five read terms against 1024 C_k / C_all - 2^k from the extracted netlist | at most 0.25 LSB | 0.086, 0.036, 0.069 LSB (at tt e9 to e5 read 0, +0.102, -0.187, -0.060, +0.043 against +0.044, +0.079, -0.101, -0.013, -0.017) | tt, and slow and fast as printed | converter, extracted |
| model_agreement: model against transistors on the four calibrated codes | at most 1 LSB | 0 LSB (offset code 15 at each corner in both) | tt, slow, fast | converter, extracted; model on the same extracted capacitances |
| model_dnl: calibrated DNL p95 of 200 instances, CAL_REPEAT = 8 | at most 0.6 LSB | 0.191, 0.186, 0.190 LSB (stretch 0.4 LSB met) | tt, slow, fast | model, block runs on the extracted comparator |
| model_sndr: median SNDR of 200 instances, -0.5 dBFS at 490.967 kHz, bin 2011 of 4096 | at least 55 dB | 60.26, 59.52, 59.99 dB (stretch 57 dB met) | tt, slow, fast | model, block runs on the extracted comparator |
| calibrated_dnl_below_raw (*project*): raw DNL p95 minus calibrated DNL p95 | at least 0 LSB | +0.124, +0.090, +0.178 LSB (raw 0.315, 0.277, 0.368 LSB) | tt, slow, fast | model |
| model_cal_fault (*project*): instances ending a fine calibration or a correction with CAL_FAULT | 0 | 0 of 200 at each corner | tt, slow, fast | model |
| older_set_dnl (*project*): calibrated DNL p95 in coarse mode at the older model set's unit sigma | at most 0.6 LSB | 0.420, 0.428, 0.408 LSB (raw 1.12, 1.15, 1.09 LSB; unit sigma 1.80 to 1.92%; no CAL_FAULT) | tt, slow, fast | model |
| fine_step (*project*): TOP's move per calibration code in fine mode | at most 0.15 LSB | 0.132, 0.133, 0.130 LSB | tt, slow, fast | cal_settling, extracted |
| cal_settling_coarse, cal_settling_fine (*project*): TOP 25 ns after the calibration code changes, in steps | at most 0.25 step | coarse 0.022, 0.005; fine 0.019, 0.010 | slow, fast | cal_settling, extracted |
| skewed_calibrated_error (*project*): 3 Cu added to C9, 1 Cu to C6 and 3 Cu to C5, coarse mode, levels 112, 511, 512, 912 | at most 1 LSB | 0 LSB | tt | converter_skewed, extracted |
| skewed_raw_error (*project*): the same levels with CAL_EN low | at least 3 LSB | 3 LSB (codes 109, 511, 513, 915) | tt | converter_skewed, extracted |
| skewed_terms (*project*) | at most 0.25 LSB | 0.122 LSB | tt | converter_skewed, extracted |
| fine_skewed_terms (*project*): 1 Cu added to C9 and to C7, fine mode | at most 0.125 LSB | 0.058 LSB | tt | converter_fine_skewed, extracted |
| fine_skewed_calibrated_error (*project*): levels 51, 511, 640, 972 of the same array | at most 1 LSB | 0 LSB | tt | converter_fine_skewed, extracted |
| supply_current: VDD, VREF and VCM over four conversions plus the controller | at most 420 uA | 277.6 uA (VDD 111.2, VREF 9.7, VCM 1.4, controller 155.2) | tt | converter, extracted; controller from OpenSTA on the routed netlist |
| input_kick_low (*project*): lowest VIN behind 200 ohm after each sampling instant | at least -0.1 V | 0.015 V (tt 0.025, slow 0.032) | fast | converter, extracted |
| input_kick_high (*project*): highest VIN after each sampling instant | at most 1.3 V | 1.152 V (tt 1.150, slow 1.145) | fast | converter, extracted |
| top_swing_low, top_swing_high (*project*): TOP during the conversions of 51 and 972 | 0 V to 1.22 V | 0.125 to 1.071 V (tt 0.137 to 1.069, fast 0.144 to 1.059) | slow | input_kick, extracted |
| dac_settling (*project*): TOP at each decision near the threshold against its settled value | at most 0.25 LSB | 0.016 LSB | slow | dac_settling, extracted |
| comparator_resolve: 0.5 LSB after a full-scale or a 256 LSB decision of the other sign | at most 31 ns | 14.22 ns at -40 C, 7.85 ns at 85 C | slow | comparator, extracted |
| comparator_noise: .noise estimate referred to the input, stored noise included | at most 0.4 mV rms | 0.178 mV at 27 C, 0.198 mV at 85 C | tt | comparator_noise, extracted |
| comparator_offset (stretch, reported): mean plus and minus 3 sigma of 30 fixed-seed samples | 3.5 mV | -0.731 to +0.678 mV | tt | comparator_offset, extracted |
| comparator_offset_window (*project*): offset left after storage, at every corner | at most 1.5 mV | mean plus and minus 3 sigma -0.731 to +0.678, -0.657 to +0.439, -0.923 to +1.016 mV (3 sigma 0.704, 0.548, 0.969 mV; the latch alone 5.23, 4.57, 6.24 mV at 3 sigma at its inputs) | tt, slow, fast | comparator_offset, extracted |
| comparator_systematic_offset (*project*): the offset that the layout adds, the mean over the samples | -0.33 to +0.33 mV | -0.026, -0.109, +0.046 mV | tt, slow, fast | comparator_offset, extracted |
| preamp_gain (*project*) | 8 to 15 | 12.53, 14.24, 11.12 | tt, slow, fast | preamp_bias, extracted |
| preamp_tail_headroom (*project*) | at least 0.15 V | 0.281 V | slow | preamp_bias, extracted |
| preamp_tail_current (*project*): 60% of the typical tail current | at least 45.3 uA | 69.3 uA | slow | preamp_bias, extracted |
| preamp_bias_supply (*project*): preamp, bias cell and loop amplifier | at most 120 uA | 96.4 uA | tt | preamp_bias, extracted |
| bias_loop_phase_margin (*project*) | at least 45 degrees | 69.2, 64.7, 72.7 degrees | tt, slow, fast | bias_loop, extracted |
| bias_startup (*project*): tail current 9 to 10 us after the supplies ramp from zero in 1 us, over its operating point | 0.99 to 1.01 | 1.000 at each corner | tt, slow, fast | bias_startup, extracted |
| sampling_time_constant (*project*): MSB plate, worst over 0 to 1.2 V | at most 0.5 ns | 0.157, 0.402, 0.079 ns | tt, slow, fast | sampling, extracted |
| sampling_distortion (*project*): -0.5 dBFS sine at 490 kHz behind 200 ohm | at most -65 dBc | -68.6, -66.0, -69.8 dBc | tt, slow, fast | sampling, extracted |
| unit_mismatch (*project*): sigma of 200 separate 1.5 um MIM units | at most 0.36% | 0.293, 0.266, 0.298% (three fixed-seed draws) | tt | unit_match, kit units |
| controller_bench, controller_reset | 0 | 0 failures, 0 unknown outputs | none | Icarus on the RTL |
| controller_gate | 0 | 0 failures | none | Icarus on the routed netlist |
| controller_route: detailed-route DRC and antenna violations | 0 | 0 | none | controller_flow, stock OpenROAD flow on sky130_fd_sc_hd |
| controller_setup_slow, controller_hold_slow | at least 0 ns | setup 3.10 ns, hold 0.48 ns | ss_n40C_1v60 | controller_flow |
| controller_setup_fast, controller_hold_fast | at least 0 ns | setup 5.20 ns, hold 0.17 ns | ff_100C_1v95 | controller_flow |
| array_weight_error (*project*, `signoff/cap_array.toml`): largest sum of the upper bit-weight errors over any subset | at most 2.8 LSB | 0.130 LSB | tt | array bench, extracted array |
| array_lower_sum_error (*project*, `signoff/cap_array.toml`): C4 to C0 with CD against 32 upper units | at most 0.2% | +0.024% | tt | array bench, extracted array |
| preamp_drawn_gain (*project*, `signoff/preamp.toml`): differential gain at VCM loaded by the coupling capacitors and the latch | 8 to 15 | 12.53, 14.15, 11.13 | tt, slow, fast | cell_preamp, extracted preamp |
| equaliser_pulse (*project*, `signoff/equaliser.toml`): time the preamp outputs are shorted after LATCH falls | 2 to 10 ns | 5.65, 8.03, 4.38 ns | tt, slow, fast | cell_equaliser, extracted equaliser |
| equaliser_residual (*project*, `signoff/equaliser.toml`): preamp output left at the next decision by a 256 LSB trial | at most 1 mV | 0.012, 0.002, 0.019 mV | tt, slow, fast | cell_equaliser, extracted equaliser |
| coupling_ratio_mismatch (*project*, `signoff/coupling_caps.toml`): difference of the two sides' coupling ratio | at most 0.01% | 0.00015% | tt, slow, fast (worst) | cell_coupling_caps, extracted capacitors |
| latch_resolve (*project*, `signoff/latch.toml`): 0.5 LSB after a full-scale decision of the other sign, latch alone | at most 15 ns | 5.76, 10.01, 4.00 ns | tt, slow, fast | cell_latch, extracted latch |
| bias_tail_current (*project*, `signoff/bias.toml`): tail current that the bias cell sets | at least 45.3 uA | 76.3, 69.3, 85.5 uA | tt, slow, fast | tail, extracted bias cell |
| bias_amp_phase_margin (*project*, `signoff/bias_amp.toml`): bias loop through the drawn amplifier | at least 45 degrees | 70.5, 66.1, 73.9 degrees | tt, slow, fast | loop, extracted amplifier |
| reset_top_injection (*project*, `signoff/reset_switch_top.toml`): step on TOP when RESET falls, at the input | at most 0.30 mV | 0.053, 0.002, 0.158 mV | tt, slow, fast | release, extracted switch |
| reset_x_injection (*project*, `signoff/reset_switch_x.toml`): step on X when RESET falls, at the input | at most 0.03 mV | 0.0022, 0.0009, 0.0097 mV | tt, slow, fast | release, extracted switch |

In the same run every drawn cell's own configuration ends SIGNOFF PASS: the kit's DRC finds no error, LVS matches the layout to the cell's schematic, and Magic extracts the cell with its wiring. DRC took 3 to 6 s a cell, LVS and extraction at most 3 s each. The planted faults are run in the same sign-offs: a flipped correction sign in the controller fails controller_bench, an inverted step select in the controller fails fine_skewed_terms, crossed latch inputs fail comparator_resolve, preamp loads of 8 um instead of 80 um in the schematic and the layout script alike fail model_sndr, a dropped via on one TOP stripe of the array fails the array's LVS, and a latch tail well merged with the PMOS well and storage switches on the latch's clear phase fail the latch's LVS. Preamp loads a quarter of their length are not caught, because the stored comparator's quieter latch keeps the SNDR above 55 dB, and that fault is a listed miss in `signoff/pending`.

The controller's current in the supply row comes from the routed netlist of `make flow`, which runs on every core. The release 1 controller routed the same way on four cores gives 155.7 uA, against the 138.0 uA of its one-core route in the release 1 CI, so the current follows the route more than the changes to the controller. The 30-sample offset can read low; `make offset90` runs 90 samples at each corner outside CI, and doc/crossings.rst records that run. The same document records `make crossings`, the blocks' short benches at four crossings of the specification's ranges.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys, OpenSTA (`sta`), OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Magic, netgen, KLayout, patch, Python 3.10 or newer with its venv module, and the `signoff` command, which judges every figure against the specification. The project needs `signoff`: only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`. Both commands below first check that these tools and the kit are there, and stop within seconds with the name of what is missing. They then make the Python environment in `build/venv` with numpy, scipy and pytest from PyPI, and run every Python step from it.

Run the converter at the typical corner (Python environment, netlists, controller build and flow, layouts and extractions, calibration and four conversions):

    make sim

It prints the four codes, their errors, the offset and base codes, the five read terms against the extracted array's, the model's codes on the same capacitances, the supply current, the lowest and highest VIN after sampling, then each row of the converter bench. The stock flow takes every core of the machine here, since nothing else runs. On a checkout with no build folder that held the drawn cells of commit fd93086, `make sim` took 7 min 54 s on 8 cores, from the Python environment to the converter's rows, of which the converter took 166 s. `make layout` alone, which draws every cell and extracts the preamp, takes about 6 s.

Run the tests and the whole sign-off, as CI does:

    make check

`.ci/run` installs make, patch and git where they are missing, prints `signoff/pending`, and runs `make check`. In the sign-off run the controller_flow bench takes the controller through the stock flow again on one core, beside the other benches. The clean-clone CI of commit ec8139d took 35 min 43 s on 8 cores and 11,027 s of user CPU, which would come to about 94 minutes on two cores; no 2-core machine was tried. That is above the 30 minutes that CI aims at. In it the converter's sign-off spent 1,217 s on its rows and 453 s on its faults, and the converter bench took 507, 494 and 517 s at tt, slow and fast against 6 minutes a corner, which `signoff/pending` lists with its history.

Other targets:

| Target | Does |
|---|---|
| `make flow` | takes the controller through the stock OpenROAD flow into `build/flow` on every core (`FLOW_CORES` sets another count); `make sim` and `make test` build it first |
| `make layout` | draws every drawn cell with Magic into `build/layout/CELL.gds`, and writes the preamp's extraction with its parallel fingers merged for the converter's configuration |
| `make layout_plot` | redraws `doc/CELL_layout.png` of every drawn cell |
| `make signoff-CELL` | runs the sign-off of one drawn cell's own configuration, `signoff/CELL.toml` |
| `make crossings` | the blocks' short benches at four crossings of the specification's ranges, outside CI |
| `make offset90` | comparator offset over 90 fixed-seed samples at tt, slow and fast, outside CI |
| `make plots RUN_NAME=...` | redraws the datasheet's DNL, INL and spectrum plots from the last model bench run at tt (needs matplotlib) |
| `make results_table RUN_NAME=...` | writes `doc/results.rst`, the datasheet's results table, from the last sign-off run |
| `make variants` | calibrated and raw DNL of the design variants in Design failures, from the last model bench runs; with `RUN_NAME` it also rewrites the records in `doc/attempts` |

## Design

| Block | Source | Function |
|---|---|---|
| input switch | `cells/input_switch.sch` | lvt transmission gate of L = 0.35 um, sized by its plate's units (instance parameter `units`); senses that it has opened and releases its plate's driver |
| plate driver | `cells/plate_driver.sch` | PMOS to VREF and NMOS to VSS, sized by its plate's units, held off until every input switch has opened |
| calibration driver | `cells/cal_driver.sch` | PMOS to VREF in coarse mode, NMOS to VCM in fine mode and NMOS to VSS, sized by its plate's units; each leg turns on only once the other two are off |
| reset switches | `cells/reset_switch_top.sch`, `cells/reset_switch_x.sch`; drawn by `layout/reset_switch_top.tcl` and `layout/reset_switch_x.tcl` | NMOS from TOP (16 um) or X (4 um) to VCM with a half-size dummy on one diffusion |
| capacitor array | `cells/cap_array.sch`, generated by `tools/draw_array_cells.py`; drawn by `layout/cap_array.tcl` | C9..C0 = 512..1 Cu, CD = 1 Cu, calibration DAC 16..1 Cu on X, 12 Cu bridge; common-centroid, 13,787 um2 with its dummy ring; every lower unit sits where its TOP stripe runs on past it, so it sees the same wiring as an upper unit |
| preamp | `cells/preamp.sch`; drawn by `layout/preamp.tcl` | pfet_01v8_lvt pair of 400 um / 1 um with bodies on VDD in a common centroid with dummies, res_high_po loads interdigitated with dummies, NMOS bleed sinks that carry a quarter of each side's current |
| equaliser | `cells/equaliser.sch`; drawn by `layout/equaliser.tcl` | transmission gate across the preamp outputs, closed for 4 to 8 ns after each LATCH fall by a one-shot timed by a res_high_po and a MIM capacitor, and two lvt NMOS diodes that clamp the outputs' difference |
| coupling capacitors | `cells/coupling_caps.sch`; drawn by `layout/coupling_caps.tcl` | four 7.5 um cap_mim_m3_1 units a side (0.47 pF) from the preamp outputs to the latch inputs, in a common centroid inside a dummy ring |
| latch | `cells/latch.sch`; drawn by `layout/latch.tcl` | StrongARM with 48 um lvt PMOS inputs in a common centroid and an SR latch, drawn symmetric, with the storage switches that hold its inputs at VCM while RESET is high |
| bias | `cells/bias.sch`; drawn by `layout/bias.tcl` | PMOS source into a res_high_po string of the loads' type, and the bias of the bleed sinks |
| bias loop amplifier | `cells/bias_amp.sch`; drawn by `layout/bias_amp.tcl` | lvt NMOS pair with a PMOS mirror and a res_high_po tail, which holds the top of the bias string at VREF |
| DAC | `spice/cdac.spice` | switches, drivers and array, with the wire from the array's edge to the preamp |
| comparator | `spice/comparator.spice` | bias loop, preamp, equaliser, coupling capacitors and latch, with estimated loads for the wires between them |
| converter | `spice/sar_adc.spice` | DAC and comparator |
| controller | `rtl/sar_ctrl.sv` | conversion frame, calibration, correction, readout |
| model | `oursarcal/model.py` | array network with unit mismatch and Cp, comparator offset and noise, sampling switch, the controller's calibration and correction, DNL, INL and SNDR |

The preamp's tail current is VREF across the bias string, so the load drop, a current times a resistor of the same type, follows VREF and not the supply. The bleed sinks take a quarter of each side's current past loads of 4/3 of a bias unit, which keeps that drop near 5/8 VREF and raises the gain by a quarter, to between 11.1 and 13.8 over the corners. The loop that sets the tail is judged by its phase margin and by a start-up run from zero at every corner.

The storage switches are driven by RESET directly, while the TOP reset switch takes RESET through two inverters, so the storage switches always open first and the sampling instant stays where the TOP switch opens.

The unit capacitor is a 1.5 um x 1.5 um cap_mim_m3_1 (about 5.45 fF). The coarse calibration step is 1024 C_bridge C_unit / (C_all C_X), where C_X is the whole capacitance on X, and the fine step is VCM / VREF of it. The converter bench computes them from the extracted array and the extracted X reset switch as 0.272 and 0.136 LSB at tt (C_all = 6.017 pF). The cal_settling bench measures 0.263 and 0.132 LSB on TOP, because the devices on TOP load the bridge as well (clean-clone CI of commit fd93086).

### Conversion frame

A conversion takes 16 cycles of the 16 MHz clock.

| Cycle | Action |
|---|---|
| 15, 0 to 2 | Track: SAMPLE and RESET high, CAL at 16, the comparator stores its offset |
| 3 (rising edge) | RESET falls, which is the sampling instant |
| 4 (rising edge) | SAMPLE falls with the first trial code (bit 9) and its calibration code |
| 5 to 14 | LATCH high in the second half of each cycle, deciding bits 9 to 0; the trials for bits 8 to 0 start at the rising edges of cycles 6 to 14 |
| 15 (rising edge) | Last decision captured, DATA and VALID registered |

The drivers wait about 14 ns for the input switches to open, so the first trial is applied a cycle ahead of its decision and settles as long as the later trials do.

### Calibration

After RST_N is released, and after the current conversion when CALIBRATE is pulsed, the controller makes one null measurement and then two residue measurements for each of C9 to C5. Each measurement takes 8 cycles, with RESET high for the first two. The first measurement of each capacitor, and a null that follows a conversion, hold RESET one cycle longer, because the plates have just moved and the comparator's stored offset needs that cycle to settle. A calibration therefore takes 93 cycles after reset and 94 after a conversion at one repeat. A 5-step search on the calibration code finds where TOP crosses the comparator threshold. A CALIBRATE pulse that arrives during a calibration is kept, and another calibration follows at once.

The null measurement gives the offset code c0. The residue searches start from the base B = 32 - c0, limited to 31. For bit k the up measurement switches Ck from VSS to VREF and the lower plates from VREF to VSS, and the down measurement does the reverse. The residue R_k = (c_down - c_up) / 2 is positive when Ck exceeds the sum below it. The terms are e9 = R9 / 2 and e_k = (R_k - e(k+1) - ... - e9) / 2, in calibration steps. A trial's calibration code is 16 - round(sum of e_k over its set upper bits), saturated to 0..31 with CAL_FAULT raised.

CAL_FINE selects the step. The controller takes it at the start of each calibration, with the null measurement, drives FINE to the calibration drivers from that taken bit only, and shows it at READ_SEL 12, because the terms are counted in steps of the mode they were measured in. A change of CAL_FINE therefore takes effect with the next calibration, and CALIBRATE starts one. The mode sets the reach of a correction and the window of the comparator's offset:

| Mode | CAL_FINE | Calibration plates | Step at tt | Reach of the terms | Offset window (15 steps at the input) |
|---|---|---|---|---|---|
| fine, the operating condition | high | VSS to VCM | 0.136 LSB | about -2.1 to +2.2 LSB | 2.39 mV |
| coarse | low | VSS to VREF | 0.272 LSB | about -4.1 to +4.4 LSB | 4.78 mV |

Coarse mode serves arrays that match worse than the combined models give, such as the older model set's 1.9% units, whose largest residues lie beyond the fine reach.

CAL_REPEAT sets 1, 2, 4 or 8 measurements per direction. The transistor benches run one measurement per direction, because ngspice devices make no noise in a transient, so a repeat returns the same code.

### Controller ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | 16 MHz clock |
| RST_N | in | asynchronous reset, active low; calibration starts when it is released |
| CALIBRATE | in | repeat the calibration after the current conversion |
| CAL_EN | in | high: corrections applied; low: calibration code held at 16 |
| CAL_FINE | in | high: fine step; low: coarse step; taken at the start of each calibration |
| CAL_REPEAT[1:0] | in | 1, 2, 4 or 8 measurements per direction |
| READ_SEL[3:0] | in | readout select |
| COMP | in | comparator decision, 1 when TOP is above VCM |
| DATA[9:0], VALID | out | result, VALID high for one cycle |
| READY | out | calibration done |
| CAL_FAULT | out | a measurement or a correction code saturated |
| READ_DATA[9:0] | out | readout item selected by READ_SEL |
| SAMPLE, RESET, D[9:0], DD, CAL[4:0], FINE, LATCH | out | analog controls; FINE is the taken step of the calibration drivers |

READ_SEL is four bits wide, one more than the three bits in the Ports section of the oursarcal architecture, because the readout has thirteen items.

| READ_SEL | READ_DATA |
|---|---|
| 0 to 4 | terms e5 to e9 in sixteenths of a step, two's complement |
| 5 to 9 | residue sums D5 to D9 (sum of c_down - c_up over the repeats), two's complement |
| 10 | offset code c0 |
| 11 | base code B |
| 12 | taken step, 1 for fine |

### Controller layout

`make flow` takes `rtl/sar_ctrl.sv` through the stock OpenROAD flow scripts on sky130_fd_sc_hd at 16 MHz, through routing and the final report, with `flow/config.mk` and `flow/constraint.sdc`. Timing is repaired at two Liberty corners, ss_n40C_1v60 for the converter's slow corner and ff_100C_1v95 for its fast one, with a 5% derate on every cell and net delay and a hold margin of 0.1 ns. The core is filled to 50%. The port budgets of the SDC are:

| Ports | Budget | Counted from |
|---|---|---|
| COMP | valid 14.22 ns after LATCH rises, may change at once | LATCH rising at the port |
| SAMPLE, RESET, D[9:0], DD, CAL[4:0], FINE | settled 25 ns before LATCH rises, held until 15 ns after | LATCH rising at the port |
| LATCH | enable settled 25 ns before the falling clock edge | CLK falling |
| RST_N, CALIBRATE, CAL_EN, CAL_FINE, CAL_REPEAT, READ_SEL | arrive within 20 ns, may change at the edge | mean clock arrival at the registers |
| DATA, VALID, READY, CAL_FAULT, READ_DATA | leave 20 ns for the user's logic | mean clock arrival at the registers |

RST_N is released in step with CLK, because the controller has no reset synchroniser. Every output drives 5 fF.

COMP is budgeted at 14.22 ns after LATCH rises, the comparator's resolve time for 0.5 LSB at the slow corner (comparator_resolve), so controller_setup_slow judges its real arrival. The controller forms the corrections of both outcomes of a trial from the registered code, and COMP only selects one of them. With this budget the controller_flow bench reports a worst setup slack of 3.10 ns at ss_n40C_1v60, on a path from the LATCH enable register, and 9.11 ns on the path from COMP. The settings and changes tried before are listed in Design failures, under Controller. The routed controller is 213.4 um square (45,520 um2) and holds 3,245 sky130_fd_sc_hd cells, 110 of them flip-flops.

## Benches

| Bench | Kind | Figures |
|---|---|---|
| converter | command, `oursarcal.converter_bench`, fine step | worst_error_lsb, worst_term_error_lsb, model_error_lsb, supply_ua, vin_min_v, vin_max_v |
| converter_skewed | command, the same with `--skewed`, coarse step | worst_error_lsb, worst_term_error_lsb, raw_error_lsb |
| converter_fine_skewed | command, the same with `--fine-skewed`, fine step | worst_error_lsb, worst_term_error_lsb |
| model | command, `oursarcal.model_bench`, with block runs of its own | in fine mode: dnl_p95_lsb, sndr_median_db, raw_dnl_p95_lsb, dnl_below_raw_lsb, inl_p95_lsb, cal_fault_count, the same at CAL_REPEAT = 1; the same in coarse mode with `_coarse`; older_set_dnl_p95_lsb, older_set_raw_dnl_p95_lsb, older_set_cal_fault_count at the older model set's unit sigma; and the parameters it measured |
| input_kick | deck, one conversion of 51 and one of 972 without calibration | vin_min_v, vin_max_v, top_min_v, top_max_v |
| cal_settling | deck, the calibration code stepped 16, 15, 16, 0, 31, 0 in each mode with RESET low | coarse_error_steps, fine_error_steps, coarse_step_lsb, fine_step_lsb |
| dac_settling | deck generated by `tools/write_dac_settling.py`, one conversion each of 256, 511, 767 and 972 with LATCH held low | near_error_lsb, first_trial_error_lsb, settle_error_lsb |
| comparator | deck, in the controller's frame | resolve_ns |
| comparator_noise | deck, with the stored kT/C and the preamp noise stored on the coupling capacitors | input_noise_mv |
| comparator_offset | command, `oursarcal.block_runs offset`, 30 fixed-seed samples at each corner | offset_mv, latch_offset_mv, attenuation |
| preamp_bias | deck | tail_vsd_v, tail_current_ua, preamp_gain, bias_supply_ua |
| bias_loop | deck, loop broken at the amplifier input | phase_margin_deg, loop_gain_db, unity_gain_mhz |
| bias_startup | deck, supplies ramped from zero in 1 us | startup_share, startup_tail_ua |
| sampling | deck with `oursarcal.sampling` | tau_ns, thd_dbc |
| unit_match | deck of 200 separate kit MIM units, typed out by `tools/write_unit_match.py`, three fixed-seed samples | unit_sigma_pct, unit_mean_ff |
| array (in `signoff/cap_array.toml`) | command, `oursarcal.array_bench` | worst subset sum of the upper bit-weight errors, the lower five bits' error against the upper units |
| cell_preamp, cell_coupling_caps, cell_latch, tail, loop, release (in each drawn cell's configuration) | decks `benches/cell_*.sp`, the cell extracted and the blocks around it from their schematics | preamp_gain, ratio_mismatch_pct, resolve_ns (with `oursarcal.latch_resolve`), tail_current_ua, phase_margin_deg, injection_in_mv |
| controller_bench, controller_reset, controller_gate | command, no corners | failures, unknown_outputs |
| controller_flow | command, `oursarcal.controller_flow`, no corners | route_violations, setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns |

The converter bench runs the whole converter on transistors with the controller inside ngspice through d_cosim. VIN is fed through 200 ohm, VREF and VCM through 2 ohm and 1 nH. After calibration it converts the code centres of 51, 511, 512 and 972 and reads the readout items through READ_SEL. It compares each term with 1024 C_k / C_all - 2^k computed from the capacitors of the netlist, where C_k counts every capacitor between TOP and plate k, and converts it with the calibration step computed from the same netlist. supply_ua adds the mean currents of VDD, VREF and VCM over the four conversions to the controller's current from OpenSTA, which reads the routed netlist with its parasitics and the activity of a gate-level Icarus replay of the same cycles. It also prints the lowest and highest VIN from each sampling instant to the end of its conversion, the run's time points and its simulation time.

The converter runs with a 5 ns step ceiling. `python3 -m oursarcal.converter_bench --tight` runs the same deck at reltol 1e-4 with a 0.2 ns ceiling and Gear integration, and `--compare A B` compares the codes, terms and decision levels of two run folders; in the comparison on the schematic array, TOP at a decision moved by at most 12 uV and codes and terms agreed at tt and fast; at slow, where identical schematic units leave some residue searches within 5 uV of the threshold, each step ceiling settled a different tie, one residue count or a quarter step (the comment beside the settings in `oursarcal/converter_bench.py`). That comparison has not been repeated on the extracted array.

dac_settling drives the converter's own DAC and comparator with the controller's frame from sources behind 100 ohm, with LATCH held low so that no kickback reaches TOP, and compares TOP 0.2 ns before each decision with TOP 1 ns before the end of that cycle. A settling error can turn a decision only when it exceeds the distance between the trial level and the input, so near_error_lsb, the figure of the project row dac_settling, takes the decisions whose trial lies within 16 LSB of the input, and settle_error_lsb gives the worst of all 40.

comparator_offset runs, for each sample, the model bench's AC attenuation deck on the converter's DAC and then a binary search of the input step that puts TOP on the threshold, with the offset stored while RESET is high. offset_mv is the offset at TOP divided by that attenuation. latch_offset_mv is the latch's own offset in the same sample, at its inputs, which the storage divides by the preamp gain and the coupling ratio.

The converter bench runs with CAL_FINE high, so its calibration, its terms and the model it is compared with use the fine step. It also reads the taken mode at READ_SEL 12 and fails when it differs from CAL_FINE.

converter_skewed adds 3 Cu to C9, 1 Cu to C6 and 3 Cu to C5 in the bench and converts the code centres of 112, 511, 512 and 912 with CAL_EN high and then low, in coarse mode, because its residues of up to 3 LSB lie beyond the fine reach. Those levels are where the added capacitors move the raw code most. converter_fine_skewed adds 1 Cu to C9 and 1 Cu to C7, which leaves residues of about 7 fine steps, and judges the read terms within 0.125 LSB: terms counted in coarse steps but read in fine ones would be off by about 0.35 LSB, which a code row within 1 LSB cannot see.

cal_settling steps the calibration code with RESET low, as a search does, and compares TOP 25 ns after each change with TOP at the end of that code, in steps of the mode. It measures each mode's step from TOP's move against a 64 LSB swing of D5 and D6 around VCM.

The model bench reads the array's capacitances from the extracted netlist and measures, at its corner, the attenuation at TOP with an AC run, the unit sigma and mean from 200 kit units, the comparator's input noise with .noise (an estimate, because ngspice's devices are silent in a transient, with the noise stored on the coupling capacitors added), its nominal offset and its offset sigma from 10 fixed-seed samples with the offset stored, and the input switch's time constant over the input range. The model then draws 200 fixed-seed instances (seed 1), calibrates each as the controller does at CAL_REPEAT = 8 and again at 1, in fine and in coarse mode, finds every code transition with CAL_EN high and low, and converts a -0.5 dBFS sine at 490.967 kHz, bin 2011 of a coherent 4096-sample record. An instance that ends with CAL_FAULT counts as failing DNL and INL. A block run of 200 kit units on the kit's older ngspice model set, with its mismatch sections at the bench's corner, gives that set's unit sigma, and the same 200 instances are calibrated with it in coarse mode. The converter bench runs the same model on its own extracted capacitances with the noise off and the comparator's nominal offset, and model_error_lsb is the largest difference from the transistors' codes.

controller_flow runs `flow/run_flow.sh` into its run folder and times the routed netlist with its SPEF in OpenSTA, one Liberty corner at a time, with `flow/constraint.sdc`. route_violations counts the detailed router's DRC violations and the antenna violations left after routing, because both are faults of the drawn layout. A flow step that fails or a report line that cannot be read prints a route_violations of 1000000 and slacks of -999 ns, and the bench exits with an error. `python3 -m oursarcal.controller_flow --no-flow --folder build/flow` reads the figures of an earlier run.

## Open items

Everything not met or not built is listed with its reason in `signoff/pending`, which CI prints. The planted fault of preamp loads a quarter of their length is a listed miss, the input switches, plate drivers and calibration drivers are not drawn yet, and the converter bench takes longer than 6 minutes a corner, which keeps CI above its 30-minute aim. `make crossings` holds every row at the four crossings of the specification's ranges. calibrated_dnl_below_raw is met in fine mode; in coarse mode the calibrated DNL stays at or above the raw one at tt and slow, which the model bench prints, and the records of the three coarse attempts are kept in `doc/attempts`. The design review of the plan is kept in `doc/design_review.rst`, the failures met during design in `doc/failures.rst`, the corner crossings and the 90-sample offset in `doc/crossings.rst`, and the layouts in `layout/README.md`.
