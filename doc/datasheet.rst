oursarcal datasheet
===================

oursarcal is a 10-bit, 1 MS/s successive-approximation ADC for SKY130 that measures and corrects its own capacitor mismatch at power-up. It samples a single-ended input of 0 V to VREF on the bottom plates of a binary array of 1.5 um cap_mim_m3_1 units, compares the top plate (TOP) with VCM through a resistively loaded preamp, coupling capacitors that store the comparator's offset, and a StrongARM latch, and corrects each trial through a 5-bit capacitive calibration DAC that is coupled to TOP by a 12-unit bridge. The controller is synthesisable SystemVerilog (``rtl/sar_ctrl.sv``).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply VDD
     - 1.62 V to 1.98 V, one supply for the analog blocks, the drivers and the controller
   * - Temperature
     - -40 C to 85 C
   * - VREF
     - 1.2 V, the full scale (1 LSB = 1.172 mV)
   * - VCM
     - 0.6 V
   * - Clock CLK
     - 16 MHz, 16 cycles a conversion, 1 MS/s
   * - Input VIN
     - 0 V to VREF, from a source of 200 ohm or less
   * - CAL_REPEAT
     - 8 measurements per residue direction (``CAL_REPEAT[1:0] = 3``), the condition of every model figure below unless it says otherwise
   * - CAL_FINE
     - High, the fine calibration step, the condition of every figure below unless it says otherwise

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - Supply and ground
   * - VREF
     - input
     - Plate driver high level and full scale
   * - VCM
     - input
     - Reset level of TOP and of the calibration node X, comparator reference, and the level at which the comparator stores its offset
   * - VIN
     - input
     - Analog input
   * - CLK
     - input
     - Conversion clock
   * - RST_N
     - input
     - Asynchronous reset, active low. The calibration starts when it is released.
   * - CALIBRATE
     - input
     - A pulse repeats the calibration after the current conversion, or after the current calibration if one is running
   * - CAL_EN
     - input
     - High: corrections applied. Low: the calibration code is held at 16 (raw conversion).
   * - CAL_FINE
     - input
     - High: fine calibration step. Low: coarse step. Taken at the start of each calibration.
   * - CAL_REPEAT[1:0]
     - input
     - 1, 2, 4 or 8 measurements per residue direction (0 to 3)
   * - READ_SEL[3:0]
     - input
     - Selects the readout item
   * - DATA[9:0], VALID
     - output
     - Result, with VALID high for one cycle
   * - READY
     - output
     - High once the calibration is done
   * - CAL_FAULT
     - output
     - A calibration search or a correction code saturated
   * - READ_DATA[9:0]
     - output
     - The item that READ_SEL selects

The analog core (``spice/sar_adc.spice``) and the controller connect through SAMPLE, RESET, D[9:0], DD, CAL[4:0], FINE, LATCH and COMP. Each of these lines drives a transistor gate in the analog blocks.

Conversion
----------

A conversion takes 16 clock cycles. The DAC settles in the first half of each trial cycle and the latch decides in the second half.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Action
   * - 15, 0 to 2
     - Tracking: SAMPLE and RESET high, calibration code at 16, the comparator stores its offset
   * - 3, rising edge
     - RESET falls, which is the sampling instant
   * - 4, rising edge
     - SAMPLE falls with the trial code of bit 9 and its calibration code
   * - 5 to 14
     - LATCH is high in the second half and decides bits 9 to 0. The rising edges of cycles 6 to 14 apply the trial codes of bits 8 to 0 with their calibration codes.
   * - 15, rising edge
     - DATA and VALID are registered and tracking restarts

The plate drivers wait about 14 ns after SAMPLE falls for the input switches to open, which is why the first trial is applied a cycle ahead of its decision.

Each trial's calibration code is 16 - round(S), where S is the sum of the correction terms of the upper bits set in the trial code, in calibration steps of about 0.136 LSB in fine mode or 0.272 LSB in coarse mode. The code is saturated to 0..31, and CAL_FAULT is raised when that happens. The comparator's offset is stored on its coupling capacitors every time RESET is high, so what appears as an offset of the transfer curve is the small remainder that the storage leaves and the charge that the TOP reset switch injects.

Calibration
-----------

After RST_N is released, and after the current conversion when CALIBRATE is pulsed, the controller makes one null measurement and then, for k = 9 down to 5, measures Ck against the sum of the capacitors below it in both swap directions. Each measurement takes 8 cycles, with RESET high for the first two, and each direction is repeated CAL_REPEAT times. The first measurement of each capacitor, and a null that follows a conversion, hold RESET for one more cycle, because the plates have just moved and the comparator's stored offset needs that cycle to settle. A CALIBRATE pulse that arrives during a calibration is kept, and another calibration follows at once.

.. list-table::
   :header-rows: 1

   * - CAL_REPEAT
     - Cycles after reset
     - Cycles after a conversion
     - Time at 16 MHz
   * - 1
     - 93
     - 94
     - 5.8 us
   * - 8
     - 653
     - 654
     - 40.8 us

CAL_FINE sets the swing of the calibration plates, and with it the step. The controller takes it at the start of each calibration, drives the calibration drivers from that taken bit only, and shows it at READ_SEL 12, because the terms are counted in steps of the mode they were measured in. To change the mode, set CAL_FINE and pulse CALIBRATE. Fine mode is the operating condition of every figure below unless a figure says otherwise.

.. list-table::
   :header-rows: 1

   * - Mode
     - CAL_FINE
     - Calibration plates
     - Step at tt
     - Reach of a correction
     - Offset window at the input
   * - Fine
     - high
     - VSS to VCM
     - 0.136 LSB
     - -2.1 to +2.2 LSB
     - 2.39 mV
   * - Coarse
     - low
     - VSS to VREF
     - 0.272 LSB
     - -4.1 to +4.4 LSB
     - 4.78 mV

The steps are computed from the extracted array and the extracted X reset switch. The cal_settling bench measures 0.132 and 0.263 LSB on TOP at tt. Coarse mode serves arrays whose residues lie beyond the fine reach, such as units that match like the kit's older model set (Linearity).

READY rises when the calibration ends. The null measurement gives the offset code c0, and the residue searches start from the base code 32 - c0 (31 when c0 is 0), which centres them whatever the offset. CAL_FAULT is set when a search ends at 0 or 31 or a correction saturates, and is cleared by the next calibration. The correction terms are e9 = R9 / 2 and e_k = (R_k - e(k+1) - ... - e9) / 2, with R_k the residue in steps. The five lower bits are not corrected.

.. list-table::
   :header-rows: 1

   * - READ_SEL
     - READ_DATA
   * - 0 to 4
     - Terms e5 to e9 in 1/16 step, two's complement
   * - 5 to 9
     - Residue sums of C5 to C9 (sum of c_down - c_up), two's complement
   * - 10
     - Offset code c0
   * - 11
     - Base code
   * - 12
     - Taken mode, 1 for fine

You can read the terms at any time while READY is high. A term in LSB is its reading divided by 16 and multiplied by the calibration step.

Start-up
--------

Hold RST_N low while the supplies, VREF, VCM and CLK come up, and for at least 8 us after VDD, VREF and VCM reach their final values, so that the comparator's bias loop has settled. The bias_startup bench finds the preamp's tail current at its operating point 8 to 9 us after a 1 us ramp from zero ends, at every corner. An earlier release can end the calibration with CAL_FAULT set. Release RST_N in step with CLK, at most 20 ns after a rising edge, because the controller has no reset synchroniser. The calibration starts at once, and READY rises when it ends. DATA is valid on every VALID pulse after that. Pulse CALIBRATE to measure the array again, for example after a large change of temperature or supply. The new terms apply from the first conversion after READY rises again. Change CAL_EN only between conversions, so that every trial of a conversion uses the same setting.

Corners
-------

Every figure below comes from one of three corners of process, supply and temperature. VREF is 1.2 V and VCM 0.6 V at each.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast
     - ff
     - 1.98 V
     - 85 C
     - low

Results
-------

The table holds every row of the specification and the project's own rows, with the worst figure at each corner. A row that the specification names at one corner only is left empty at the others. The column "From" says what was simulated: the Python model, the transistors, a block alone, or the routed controller. The capacitor array, the preamp, the preamp output equaliser, the coupling capacitors, the latch, the bias cell, the bias loop amplifier and both reset switches are drawn, and every figure simulates them from their extractions, with estimated loads for the wires between them. The input switches, plate drivers and calibration drivers are simulated from their schematics with estimated wire loads.

.. include:: results.rst

The stretch rows are printed and gate nothing. Both are met at every corner in fine mode.

DC levels
---------

The converter bench calibrates the whole converter on transistors and then converts four DC levels at the centres of their codes, applied through 200 ohm. The controller runs inside ngspice through d_cosim. The model, run on the same capacitances with the noise off and the comparator's nominal offset, gives the same codes and the same offset code at every corner (model_agreement).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 51
     - Code 511
     - Code 512
     - Code 972
     - Offset code
     - Base code
     - Step
     - C_all
   * - tt
     - 51
     - 511
     - 512
     - 972
     - 15
     - 17
     - 0.136 LSB
     - 6.017 pF
   * - slow
     - 51
     - 511
     - 512
     - 972
     - 15
     - 17
     - 0.137 LSB
     - 7.394 pF
   * - fast
     - 51
     - 511
     - 512
     - 972
     - 15
     - 17
     - 0.135 LSB
     - 4.848 pF

Source: converter bench in fine mode in the clean-clone CI of commit 8b777d8, transistors with the drawn cells extracted. The step and C_all are computed from the extracted netlist at each corner.

The correction terms read through READ_DATA, converted to LSB with the step, are compared below with the terms that the extracted capacitances give (1024 C_k / C_all - 2^k). The correction_terms row judges them at tt.

.. list-table::
   :header-rows: 1

   * - Term
     - tt, read
     - tt, netlist
     - slow, read
     - slow, netlist
     - fast, read
     - fast, netlist
   * - e9
     - +0.000
     - +0.044
     - +0.000
     - +0.036
     - +0.034
     - +0.055
   * - e8
     - +0.102
     - +0.079
     - +0.034
     - +0.064
     - +0.152
     - +0.098
   * - e7
     - -0.187
     - -0.101
     - -0.085
     - -0.082
     - -0.194
     - -0.125
   * - e6
     - -0.059
     - -0.013
     - -0.043
     - -0.011
     - -0.059
     - -0.016
   * - e5
     - +0.043
     - -0.017
     - -0.017
     - -0.014
     - -0.034
     - -0.021

Terms are in LSB. Source: the same converter bench runs. READ_DATA resolves a term to 1/16 of a step (0.009 LSB in fine mode), but each residue is found to a whole step. The transistor benches measure once per direction, because ngspice's devices make no noise in a transient and a repeat would return the same code. Every read term is within 0.086 LSB of its netlist value, less than one fine step.

Linearity before and after calibration
--------------------------------------

The model bench simulates the blocks at each corner (unit capacitor sigma, attenuation, calibration step, comparator offset and noise, input switch time constant), builds 200 fixed-seed converters (seed 1) around the extracted array, calibrates each as ``rtl/sar_ctrl.sv`` does in both modes, and finds every code transition with CAL_EN high and low. DNL and INL are the worst over the codes of each instance, and the table gives the value that 95% of instances stay at or below. An instance with CAL_FAULT counts as failing. The SNDR is the median over the instances for a -0.5 dBFS sine at 490.967 kHz, bin 2011 of a coherent 4096-sample record at 1 MS/s.

.. list-table::
   :header-rows: 1

   * - Figure, p95 of 200 instances
     - tt
     - slow
     - fast
   * - DNL, raw (CAL_EN low)
     - 0.315
     - 0.277
     - 0.368
   * - DNL, fine, CAL_REPEAT = 8
     - 0.191
     - 0.186
     - 0.190
   * - DNL, fine, CAL_REPEAT = 1
     - 0.336
     - 0.333
     - 0.335
   * - DNL, coarse, CAL_REPEAT = 8
     - 0.326
     - 0.319
     - 0.336
   * - DNL, coarse, CAL_REPEAT = 1
     - 0.462
     - 0.480
     - 0.505
   * - INL, raw
     - 0.206
     - 0.179
     - 0.240
   * - INL, fine, CAL_REPEAT = 8
     - 0.140
     - 0.142
     - 0.146
   * - INL, fine, CAL_REPEAT = 1
     - 0.251
     - 0.264
     - 0.271
   * - INL, coarse, CAL_REPEAT = 8
     - 0.212
     - 0.230
     - 0.222
   * - INL, coarse, CAL_REPEAT = 1
     - 0.350
     - 0.365
     - 0.374
   * - SNDR median, raw
     - 60.15 dB
     - 59.47 dB
     - 59.82 dB
   * - SNDR median, fine, CAL_REPEAT = 8
     - 60.26 dB
     - 59.52 dB
     - 59.99 dB
   * - SNDR median, fine, CAL_REPEAT = 1
     - 60.16 dB
     - 59.42 dB
     - 59.88 dB
   * - SNDR median, coarse, CAL_REPEAT = 8
     - 60.13 dB
     - 59.44 dB
     - 59.84 dB
   * - SNDR median, coarse, CAL_REPEAT = 1
     - 60.00 dB
     - 59.27 dB
     - 59.69 dB
   * - Instances with CAL_FAULT, every mode and repeat
     - 0
     - 0
     - 0

DNL and INL are in LSB. Source: model bench in the clean-clone CI of commit 8b777d8, whose block runs simulate the extracted comparator.

The same 200 instances were also built with the unit sigma of the kit's older ngspice model set, which the model bench measures in a block run of 200 kit units on that set at each corner, and calibrated in coarse mode, because their largest residues lie beyond the fine reach.

.. list-table::
   :header-rows: 1

   * - Older model set, p95 of 200 instances
     - tt
     - slow
     - fast
   * - Unit capacitor sigma
     - 1.857%
     - 1.916%
     - 1.801%
   * - DNL, raw
     - 1.116
     - 1.148
     - 1.087
   * - DNL, coarse, CAL_REPEAT = 8
     - 0.420
     - 0.428
     - 0.408
   * - Instances with CAL_FAULT
     - 0
     - 0
     - 0

The raw array misses the specification's 0.6 LSB at that matching, and the calibrated one meets it (older_set_dnl). Source: the same model bench runs. The model bench's block runs gave these parameters at the kit's combined models.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - Unit capacitor sigma
     - 0.293%
     - 0.277%
     - 0.311%
   * - Attenuation a at TOP
     - 0.837
     - 0.857
     - 0.807
   * - Calibration step, fine and coarse
     - 0.136 and 0.272 LSB
     - 0.137 and 0.273 LSB
     - 0.135 and 0.270 LSB
   * - Offset window, fine and coarse (15 steps at the input)
     - 2.39 and 4.78 mV
     - 2.40 and 4.80 mV
     - 2.38 and 4.75 mV
   * - Comparator offset at the input after storage, nominal
     - +0.017 mV
     - -0.067 mV
     - +0.074 mV
   * - Comparator offset sigma at the input after storage, 10 fixed-seed samples
     - 0.167 mV
     - 0.140 mV
     - 0.208 mV
   * - Comparator noise at the input (.noise estimate, stored noise included)
     - 0.178 mV
     - 0.200 mV
     - 0.204 mV
   * - Input switch time constant, worst
     - 0.157 ns
     - 0.402 ns
     - 0.079 ns

The plot shows the instance at the median calibrated DNL at tt in fine mode. The calibration moves the 32-code boundaries of the upper five bits, and the lower five bits keep their raw errors.

.. image:: model_linearity.png

.. image:: model_spectrum.png

``tools/plot_model.py`` draws both plots from a model bench run and prints the run's name on them.

Supply current
--------------

The converter bench averages the currents of VDD, VREF and VCM over its four conversions. The controller's current comes from OpenSTA on the routed netlist with its parasitics, with the switching activity of a gate-level replay of the same 174 cycles. supply_current is judged at tt only.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD, analog
     - VREF
     - VCM
     - Controller
     - Total
   * - tt
     - 111.2 uA
     - 9.7 uA
     - 1.4 uA
     - 155.2 uA
     - 277.6 uA
   * - slow
     - 98.6 uA
     - 10.8 uA
     - 2.0 uA
     - 157.1 uA
     - 268.5 uA
   * - fast
     - 133.7 uA
     - 8.8 uA
     - 1.1 uA
     - 161.1 uA
     - 304.7 uA

Source: converter bench in fine mode in the clean-clone CI of commit ec8139d. OpenSTA reads the controller with the tt_025C_1v80 Liberty file at every corner, so the controller's figure changes with the activity of each corner's run and not with its process, supply or temperature.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Contents
   * - Capacitor array
     - 106.8 um x 129.2 um, 13,787 um2
     - 1,067 active and 154 dummy cap_mim_m3_1 units of 1.5 um
   * - Controller
     - 213.4 um x 213.4 um, 45,520 um2
     - 3,245 sky130_fd_sc_hd cells in the routed netlist, 110 of them flip-flops, 25,934 um2 of cells
   * - Preamp
     - 43.5 um x 167.6 um, 7,297 um2
     - input pair of 16 fingers of 50 um in a common centroid with 4 dummies, tail of 8 fingers, loads of 2 x 40 um a side with 2 dummies, bleed sinks
   * - Preamp output equaliser
     - 15.2 um x 13.9 um, 211 um2
     - transmission gate and two lvt clamp diodes on the preamp outputs, one-shot of a res_high_po of 4 segments and a MIM capacitor, NOR and three inverters
   * - Coupling capacitors
     - 41.8 um x 25.7 um, 1,074 um2
     - 8 cap_mim_m3_1 units of 7.5 um in a common centroid, 16 dummies
   * - Latch
     - 34.2 um x 31.0 um, 1,060 um2
     - StrongARM, NOR latch and storage switches, input pair of 8 fingers of 12 um with 2 dummies
   * - Bias cell
     - 24.2 um x 65.7 um, 1,588 um2
     - mirror of 10 fingers with 2 dummies, string of 4 res_high_po segments with 2 dummies
   * - Bias loop amplifier
     - 33.7 um x 26.3 um, 887 um2
     - pair, mirror and a 600 um res_high_po tail in 30 segments
   * - Reset switches
     - 20.4 um x 19.2 um (TOP) and 16.0 um x 11.2 um (X), 392 and 180 um2
     - switch and dummy on one diffusion, three inverters
   * - Input switches, plate drivers and calibration drivers
     - not drawn
     -

Source: the areas that each drawn cell's sign-off prints, in the clean-clone CI of commit 8b777d8, and the controller from ``make flow`` in that of commit ec8139d.

.. image:: cap_array_layout.png

``tools/plot_layout.py`` draws each cell's plot from the GDS that ``make layout`` writes. The plots of the comparator's cells and the reset switches are in ``layout/README.md``.

Limitations
-----------

The calibration corrects the weights of C9 to C5 only, and the lower five bits keep their raw errors. In fine mode the calibrated DNL p95 is 0.186 to 0.191 LSB against a raw 0.277 to 0.368 LSB. Coarse mode rounds each correction to a step of 0.27 LSB, which on the combined models' matching leaves the calibrated DNL p95 (0.319 to 0.336 LSB) near the raw one. Use coarse mode only where the residues exceed the fine reach of about -2.1 to +2.2 LSB, such as the older model set's matching, or where the comparator's offset exceeds the fine window of 2.4 mV.

Use CAL_REPEAT = 8. With one measurement per direction, comparator noise raises the calibrated DNL p95 to as much as 0.336 LSB in fine mode and 0.505 LSB in coarse mode.

The comparator stores its offset while RESET is high, and what is left shifts the transfer curve. Its 3 sigma about the mean at the input is 0.704, 0.548 and 0.969 mV at tt, slow and fast, about means of -0.026, -0.109 and +0.046 mV (comparator_offset, 30 samples in the clean-clone CI of commit 8b777d8), so the mean plus and minus 3 sigma lies between -0.923 and +1.016 mV at fast. The means are the offset that the drawn layout adds, since mismatch gives none. The charge that the TOP reset switch injects adds to it. The offset code (READ_SEL = 10) tells you its sign and size in steps.

The comparator noise is an estimate from .noise, because ngspice's devices make no noise in a transient.
