Design review
=============

The plan of oursarcal was reviewed before design by reviewers who had no part in it, working from the specification and the plan alone. They worked concrete cases through the plan by hand and with short numerical scripts, and reported only faults they could show. The plan was then fixed. Rows 1 to 10 are the findings of that review. Rows 11 to 17 come from the review after the first converter, which read its netlists, benches and CI results against the plan, and rows 18 and 19 from a second reading of the plan and the specification with no simulation. Every case in rows 11 to 19 held for the plan as written.

Rows 20 to 24 come from the review of the plan's second release and of the blocks that changed in the first (the VREF-referred bias loop, the lvt latch inputs, the drivers released once every input switch has opened, and the 0.28 LSB step of the extracted array). Rows 25 and 26 come from reading the waveforms and the model of the first release's clean-clone CI. Rows 27 to 33 come from a second independent review of the same changes and plan, by a reviewer who had no part in either. It ran ngspice on the kit's combined models (a plate driver leg, a reset switch's leakage, and a stand-in preamp sized to the plan for rows 30 and 31), numpy draws of the array, and hand calculation. Row 34 is a fault of the plan found while the controller was written. Row 35 is a fault of the drawn comparator, and row 36 one of the controller's constraints. The table keeps one row per finding with the test or run that covers it today.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Corrections referred to the lower five bits weight the residue of C5 by 16 in the sum over the upper bits. One step of error on R5 moves code 972 by 4 LSB, and 12 to 18% of behavioural arrays exceed 3 LSB.
     - Blocks conversion, model_dnl, model_agreement
     - Terms in the Lee and Hodges form, referred to the whole array (e9 = R9/2, e_k = (R_k - sum of higher terms)/2)
     - Controller testbench case with known weights (``tb/``); converter at tt, slow and fast on the extracted array; converter_skewed at tt; model_dnl at tt, slow and fast; the model's calibration checked against the controller's readout and codes (``tests/test_model.py``)
   * - 2
     - A residue taken as the difference of two quantised codes errs by up to one step (0.27 LSB), above the 0.25 LSB row. Repeats add nothing in a silent transient.
     - Blocks correction_terms
     - Each residue is measured in both swap directions, R = (c_down - c_up)/2, which cancels the offset and halves the error. Transistor benches run one repeat.
     - correction_terms (converter bench); converter_skewed term row
   * - 3
     - The SAR settles where its code cancels the swap, so "residue minus offset code" has the wrong sign. With C9 0.3 LSB high the trial code becomes 17 and doubles the MSB error.
     - Blocks correction_terms
     - Signs fixed: a higher code raises TOP, R_k is positive when Ck exceeds the sum below it, and the trial code is 16 minus the terms
     - converter_skewed (C9 + 3 Cu must read a positive e9); controller testbench case
   * - 4
     - With identical schematic units every term is zero, so conversion_typical passes with the calibration removed, flipped or doubled.
     - Blocks showing the technique
     - converter_skewed adds kit capacitors to C9 (3 Cu), C6 (1 Cu) and C5 (3 Cu) in the bench, runs with CAL_EN high and then low
     - converter_skewed rows; the planted controller fault (flipped correction sign) fails the controller testbench and skewed_calibrated_error
   * - 5
     - A regular-Vt PMOS pair cannot be biased at VCM = 0.6 V at ss, -40 C. Its source would sit above the 1.62 V supply.
     - Blocks comparator_resolve and conversion at slow
     - pfet_01v8_lvt pair, PMOS-input StrongARM with lvt inputs, tail current set from VREF (row 13)
     - preamp_bias project rows (tail Vsd, tail current at slow); comparator_resolve at both temperature ends
   * - 6
     - A regular-Vt transmission gate has a dead band near VIN = 0.9 V at ss, -40 C, 1.62 V, giving 5 to 21 ns on the MSB plate.
     - Blocks model_sndr at slow
     - lvt devices sized for a time constant below 0.5 ns over the whole input range
     - sampling bench project rows at every corner; model_sndr at tt, slow and fast, whose sine is held through the sampling bench's time constants
   * - 7
     - The offset coefficient applies to each device, so the pair gives sqrt(2) times it. Sized per pair, 3 sigma passes the +4.04 LSB side of the calibration range.
     - Costs margin
     - Offset budget per device, at least 150 um2 per input device, unit raised to 1.5 um, null measurement centres the residue search
     - comparator_offset (30 samples)
   * - 8
     - The range budget left out the sum of terms over the set bits of a conversion.
     - Costs margin
     - Budget on the largest residue plus the largest subset sum of terms. CAL_FAULT is raised on any saturation.
     - Controller testbench saturation case; the model bench's cal_fault_count, with every faulted instance counted as failing model_dnl
   * - 9
     - The plan's CI allowance of 45 minutes exceeded the specification's aim of 30, and its run sequence came to 60 to 83 minutes.
     - Breaks the CI aim
     - 30 minutes, one repeat in transistor runs, faults aimed at short benches
     - CI wall time, recorded with each change. The clean-clone CI of commit f4aaf50 took 24 min 56 s on 8 cores (5,000 s of user CPU), with the stock flow on every core in ``make flow`` and on one core in controller_flow (row 33).
   * - 10
     - The model's comparator noise dithers the residues into quarter steps while silent transistors give whole steps, so model and transistors disagree.
     - Blocks model_agreement
     - The agreement run of the model uses no noise and the corner's nominal offset
     - model_agreement at tt, slow and fast (converter bench)
   * - 11
     - The kit ships two model sets. The older one gives 2.8 %um / sqrt(W L) for a MIM instance (1.96% for a 1.5 um unit), the combined set that is simulated 0.47 %um / sqrt(W L) (0.29%). A budget read from the wrong set is six times off.
     - Blocks the model's parameters if taken from the wrong set
     - The combined set is named as the reference. unit_match measures 200 separate units with mismatch on at every corner, and the model takes its sigma from there.
     - unit_mismatch row (unit_match, three draws at tt, slow and fast, at most 0.36%)
   * - 12
     - Comparator noise of 0.30 mV is about one calibration step. With one measurement per direction the calibrated DNL p95 is 0.56 LSB over 200 instances, close to the 0.6 LSB limit.
     - Costs the model_dnl margin
     - CAL_REPEAT = 8 is the operating condition of the model rows and the datasheet. The comparator noise is now 0.20 to 0.26 mV (row 13).
     - model_dnl at CAL_REPEAT = 8 at tt, slow and fast; the model bench also prints the figures at CAL_REPEAT = 1 (0.705 LSB at fast, Design failures, Model)
   * - 13
     - The base code stays within 1..31 only while the offset is within 15 steps (4.6 mV). The preamp gain was 7.6 at tt, 6.6 at slow and 3.2 at fast, because its load drop followed the supply, so the latch's offset and noise were referred to the input 2.4 times larger at fast.
     - Costs CAL_FAULT yield
     - The tail current is set by a loop that holds four load-unit resistors at VREF, so the load drop is a resistor ratio times VREF. The pair bodies sit on VDD so that the pair stays in saturation at fast. The loop has its stability and start-up rows.
     - preamp_gain (8 to 15 at every corner), bias_loop_phase_margin, bias_startup, preamp_tail_headroom and preamp_tail_current at slow, comparator_offset_window (30 samples, 3 sigma at most 4.6 mV at every corner), 90 samples once in ``make offset90`` (Corner crossings)
   * - 14
     - VIN behind 200 ohm reached -0.33 V at fast about 2 ns after the first trial. Once RESET opens, TOP floats, so the whole channel charge of the input switches left through the source as their gates fell in about 1 ns, and the drivers started while the NMOS switches still conducted.
     - Harms the driving source, forward-biases the switch diffusions
     - Each input switch ramps its gates through a current limiter sized to its plate. The switches share a sense node that rises only when every NMOS gate is below threshold, and that releases all drivers together.
     - input_kick bench (one conversion at each end of the range); input_kick_low and input_kick_high from the converter at every corner; top_swing_low and top_swing_high
   * - 15
     - The converter bench took 739 to 974 s a corner against 6 minutes, with about 700 MOS devices in 64 switch and driver slices, and a fault reran the 974 s converter_skewed.
     - Breaks the CI aim, threatens landing on a small machine
     - One switch and one driver per plate, sized by an instance parameter, and a 5 ns step ceiling checked against a tight-tolerance run. The flipped-correction fault is aimed at the controller testbench.
     - converter and converter_skewed run times in the CI log (``simulation_s``), CI wall and CPU time in each closing note
   * - 16
     - 3 Cu on C9 and 1 Cu on C6 moved the raw codes by 2 LSB, exactly the row's limit, and a flipped correction differed from a right one by a few codes.
     - Weakens the showing of the technique
     - 3 Cu added on C5, levels 112, 511, 512 and 912, where the skew moves the raw code most. skewed_raw_error now needs at least 3 LSB.
     - skewed_raw_error, skewed_calibrated_error, skewed_terms
   * - 17
     - model_agreement has no figure until the model exists, so ``make sim`` exits with an error after printing the codes.
     - First command fails
     - The agreement figure comes with the model
     - ``make sim``, whose converter bench prints model_error_lsb
   * - 18
     - At 0.29% units the raw DNL p95 is 0.19 LSB, and a correction rounded to one step of about 0.26 LSB makes it 0.28 LSB (CAL_REPEAT = 8, behavioural). model_dnl passes even with every term at zero. A finer step needs a smaller comparator offset.
     - The calibration costs DNL on random mismatch, though every limit holds
     - The comparator stores its offset (row 21), which lets a fine step of about 0.137 LSB fit its window, and the lower bits are wired equal to the upper ones. A project row requires the calibrated DNL p95 to be below the raw one over the same 200 instances on the extracted array, in fine mode. The coarse step, kept for arrays that match worse, still costs DNL on random mismatch at tt and slow.
     - calibrated_dnl_below_raw and model_cal_fault (model bench at tt, slow and fast, fine mode); the coarse figures printed beside them; the records of the three coarse attempts in ``doc/attempts`` (Design failures, Model)
   * - 19
     - An offset of -4.2 LSB puts the null code at 0, so the base 32 - c0 = 32 wraps to 0. Every residue then reads 0 and the part runs uncorrected.
     - Silently disables the calibration
     - The base is limited to 31
     - Controller testbench case at -4.2 LSB offset with non-zero residues
   * - 20
     - The release 1 plate driver cannot swing a calibration plate to VCM. Its regular-Vt PMOS high leg has 0.6 V of Vsg with the body on VDD, so a 100 fF plate is still near 0 V 25 ns after D rises at tt and slow.
     - Blocks the fine step at every corner
     - The calibration driver has an NMOS leg to VCM for fine mode beside the PMOS leg to VREF, selected by FINE (row 28)
     - cal_settling_fine and cal_settling_coarse (a quarter of a step within 25 ns at slow and fast), fine_step (at most 0.15 LSB); converter in fine mode at every corner with correction_terms
   * - 21
     - An offset of 1.0 mV at 3 sigma is out of reach with the release 1 latch behind coupling capacitors. The latch alone has 3.3 to 4.1 mV sigma, and through the preamp gain, the coupling ratio and the attenuation that leaves 1.2 to 1.7 mV at 3 sigma at the input.
     - Blocks the plan's offset row
     - Offset storage on coupling capacitors of 0.47 pF a side, with a budget of 1.5 mV at 3 sigma at every corner. The preamp gain is raised by a quarter with bleed sinks and the latch pair is three times larger (48/1 um), because the preamp is at its headroom at fast and larger coupling capacitors settle too slowly in a calibration reset (Design failures, Comparator offset storage)
     - comparator_offset_window (30 fixed-seed samples at tt, slow and fast, referred with the attenuation measured at each corner, with the latch's own offset printed beside it); ``make offset90``; the model bench's offset block runs and its CAL_FAULT count
   * - 22
     - A skew inside the fine reach cannot tell a working calibration from a half-working one, because the raw error of a level is the sum of its terms, at most 2.2 LSB in fine mode, and terms applied at half weight stay inside a 1 LSB code row.
     - Weakens the only transistor proof of the operating mode
     - A fine skew (1 Cu on C9 and on C7, residues of about 7 fine steps) judged on the read terms within 0.125 LSB, and the coarse skew kept (row 27)
     - fine_skewed_terms and fine_skewed_calibrated_error (converter_fine_skewed at tt); the planted fault of an inverted step select fails fine_skewed_terms
   * - 23
     - A CALIBRATE pulse during a calibration is lost, because the request is kept only while converting.
     - Silent wrong mode once CAL_FINE exists
     - The request is kept in both phases, and a calibration that ends with one pending starts the next at once
     - Controller testbench cases: CALIBRATE during the start-up calibration, during a requested calibration and on its last edge (Design failures, Controller)
   * - 24
     - The fine reach was checked against the subset sum of terms, not against the largest residue, which at the older model set's 1.96% units reaches 2.04 LSB (p99.9) against a fine reach of 2.11 LSB.
     - Costs CAL_FAULT yield
     - The older set's case runs in coarse mode
     - older_set_dnl (model bench at tt, slow and fast: the older set's unit sigma from a block run of 200 kit units, the same 200 instances in coarse mode, with the raw DNL and CAL_FAULT count printed)
   * - 25
     - The first trial is not settled at its decision at slow, because SAMPLE falls with it and the drivers wait about 14 ns for the input switches to open.
     - Costs DNL at the mid-scale transition at slow, which the model does not see
     - RESET falls a cycle earlier, and SAMPLE falls with the first trial code a cycle before its decision, so the first trial has more settling time than the others
     - dac_settling at slow (project row, TOP at each decision near the threshold against its settled value); controller testbench frame checks (Design failures, Controller)
   * - 26
     - The model refers the comparator noise to the input without the attenuation, so it is about 15% low.
     - Model optimistic by about 0.3 dB of SNDR
     - The noise is divided by each instance's attenuation, as the offset is
     - ``tests/test_model.py`` (a known attenuation of about 0.7, which a missing division fails); the SNDR shift is recorded in Design failures, Model
   * - 27
     - The read terms are computed during calibration, so a fine skew judged on them cannot see fine terms applied with the coarse step. With e9 at 6 fine steps the code error is 0.84 LSB, inside a 1 LSB code row.
     - Would leave the planted fault of the fine step's logic uncaught
     - The controller takes CAL_FINE with the null measurement and drives FINE from that bit only. The fine skew is judged on its read terms in fine steps, which a step select inverted during the calibration halves
     - Controller testbench: CAL_FINE changed without CALIBRATE, with it and during a calibration, FINE never changing while READY is high, the mode at READ_SEL 12; fine_skewed_terms with its planted fault
   * - 28
     - An NMOS high leg on a rail switched between VREF and VCM does not pass VREF. At ss, -40 C, 1.62 V a 4 um leg charged 87 fF to 0.882 V in 25 ns and 0.953 V in 400 ns, so the coarse step is 20 to 27% short.
     - Blocks coarse mode, converter_skewed and the older set's case
     - Keep the release 1 PMOS leg to VREF and add an NMOS leg to VCM, each enabled from the taken mode
     - cal_settling_coarse at slow and fast; converter_skewed in coarse mode
   * - 29
     - If the drivers were released before the first trial code is loaded, they would drive the plates to the previous result. Two samples of a full-scale sine 1.13 V apart would take TOP to -0.36 V, where the reset switch leaks enough to move the sample by about 6 LSB at ff, 85 C.
     - Would cost SNDR on silicon, which no row would see
     - D takes the first trial code at the edge where SAMPLE falls, and HOLD keeps the drivers off until the switches have opened, so they are released only onto that code
     - Controller testbench (D idle until SAMPLE falls, then the first trial code held to its decision); input_kick and top_swing rows with 972 after 51 at every corner
   * - 30
     - Four times the latch pair behind 2.8 pF of coupling misses the resolve budget at the present preamp current: at ss, -40 C the latch input has the wrong sign 31 ns after a full-scale opposite trial.
     - Blocks the 15 ns resolve budget
     - Both routes in part: a preamp gain a quarter higher, and a latch pair three times larger behind only 0.47 pF of coupling, which the preamp settles within a trial. The resolve time at slow is 12.5 ns at -40 C and 7.9 ns at 85 C, within the 15 ns budget
     - comparator_resolve at slow, -40 C and 85 C, through the coupling
   * - 31
     - A calibration measurement holds RESET for only two cycles, and at each change of k the plates move at the start of that reset, so the stored offset may not settle.
     - Costs margin on correction_terms
     - The controller holds RESET one more cycle at the first measurement of each capacitor and at a null that follows a conversion, where the plates have just moved. In a study deck of the converter's DAC and comparator at slow, the stored error of the first reset of C9 falls from 1.12 mV to 0.021 mV at the preamp output at -40 C (0.079 to 0.0015 LSB at the input) and from 1.09 to 0.029 mV at 85 C
     - Controller testbench calibration lengths (93 cycles from reset, 94 after a conversion, at one repeat); correction_terms at tt
   * - 32
     - In coarse mode X moves 28 mV a code from the base, so an offset near the edge of the coarse window and a large residue together take X below ground or above VDD - 0.4 V.
     - Costs margin in coarse mode
     - None needed: within the stored offset's budget X stays within 0.14 to 1.06 V
     - comparator_offset_window (30 samples at tt, slow and fast); input_kick prints X's extremes
   * - 33
     - Two stock-flow runs on one core in series put CI above 30 minutes.
     - Misses the CI aim
     - The build runs the flow on every core of the machine, while the controller_flow bench keeps one core beside the other benches
     - CI wall and CPU time, recorded with each change: 24 min 56 s and 5,000 s of user CPU on 8 cores in the clean-clone CI of commit f4aaf50
   * - 34
     - A three-bit READ_SEL cannot address the eleven readout items (five terms, five residues, offset code).
     - Blocks the readout
     - READ_SEL is four bits wide. The base code is readable as a twelfth item.
     - Controller testbench readout cases; converter bench reads every item
   * - 35
     - After a 256 LSB trial the saturated preamp outputs still hold +18 mV at the next decision, against -6 mV for 0.5 LSB
     - Blocks comparator_resolve and DNL
     - Equaliser and clamp on the preamp outputs
     - comparator_resolve with 256 LSB frames
   * - 36
     - The SDC budgeted COMP at 15 ns, but the comparator took 22.99 ns at slow, so setup timing never saw COMP's real arrival
     - Hides a setup failure
     - COMP budgeted at comparator_resolve's slow figure, 14.22 ns
     - controller_setup_slow

The repairs made after the first converter are rows 11 and 18 (unit mismatch and what the calibration can correct), 13 (preamp gain and comparator offset at every corner), 14 (input kick), 15 (converter bench time) and 16 (converter_skewed margin).

The second review also checked, without a fault: the matching of a unit in the combined models (0.285%), the array statistics behind the plan's figures at 0.29% and 1.96% units, the calibration step (12/43 = 0.279 LSB, independent of Cp), the Lee and Hodges arithmetic and the readout widths, the reach of the residues in fine mode, TOP and X during a conversion, the preamp's tail headroom at slow (0.28 V), the release 1 PMOS leg to VCM, the stored noise, the SNDR budget, the storage switches' leakage and injection, the supply that the new switches add, and the kickback at the floating latch inputs. It did not check the converter bench's CPU time, the input switch's distortion or the bias loop's stability, which rows already cover. CAL_REPEAT is taken at the end of the null measurement of each calibration, as CAL_FINE will be at its start, so a change during a calibration cannot scale a term.
