Design review
=============

The plan of oursarcal was reviewed before design by reviewers who had no part in it, working from the specification and the plan alone. They worked concrete cases through the plan by hand and with short numerical scripts, and reported only faults they could show. The plan was then fixed. Rows 1 to 10 are the findings of that review. Row 11 is a fault of the plan found while the controller was written. Rows 12 and 13 come from a second reading of the plan and the specification, with no simulation; both cases hold for the plan as written. The table keeps one row per finding with the test or run that covers it today. A test marked *not built* is on the pending list (``signoff/pending``).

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
     - Controller testbench case with known weights (``tb/``); converter and converter_skewed at typical. Corners of the converter and model_dnl: *not built*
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
     - converter_skewed adds kit capacitors to C9 (3 Cu) and C6 (1 Cu) in the bench, runs with CAL_EN high and then low
     - converter_skewed rows; the planted controller fault (flipped correction sign) fails skewed_calibrated_error
   * - 5
     - A regular-Vt PMOS pair cannot be biased at VCM = 0.6 V at ss, -40 C. Its source would sit above the 1.62 V supply.
     - Blocks comparator_resolve and conversion at slow
     - pfet_01v8_lvt pair with bodies on the common source, PMOS-input StrongARM, lvt bias diode
     - preamp_bias project rows (tail Vsd, tail current at slow); comparator_resolve at both temperature ends
   * - 6
     - A regular-Vt transmission gate has a dead band near VIN = 0.9 V at ss, -40 C, 1.62 V, giving 5 to 21 ns on the MSB plate.
     - Blocks model_sndr at slow
     - lvt devices sized for a time constant below 0.5 ns over the whole input range
     - sampling bench project rows at every corner. The model that takes its figures: *not built*
   * - 7
     - The offset coefficient applies to each device, so the pair gives sqrt(2) times it. Sized per pair, 3 sigma passes the +4.04 LSB side of the calibration range.
     - Costs margin
     - Offset budget per device, at least 150 um2 per input device, unit raised to 1.5 um, null measurement centres the residue search
     - comparator_offset (30 samples)
   * - 8
     - The range budget left out the sum of terms over the set bits of a conversion.
     - Costs margin
     - Budget on the largest residue plus the largest subset sum of terms. CAL_FAULT is raised on any saturation.
     - Controller testbench saturation case. Model count of saturated instances: *not built*
   * - 9
     - The plan's CI allowance of 45 minutes exceeded the specification's aim of 30, and its run sequence came to 60 to 83 minutes.
     - Breaks the CI aim
     - 30 minutes, one repeat in transistor runs, faults aimed at short benches
     - CI wall time, recorded with each change
   * - 10
     - The model's comparator noise dithers the residues into quarter steps while silent transistors give whole steps, so model and transistors disagree.
     - Blocks model_agreement
     - The agreement run of the model uses no noise and the corner's nominal offset
     - model_agreement: *not built*
   * - 11
     - A three-bit READ_SEL cannot address the eleven readout items (five terms, five residues, offset code).
     - Blocks the readout
     - READ_SEL is four bits wide. The base code is readable as a twelfth item.
     - Controller testbench readout cases; converter bench reads every item
   * - 12
     - With 0.28% unit mismatch the raw mid-scale DNL has a sigma near 0.09 LSB, so the raw array already meets 0.6 LSB, while the correction step is 0.27 LSB. Rounding at adjacent codes can make the calibrated DNL worse than the raw DNL, and model_dnl would still pass with every term at zero.
     - Hides a broken calibration in model_dnl
     - Open. A finer step needs the comparator offset absorbed elsewhere during calibration (for example by the lower main plates), which changes the architecture and will be reviewed as such. The model must report calibrated and raw DNL over the same 200 instances, with a project row requiring the calibrated figure to be the lower.
     - *not built* (model)
   * - 13
     - An offset of -4.2 LSB puts the null code at 0, so the base 32 - c0 = 32 wraps to 0. Every residue then reads 0 and the part runs uncorrected.
     - Silently disables the calibration
     - The base is limited to 31
     - Controller testbench case at -4.2 LSB offset with non-zero residues
