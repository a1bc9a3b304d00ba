Design failures
===============

Each failure met while the converter was built, with its cause and its fix.

Controller
----------

Reset test blind to two registers
   The calibration request flag and the measurement counter had no reset, yet the reset test saw no unknown output. Icarus takes the ``else`` branch of ``if (X)``, and the counter was overwritten before it reached an output. The end of a frame now writes ``converting <= ~recalibrate`` and the null measurement keeps the counter, so the reset of every register shows on an output.

Recalibration one measurement short
   After that change a repeated calibration took 80 cycles and gave wrong terms, because the counter was not advanced when a calibration ended and the next one began with a down measurement. The counter is now updated in both branches. The CALIBRATE case of the controller testbench caught it.

Size casts rejected by the Verilog reader
   ``read_verilog -sv`` cannot parse size casts, so synthesis reads the design with ``read_slang``. The written netlist then lists its ports in another order, which is harmless for every tool that connects by name.

Isolation cells in the mapped netlist
   abc picked lpflow isolation cells, which need a switched power domain. They are excluded with ``-dont_use``.

Gate-level reset sampled too early
   The gate-level reset check sampled the outputs 1 ns after RST_N fell, too soon with unit delays. It now waits 5 ns.

Adder swap stopped synthesis
   With SWAP_ARITH_OPERATORS alone, the flow stopped after synthesis, because the swap of adder architectures needs a hierarchical netlist. The flow configuration also sets OPENROAD_HIERARCHICAL, so the routed netlist keeps one module for each adder.

COMP too late for the correction at slow
   In the stock flow the path from COMP through the correction sum into CAL and CAL_FAULT misses setup at ss_n40C_1v60. COMP is valid 15 ns after LATCH rises at the falling clock edge, which leaves about 15 ns of the cycle, and the five-term sum, its rounding and its saturation take about 20 ns there (to CAL_FAULT, in the third run). Each setting was routed and timed by controller_flow:

   ===  ========================================================================  =================
   Run  Flow setting                                                              Setup slack, slow
   ===  ========================================================================  =================
   1    stock synthesis (ripple full adders), 40% core utilisation                -8.41 ns
   2    prefix adders chosen by timing (SWAP_ARITH_OPERATORS), no full-adder map  -4.05 ns
   3    the same at 50% core utilisation and a placement density of 0.75          -3.96 ns
   4    setting 3, with the controller changed as below                           +3.16 ns
   ===  ========================================================================  =================

   The flow cannot move COMP past the adders, because it enters the sum at the trial bit and every later stage waits for it. The controller now forms the corrections of both outcomes from the registered code, the trial bit kept and the trial bit cleared, and COMP only selects one of them. In run 4 (``make flow`` on the committed controller) routing left no violation, and the slacks were +3.16 ns setup and 0.47 ns hold at slow, 5.20 ns and 0.17 ns at fast. The flow took 19 min 22 s on one core, 15 min of it in detailed routing, against 12 min 38 s for run 3, because the second correction adds cells.

CALIBRATE dropped during a calibration
   A CALIBRATE pulse that arrived while a calibration ran was lost, because the request flag was set only while the controller converted. A host that pulsed CALIBRATE soon after reset got one calibration instead of two. The flag is now set in both phases, and a calibration that ends with a request pending starts the next one at once. Three cases of the controller testbench cover it: a pulse during the start-up calibration, one during a requested calibration, and one on the last edge of a calibration (177, 176 and 176 cycles to READY, where the release 1 controller gave 89, 88 and 88).

First trial decided before TOP settled
   SAMPLE fell with the first trial, and the plate drivers then waited about 14 ns for the input switches to open, so the first trial had about 17 ns to settle where every later trial has 31 ns. With the release 1 frame, the dac_settling bench at slow (signoff sim on the release 1 comparator) puts TOP 0.083 LSB from its settled value at the first decision of code 511, where TOP lies 0.5 LSB from the threshold. RESET now falls a cycle earlier, SAMPLE falls with the first trial code a cycle before the first LATCH cycle, and the same bench reads 0.000 LSB there. The drivers are released onto the first trial code, never onto an idle or earlier code, because D takes that code at the edge where SAMPLE falls. The track phase shrinks from five cycles to four (250 ns), about 600 time constants of the slowest input switch at slow.

Settling far from the threshold
   The dac_settling bench at slow also puts TOP 0.61 LSB from its settled value at the second decision of code 511, whose trial lies 255.5 LSB below the input. When TOP swings a few hundred millivolts below VCM, one device of the preamp pair takes the whole tail current and the pair's common source slews through the 400 um gates, which pulls TOP for a few tens of nanoseconds. A settling error can turn a decision only when it exceeds the distance between the trial level and the input, so the project row dac_settling takes the decisions whose trial lies within 16 LSB of the input, and the bench prints every decision's error beside it.

Comparator
----------

Preamp gain lost at the fast corner
   With the preamp outputs at 0.74 V at tt, the input pair entered triode at ff, 1.98 V, 85 C and the gain fell to 0.5. The output common mode follows the supply through the bias current while the pair's source follows VCM. The loads were shortened to put the outputs at 0.61 V at tt. The gain is then 7.6 at tt, 6.6 at slow and 3.2 at fast, below the plan's window of 8 to 15 at tt and fast, which is left open.

Tail current at slow below 60% of typical
   With L = 1 um mirrors the tail gave 58% of its typical current at ss, 1.62 V, -40 C, because it sits at 0.3 V Vsd and loses current against the diode. The diode and tail were lengthened to L = 2 um, which gives 61%.

Wrong decisions at 0.5 LSB in the array
   The comparator resolved 0.1 mV from ideal sources, yet decided wrongly at 0.5 LSB behind the real array, and the first converter run read an offset code of 31 with every code 4 LSB high. The StrongARM's tail step pushed both preamp outputs up by about 0.5 V. That kick reached TOP through the input pair's gate-drain capacitance while VCM stayed stiff, so TOP moved by several millivolts during each decision. MIM cancellation capacitors tuned on a capacitive stand-in for TOP depended on timing and failed in the array. The latch inputs are now small regular-Vt devices (W = 4 um, L = 0.5 um) with a 2 um tail switch, which keeps the kick small.

Timestep too small at a LATCH edge
   Trapezoidal integration stopped at a LATCH edge. The comparator decks use Gear integration.

Reset charge injection in the resolve bench
   Charge injection from the reset switch shifts TOP by up to an LSB, which is converter offset. The comparator bench measures that shift and the attenuation in a short first pass and centres its input on the threshold that the array presents, so the 0.5 LSB overdrive is exact. The comparator's own offset is not centred out.

Capacitive DAC
--------------

Input switch too weak at slow
   A 16 um switch per 64 Cu gave a time constant of 0.56 ns and -64.1 dBc at slow, because the MIM capacitors are 25% larger at the high cap corner (MSB 3.48 pF). The MSB switch is now 224 um wide.

Distortion from switch gate charge
   The channel charge of the input switches loads VIN through its 200 ohm source, and oversized switches on the small plates made it worse (-66.9 dBc at tt). Slices of 32 Cu give -68.0 dBc.

Slow top-plate reset
   One 4 um switch gave TOP a 10 ns time constant at slow. TOP now has three reset slices.

Reset charge injection
   The reset switch shifted TOP by -1.5 mV at tt and -2.4 mV at fast, which is 1.5 to 2.5 LSB of converter offset. A half-size dummy switch driven one stage later brings it within 0.42 mV.

TOP below ground on the first trial
   With VIN = 1.2 V, TOP reached -0.16 V at slow because the saturated NMOS drivers outran the weaker MSB PMOS. Resizing alone failed once the real comparator replaced the stand-in load. A series poly resistor in each driver leg makes both legs nearly linear and equally fast.

SAMPLE edge coupling into VIN
   SAMPLE's 100 ps fall coupled through about 1.5 pF of switch gate and kicked VIN to -0.84 V and TOP to -0.135 V at ff, -40 C. The switch gate now turns off over about 1 ns, and the plate drivers wait for it.

Shared mismatch draw of multiplied capacitors
   With m copies of one MIM instance, C9 drew one mismatch value near 0.2% instead of about 0.0125%, because copies made with m share one draw. Every unit is now its own instance.

Converter bench
---------------

Terms read wrong through d_cosim
   The first converter_skewed run read e9 = 0, e8 = 0 and e7 = +0.51 LSB where the array gives +1.00, -1.00 and -0.50 LSB, while the residue sums read through the same port were right and the correction codes seen on CAL during the conversions matched the right terms. The bench stepped READ_SEL in binary order, so a step such as 1 to 2 changed two select bits about 5 ps apart. A replay of the recorded controller inputs through d_cosim showed that the output changes caused by the first of two such input changes never reach ngspice: READ_DATA kept the bits of the previous item. The same inputs from a digital source, with both bits changing together, read right. The bench now steps READ_SEL in an order where each step changes one bit, a quarter cycle after a rising clock edge, when no other controller input moves.

CAL_EN changed during a conversion
   converter_skewed switched CAL_EN low with the input change for the fifth conversion, which falls during the fourth conversion's trials. The trials for bits 3 to 0 of code 600 then ran uncorrected, and it read 598. CAL_EN now changes between the fourth conversion's last trial and the fifth's first.

Array layout
------------

Wide-metal spacing errors around the holes in the VSS plane
   The met2 plane first had a hole only under each unit that drops to a bit line, sized to that unit's jumper. Magic's full rules then found 10 errors of met2.3a (0.28 um from metal attached to metal wider than 3 um), and 22 once every hole spanned all five bit lines, where the hole-free plane around the dummies counted as wide metal and met the holes of the active units. Every unit, dummies included, now has the same hole, which leaves no met2 wider than 3 um inside the array, and each dummy drops its plate to the plane beside its hole. Magic and the kit's KLayout deck then find no error.

Narrow TOP stripes raised Cp
   Narrowing the met4 TOP stripes to 0.5 um between units, to cut their area over the plane, raised the extracted Cp of TOP from 211 fF to 226 fF (array bench at tt through ``signoff sim``). The stripe's extra edges add more fringe capacitance to the plane than the removed area saves. The stripes stay 1.5 um wide over their whole length.

Comparator offset storage
-------------------------

The figures below come from ngspice runs on the schematic cells with the extracted array (``signoff sim`` of the benches, and study decks built from their run folders), 30 fixed-seed samples where a 3 sigma is given.

Storage switches driven by the latch's clear phase
   In the first storage netlist every offset search ran into its range limit. The new latch port RESET has the name of the latch's own clear node, and SPICE names ignore case, so the converter's RESET drove the StrongARM's clear phase. The internal node is now called ``discharge``.

Release 1 latch behind the coupling capacitors
   With the release 1 latch, 0.67 pF of coupling and the release 1 preamp, the residual offset at 3 sigma was 1.52, 1.41 and 2.57 mV at tt, slow and fast (attenuation taken as 0.85). The latch's own offset at fast is 6.1 mV sigma, not the 3.5 mV that the plan took. Its inputs now sit at VCM, so its pair runs with about 1 V of overdrive, the floating inputs amplify the pair's threshold mismatch by 1.34 through kickback onto the coupling node, and the 2/0.15 um cross-coupled PMOS add 4.3 mV. The coupling ratio came out at 0.94, above the plan's 0.85.

Preamp gain capped at fast
   A tail mirror of 6 instead of 5 (0.90 V of load drop) gave a gain of 10.9, 12.9 and 7.1, lower at fast, because the pair's Vsd falls to 0.18 V there and its output resistance collapses. An 800/1 um pair raised gm/Id only from 16.8 to 17.7 and doubled the preamp's input capacitance, and shorter pairs gave 7.2 and 8.5. NMOS bleed sinks now carry a quarter of each side's current, and the loads are 4/3 of a bias unit, so the drop stays near 5/8 VREF while the gain rises by a quarter, to 12.3, 13.8 and 11.1 (preamp_bias at tt, slow and fast).

Coupling capacitors too large for a calibration reset
   A calibration measurement holds RESET for two cycles, and at each change of capacitor the plates move at the start of that reset. In a study deck at slow with a 512 Cu plate stepped at the start of a 125 ns reset, the stored error at the latch inputs was 1.32 mV with 0.67 pF (0.12 LSB at the input), 0.40 mV with 0.53 pF and 0.08 mV with 0.41 pF. The coupling capacitors are 0.47 pF a side (four 7.5 um units), and the latch was made quieter instead of raising the coupling ratio. Its input pair is 48/1 um, three times the release 1 area.

Latch tail switch too weak at slow
   A 0.5/1 um tail switch with the 48/1 um pair resolved in 28.3 ns at slow, -40 C, against 31 ns, because 8 uA had to charge the tail and the pair's sources for 20 ns before the pair turned on. The tail switch is 1/0.5 um, which gives 12.5 ns at -40 C and 7.9 ns at 85 C (comparator, slow).

Latch changes that did not lower the offset at fast
   These were tried on the sensitivity of the latch decision to a gate shift of each device at the nominal fast corner: clearing the internal nodes one stage before the tail turns on, cross-coupled PMOS of 4/0.5 um or in hvt, a 32/0.5 um pair of the same area, and a four times larger pair at L = 2 um (too slow, two of 30 samples failed). Cross-coupled PMOS of 8/0.15 um gained 0.05 mV for 1 ns more resolve time, so they stay at 4/0.15 um.

Converter DAC in the offset deck
   With the converter's DAC beside the comparator in the offset deck, for an AC attenuation in the same deck, one sample took 86 s instead of 4.6 s. comparator_offset is now a command bench that runs the model bench's AC attenuation deck on the sample's own header and then the search deck on the comparator alone, about 9 s a sample.

Stored offset disturbed at the first measurement of a capacitor
   The same study deck at slow, with the converter's own DAC and comparator and the calibration's plate and RESET pattern, left 1.12 mV stored at the preamp output after the first reset of C9 (0.079 LSB at the input at -40 C, 0.091 LSB at 85 C) and 0.28 to 0.40 mV after the first reset of C8. A reset without a plate change left under 0.001 LSB. The storage time constant is 16.6 ns, and the preamp output swings 0.63 V when the 512 Cu plate moves. The controller now holds RESET one more cycle at the first measurement of each capacitor and at a null that follows a conversion, and the study deck then leaves 0.021 and 0.029 mV (0.0015 and 0.0024 LSB) after the first reset of C9.

Planted load fault no longer caught
   Preamp loads a quarter of their length leave a gain of 3.9, and with the 48/1 um latch pair, which makes 1.29 mV rms at its inputs where the 16/1 um pair made 1.51 mV, the model's SNDR stays at 56.19, 55.88 and 55.52 dB at tt, slow and fast, above its 55 dB row. The fault stays planted as a listed miss in ``signoff/pending``. A second load fault, loads drawn 8 um long instead of 80 um (gain 1.6 at tt), brings the SNDR to 50.81 dB at slow and is caught.

Offset search too narrow for the dropped-zero fault
   In the clean-clone CI of commit 14bd27f the planted dropped-zero load fault was not judged at fast, because one of the model bench's offset samples ran into the limit of its search, which spanned 10 mV at the input step in 10 halvings. With a preamp gain of 1.6 the latch's offset reaches several millivolts at TOP. The search now spans 40 mV in 12 halvings, at the same resolution, and the faulted model bench at fast reads 50.25 dB.

Resolve fault runs voided
   The first runs of the planted resolve faults were voided rather than failed, because a wrong decision leaves COMP without the crossing that the deck's measures look for, and a run whose measure fails is dropped. The comparator bench lists those measures as allowed to fail, so the deck's own failing resolve time of 1000 ns is judged.

Lower bits light at the ends of the TOP stripes
   The extracted array gave the lower five bits and the dummy 0.494% less capacitance from TOP per unit than the upper bits at tt (0.402% at slow, 0.612% at fast, array bench), which widened every 32-code boundary in both the raw and the calibrated DNL. A copy of the layout script in which every plate was its own net, extracted by Magic as signoff extracts it, showed where: a unit that a TOP stripe passes on both sides sees 0.428 fF of wiring from TOP, a unit at the end of a stripe 0.383 fF, because it misses the fringe from the stripe beyond its edge. The stripes ended at every calibration unit and fill dummy of the centre rows, so all 16 units of C4, two of C2, one of C1 and C0 sat at stripe ends, 20 of the 32 lower units. The calibration units and fill dummies now take whole columns (8 to 22) of the centre rows, so their stripes end on upper units in rows 15 and 19, which the calibration measures, and every lower unit and the dummy sit where their column's stripe runs on past them. The lower five bits are then +0.024% at tt, +0.019% at slow and +0.029% at fast (array bench, project row array_lower_sum_error).

Calibration step lost with the X strips
   A first version of that placement kept only the four X strips that reach the X bus, and the calibration step fell from 0.2808 to 0.2693 LSB at tt, because the bridge lost 4.2 fF of wiring to TOP. A strip between every pair of bridge units, as in the first layout, the inner ones as stubs, gives 0.2737 LSB. The rest of the difference comes from eight bridge stripe ends that no longer lie beside the X bus. Lengthening the stubs would put new wire on X, so they were left.

Preamp bias
-----------

Load drop following the supply
   The first bias was a poly resistor into an lvt diode, so the tail current and with it the load drop followed the supply. The gain was 7.56 at tt, 6.59 at slow and 3.18 at fast (preamp_bias), below the plan's window of 8 to 15, because the pair neared triode at ff, 1.98 V, 85 C. The tail current is now set by a loop that holds four load-unit resistors at VREF, so each load drops 5/8 VREF = 0.75 V at every corner and the gain follows only the pair's gm/Id.

Gain below 8 at fast with the bodies on the common source
   With the load drop fixed, the pair alone with an ideal tail current (an exploratory sweep of W = 200 to 800 um and L = 0.5 to 2 um, not kept) reached at most about 7.0 at fast for W = 400 um and L = 1 um. Its Vsg there is only 0.22 V, so its source sits at 0.82 V and the loads can drop no more than about 0.6 V with the pair in saturation, at a gm/Id of 16 and an Early voltage of 2 V. Longer devices reach 8 only near 1600 um2 a device, which puts 3.6 pF of gate on TOP. The bodies now sit on VDD. The body effect lifts the source by about 0.2 V at fast and by less at 1.62 V, where the tail needs its Vsd. The gain is then 10.0, 11.4 and 8.9 (preamp_bias at tt, slow and fast) with 0.28 V of tail Vsd at slow.

No decision at slow with regular-Vt latch inputs
   With the preamp outputs held at 0.75 V, the regular-Vt latch inputs (W = 4 um, L = 0.5 um) had too little Vsg at ss, 1.62 V. The comparator bench at slow gave no decision at -40 C and a resolve time of 15.7 ns at 85 C. The outputs sat near 0.4 V at slow with the old bias. lvt inputs of W = 8 um and L = 1 um resolved in 3.70 ns at -40 C and 2.06 ns at 85 C (comparator, slow).

Latch noise above the noise budget
   With the 8 um lvt latch inputs, comparator_noise gave 0.220 mV at 27 C and 0.256 mV at 85 C at tt, above the plan's 0.25 mV budget. At 85 C the latch gave 0.198 mV at TOP against 0.077 mV from the preamp. Doubling the inputs to W = 16 um gives 0.197 mV and 0.228 mV (comparator_noise, tt) and lowers their offset to 2.7 mV sigma each. The resolve time at slow, -40 C rises from 3.70 ns to 4.89 ns (comparator, slow).

Switch and driver cells
-----------------------

VIN kicked below ground on the first trial
   The input_kick bench at fast (commit 5ec971d cells) took VIN from 0.06 V to -0.36 V about 1.3 ns after SAMPLE fell, and from 1.14 V to 1.29 V for code 972. Once RESET has opened, TOP floats and the bottom plates have almost no capacitance to ground, so the whole channel charge of the input switches leaves through VIN and its 200 ohm source. Their gates fell in about 1 ns, which made 2 mA. The plate drivers also started while the NMOS switches still conducted, because VIN had pulled the switch sources below ground. Each switch now ramps its gates through a current limiter in proportion to its plate, and the drivers wait until every switch senses that its NMOS gate is below the lvt threshold. input_kick then gives 0.015 V and 1.155 V at fast.

Switches opened on RESET moved TOP before the first trial
   A first fix opened the switches on RESET falling, a cycle before SAMPLE, which allowed ramps of 30 ns. The kick fell to 20 mV, but the plates then floated until SAMPLE fell, and the charge left at the end of each ramp shifted them: at slow, b9 fell by 134 mV and TOP by 113 mV before the first trial. The comparator bench reads TOP there as the reset level and missed comparator_resolve with no decision. The switches open on SAMPLE again, with ramps of about 10 ns.

Gate ramps that never ended
   The first ramped switch gave the MSB gate a 300 ns fall. The cell parameter was called W, and in an expression on a device line ngspice takes W as that device's own width, so the ramp device got L = 16 um instead of 1.4 um. The parameters are now called units and width. A long ramp device switched at its gate also coupled the edge through its own channel into the small plates' switch gates, which started their ramps from 2.06 V and -0.73 V. The ramps now run through a short switch into a long limiter whose gate is tied to a rail.

Drivers released one after another
   With one minimum inverter driving each HOLD, the MSB driver started 1 ns after the drivers of the small plates, whose low legs pulled TOP to -0.066 V at slow before b9 rose. The HOLD inverter is now sized with its plate's driver, and TOP stays at 0.086 V or above (input_kick, slow).

Calibration settling bench paced by its print step
   The first cal_settling deck took 107 s at tt for 4.4 us, with 44,753 time points, because ngspice takes the print step of ``tran`` (0.1 ns) as the step ceiling when none is given. A 1 ns ceiling gives 22 s and about 6,100 points, with TOP unchanged to 0.1 uV.

LSB of the calibration bench taken far from VCM
   The cal_settling bench first measured the LSB at TOP from a 256 LSB swing of D8, which takes TOP 250 mV above VCM, where the preamp's gate loads TOP otherwise than during a search, and the coarse step read 0.2712 against 0.2671 LSB at tt. TOP now swings between 32 LSB below and 32 LSB above VCM (D5 against D6).

Model bin that fails at the fast corner
   A 6 um reset dummy (nfet_01v8, L = 0.15 um) stopped ngspice at ff, 85 C with a negative mobility in the kit's bin for W = 5 to 7 um. The TOP reset switch is 16 um wide, so its dummy is 8 um.

Input step on a decision
   With the skewed levels, converter_skewed read 111 for 112 after calibration. The bench stepped VIN from 0.13 V to 0.60 V mid-cycle during the conversion, which is exactly when LATCH rises. The 1 ns step reached TOP through the overlap capacitance of the open input switches and lifted it by 1.9 mV for a few nanoseconds, across the bit 4 decision that was 0.66 mV from its threshold. A band-limited input moves about 250 times slower. The bench now steps VIN 4 ns after the rising edge of that trial, 27 ns before its decision. Stepping it while the converter tracks instead lifted TOP to 1.28 V at slow until the reset switch settled it.

Tight run stopped at a clock edge
   The converter bench at reltol 1e-4 and a 0.1 ns step ceiling stopped with a timestep too small at 2.03 us, a rising clock edge, at every corner, with trapezoidal and with Gear integration. The tight run uses Gear and a 0.2 ns ceiling, which passes that edge.

Converter bench over its time budget
   The converter bench took 13.6 minutes of ngspice at tt on this machine with the cells of commit 5ec971d (58,263 accepted time points, 811 s of analysis), against 6 minutes a corner. Each change was measured on the converter deck at tt, one thread:

   ==================================================  ===========  ==========  ===============
   Run                                                 Time points  Analysis s  ngspice wall
   ==================================================  ===========  ==========  ===============
   slices of commit 5ec971d, 0.5 ns step ceiling          58,263        811      13 min 34 s
   one cell per plate (commit 4843cdb), 0.5 ns            57,179        262       4 min 26 s
   the same, 2 ns ceiling                                 44,023        244       4 min 07 s
   the same, 5 ns ceiling                                 42,147        222       3 min 46 s
   the same, 5 ns, Gear integration (not kept)            50,169        274       4 min 37 s
   the same, 5 ns, RST_N released at 0.25 us (not kept)   41,840        225       3 min 49 s
   ==================================================  ===========  ==========  ===============

   The cost of a time point fell by a factor of 3 with the cells, because the 64 switch and driver slices of about 10 MOS each became 27 cells. The 5 ns ceiling removes the points that the 0.5 ns ceiling forced between clock edges. The final cells (commit b8fd99c) give 43,479, 37,682 and 49,162 points and 3.2, 3.0 and 3.5 minutes of signoff sim at tt, slow and fast, and converter_skewed 4.8, 4.6 and 5.5 minutes.

Model block runs
----------------

Block figures rounded to six digits
   The first block runs of the model printed each figure with ngspice's default six digits, while the deck runs that signoff prepares print ten, so the comparator offset at fast, seed 1, read -3.09301 mV against -3.093012048 mV. Each run folder's ``.spiceinit`` now sets ``numdgt=10``. The unit match at tt, seed 1, the comparator noise at tt, 27 C, the comparator offset at tt, slow and fast, seeds 1 to 10, and the sampling bench at tt, slow and fast then reproduce signoff's figures digit for digit.

Model
-----

Calibrated DNL above the raw DNL
   The project row calibrated_dnl_below_raw asks for the calibrated DNL p95 to be below the raw one over the same 200 instances, with the extracted array as their nominal. In the clean-clone CI of commit 1607cde it misses at tt and slow and holds at fast. The variants below were run through the model on the block figures of that run's model bench at tt, slow and fast with ``make variants`` (``tools/calibration_variants.py``, mismatch seeds 1 to 4). The three attempts each have a record in ``doc/attempts``.

   ========================================  =======  ======  =====================  =====================  ===============
   Variant                                   Repeats  Window  Calibrated DNL p95     Raw DNL p95            CAL_FAULT
   ========================================  =======  ======  =====================  =====================  ===============
   12 Cu bridge as drawn (the design)        8        4.96    0.491 / 0.457 / 0.532  0.469 / 0.399 / 0.554  0
   12 Cu bridge as drawn                     1        4.96    0.528 / 0.585 / 0.705  0.469 / 0.399 / 0.554  0
   1: lower plates' wiring equalised         8        4.96    0.331 / 0.328 / 0.364  0.310 / 0.270 / 0.357  0
   2: 8 Cu bridge                            8        3.65    0.406 / 0.376 / 0.457  0.469 / 0.399 / 0.554  0 to 1 a seed
   3: 6 Cu bridge                            8        2.89    0.372 / 0.341 / 0.429  0.469 / 0.399 / 0.554  1 to 4 a seed
   3 Cu bridge, 0.3 mV offset sigma          8        1.57    0.288 / 0.268 / 0.337  0.469 / 0.399 / 0.554  0
   ========================================  =======  ======  =====================  =====================  ===============

   DNL figures are in LSB at tt / slow / fast for seed 1. The window is the input offset in mV at tt that moves the null code by 15 steps, which is as far as it can go before the base leaves 1..31. Two causes add up. Each correction is rounded to one step of 0.28 LSB, so adjacent groups of 32 codes can differ by up to one step, which random mismatch alone does not cost. The extracted array also gives the upper plates about 0.045 fF more capacitance to TOP per unit than C0 to C4. The layout script places the lower plates in the centre rows at the ends of the TOP stripes, which is the likely cause, though the extraction was not traced unit by unit. The lower five bits, which the calibration does not reach, are then 0.8% light, and every 32-code boundary widens by about 0.25 LSB in both figures.

   Attempt 1 equalises that wiring. Both figures fall by about 0.15 LSB, but the calibrated one stays above the raw one at every seed at tt and slow. Attempts 2 and 3 make the step finer with a smaller bridge. The 8 Cu bridge misses at slow with seed 3 (by 0.001 LSB) and its window of 3.65 mV is below the comparator's offset, whose mean plus 3 sigma in the model bench's own samples is 3.66, 3.57 and 3.87 mV at tt, slow and fast, so instances with CAL_FAULT appear. The 6 Cu bridge meets the row at every seed, but its window of 2.89 mV is inside the offset's 3 sigma at every corner, and 1 to 4 instances in 200 end with CAL_FAULT. The finer step therefore needs a comparator whose offset is cancelled to about 0.3 mV, which this design does not have. The row stays unmet, and the 12 Cu bridge is kept, because the calibration is needed for the systematic errors that converter_skewed and correction_terms show.

Comparator noise referred without the attenuation
   The model divided the comparator's offset at TOP by the attenuation but took its noise at TOP as if it were at the input, so the noise was about 15% low (0.140 LSB against 0.164 LSB at the input at tt). The noise is now referred as the offset is, instance by instance, and a model test with an attenuation of about 0.7 fails when the division is left out. On the block figures of the model bench on the release 1 comparator (signoff sim of commit 670217c at each corner), the median SNDR moves from 60.009, 59.402 and 59.475 dB to 59.733, 59.138 and 58.981 dB at tt, slow and fast, and the calibrated DNL p95 from 0.4906, 0.4565 and 0.5322 LSB to 0.4936, 0.4575 and 0.5419 LSB.

Fine step and equal wiring
   The stored comparator's offset (mean plus or minus 3 sigma within 1.06 mV at the input, comparator_offset) fits the 15-step window of a step half the coarse one, 2.41 mV at tt. The calibration drivers now swing the calibration plates to VCM in fine mode, a step of 0.137 LSB, and the array's lower bits are wired equal to the upper ones. On the same 200 instances, the model bench then gives a calibrated DNL p95 of 0.184, 0.185 and 0.191 LSB at tt, slow and fast against a raw 0.315, 0.277 and 0.368 LSB, and no instance with CAL_FAULT (model bench in the clean-clone CI of commit 759a74b). In coarse mode the same instances give 0.326, 0.314 and 0.336 LSB, still at or above the raw figure at tt and slow, because a 0.274 LSB rounding costs more than random mismatch at 0.29% units. calibrated_dnl_below_raw is therefore judged in fine mode, the operating condition, and the records of the three coarse attempts stay in ``doc/attempts`` as the history of that row.

Model step 0.5% larger than the converter bench's
   The model's nominal calibration step read 0.2823 LSB at tt against 0.2808 LSB from the converter bench's array calculation on the same netlist, because the model left X's coupling to the plate nets (about 1.5 fF of 282 fF) out of X's capacitance. It now takes the whole capacitance on X, and both give the same step.

Older model set above 0.6 LSB with the light lower bits
   At the older model set's unit sigma (1.80% to 1.92% at seed 1) in coarse mode, the calibrated DNL p95 was 0.580, 0.550 and 0.604 LSB at tt, slow and fast on the array whose lower bits were 0.5% light, which misses 0.6 LSB at fast. With the lower bits wired equal it is 0.419, 0.437 and 0.411 LSB against a raw 1.12, 1.15 and 1.09 LSB (project row older_set_dnl). The older set has no section that pairs ss or ff devices with high or low passives and mismatch, so its header takes the process's mismatch section and the corner's passive files; at tt it reproduces ``.lib sky130.lib.spice tt_mm`` digit for digit.

Noise at one repeat
   With one measurement per direction the calibrated DNL p95 reaches 0.705 LSB at fast (model bench at fast in the clean-clone CI of commit 1607cde), above the 0.6 LSB of model_dnl, because the comparator noise of 0.26 mV at 85 C is about 0.8 of a step at the input. CAL_REPEAT = 8 gives 0.532 LSB and is the operating condition of the datasheet. With the stored comparator and the fine step, one repeat gives 0.317, 0.309 and 0.370 LSB at tt, slow and fast, and eight give 0.184, 0.185 and 0.191 LSB (model bench in the clean-clone CI of commit 759a74b).

Drawn comparator and reset switches
-----------------------------------

The figures below come from ``signoff run`` of each cell's own configuration and from ``signoff sim`` of the converter's benches with the drawn cells, on the work tree before the drawn cells were committed.

Preamp well rings missing
   The first preamp had no well ring and every pair unit sat in its own floating well, so LVS found 9 device groups against 3. The script had set ``units microns``, and the kit's well and guard generators then read their boxes in the wrong units. Boxes are now given with an explicit ``um``.

Preamp loads short of their length
   The loads were first drawn as two 39.42 um segments, chosen to match the single strip's resistance, but LVS compares the summed length (78.84 against 80 um). They are two 40 um segments now, and the second head adds about 1.3% to each load.

Preamp latch-up spacing
   50 um fingers left the middle of the pair more than 15 um from an n-tap (LU.3). An n-tap strip now runs between every pair unit and on each side of the tail.

Preamp outputs loaded by their own wiring
   With met1 over the drain strips and 60 um output drops, the drawn preamp added 66 fF to each output, and the dummy capacitors tied to the outputs 23 fF more. The output time constant after a full-scale trial rose from about 5.0 to 6.5 ns, and the comparator decided 0.5 LSB wrong after a full-scale opposite decision at slow (comparator bench). The drains now keep only their li strip, the loads sit under the pair with 6 um drops, and the dummy ring is 2 um deep: 39 fF on each output, 17 fF from the capacitors. With the drawn latch as well, the comparator resolves in 22.99 ns at slow and -40 C and in 11.48 ns at 85 C (comparator_resolve in the clean-clone CI of commit fd93086).

Converter bench twice as long with the drawn preamp
   With the drawn cells the converter bench took 61,400 time points and 716 s at tt in a loaded sign-off run, against 30,800 points and 248 s on the schematic cells. Runs with one cell drawn at a time put all of it on the preamp (56,400 points), and runs on schematic variants put it on the input pair's separate fingers: one device of 8 fingers gave 31,000 points, 4 separate devices a side 40,700, 8 separate devices a side 47,000, whatever the wiring capacitance. Gear integration (46,500) and an abstol of 10 pA (56,300) did not help. The converter's configuration now simulates the preamp from Magic's extraction with each set of parallel fingers merged into one device (``tools/merge_fingers.py``, every wiring capacitance kept), which gave 31,900 points and 237 s at tt with the same codes and terms. In the clean-clone CI of commit fd93086 the converter bench took 32,763, 31,365 and 34,697 points and 275, 290 and 298 s at tt, slow and fast, within 6 minutes a corner. In that of commit 71de0dc the same points took 352, 358 and 371 s, because every bench ran about a fifth slower on the machine, and the fast corner went past 6 minutes. In that of commit 8b777d8, with the preamp output equaliser, the bench took 35,875, 34,495 and 37,800 points and 468, 479 and 505 s, about a tenth more points for the equaliser's pulse at every LATCH fall and a slower machine again (model bench 205 to 207 s). The bench's time stays listed in ``signoff/pending``. The preamp's own configuration signs off Magic's netlist as extracted.

Coupling capacitor sides coupled through their straps
   met5 straps crossed the other side's plates and gave 12.9 fF between LATP and LATN. met4 straps in the row gaps and one corner link each bring it to 5.35 fF.

Latch slower than its schematic
   The first drawn latch resolved in 19.0 ns in its cell bench at slow and -40 C against 7.8 ns for the schematic. About 8 ns came from wiring capacitance, and the rest from the input pair's fingers: the floating tail starts from a lower leakage level with narrow fingers (0.18 V with 12 um fingers, 0.54 V with one 48 um device), which moves the floating latch inputs once RESET opens. The pair is now four 12 um fingers a side with the input buses outside the tail well. The cell bench gives one LATCH pulse during the storage phase, as a conversion does, and resolves in 10.0 ns at slow. The comparator bench's first frame, which starts from the DC state, takes 22.99 ns at slow and -40 C in the same CI, within the 31 ns of comparator_resolve.

Latch inputs kicked unequally
   RESET and qb tracks crossed the INN riser only, and the discharge track ran beside outp but not outn, so the storage switches left +0.66 mV on the latch inputs and the first LATCH edge kicked INP 1.3 mV more than INN. The channel tracks now read the same from both ends and run out equally on both sides.

Drawn latch's operating point latched in the noise bench
   Magic writes each transistor's right-hand strip as its drain, so mirrored twins come out with drain and source in opposite orders, and the noise bench's metastable latch once came out decided (1000 mV). The bench now starts the solver with both latch outputs at VDD / 2.

Dummy gate hook beside X
   The X reset switch's dummy gate hook ran 2.8 um along NODE at 0.16 um, so X stepped by 1.05 mV at tt and 1.94 mV at fast when RESET fell. The hook now runs outside the guard ring, and X steps by 0.0009 to 0.0097 mV at the input.

Device probes lost in the extracted cells
   preamp_bias and bias_startup read the tail and bias currents from device names, which the extraction renumbers, and comparator_noise read a load resistor's noise by name. The preamp and the bias cells now have supply sources of their own in those benches, and the noise bench checks a lone resistor of the loads' kind.

Three-level probes renamed with drawn cells
   With any cell drawn, signoff rewrote the probes ``v(xdut.xcdac.b9)`` and ``v(xdut.xcdac.x)`` of the sampling and input_kick benches to names that do not exist, although neither path enters a drawn cell. The two benches now place the DAC and the comparator themselves, as sar_adc does, and probe ``xcdac.b9`` and ``xcdac.x``.

Offset search failed at slow on a negative zero
   The offset bench counted a decision below 0 V as a failed measure, and the drawn latch's COMP settles at -12 nV at slow. A failed measure leaves -1 V, so the bench now fails below -0.5 V.

Planted faults of the schematic no longer simulated
   The planted preamp load faults and the storage switch fault patched schematics, which the converter no longer simulates once the cells are drawn. The load faults were first moved to the preamp's layout script alone, and then ``make layout`` stopped on them, because the LVS of the preamp's extraction compares the loads' summed length with the schematic's. A load length slipped in the layout alone is thus refused by the build; the load faults now patch the schematic and the layout script alike, so that only a simulation can catch them. The 8 um loads fail model_sndr (50.9 to 51.8 dB), and the 20 um loads stay a listed miss (55.6 to 56.5 dB; ``signoff run --only faults`` on the work tree before the drawn cells were committed). The storage switch fault stays a schematic slip, which the LVS of the drawn latch catches.

Wrong decision after a full-scale trial at fast, low supply and 85 C
   ``make crossings`` on commit fd93086 found the comparator deciding the wrong way at the fast_hot_low_supply crossing (ff, 1.62 V, 85 C, passives low) for 0.5 LSB below the threshold after a full-scale decision of the other sign. The same bench with the preamp's schematic in place of its extraction, every other cell still extracted, resolves in 6.66 ns. During the full-scale trial the steered side's output rises to 1.35 V, which drives the pair and its tail into triode with the common source near VDD. When the next trial brings TOP back near VCM, the common source discharges into both loads, and both outputs rise to about 1.15 V. The output common mode then recovers with the loads' time constant, which the drawn preamp's wiring lengthens (0.945 V against 0.872 V on the schematic 22.5 ns after the trial), and it pulls TOP through the pair's gate-drain coupling. At the decision TOP is still 0.52 mV from its final value, more than the 0.48 mV that 0.5 LSB gives at TOP. A first remedy was tried in a copy of the project. Two nfet_01v8_lvt of 1 um x 0.5 um, each diode connected from one preamp output to the other, clamp the differential output near 0.85 V. Drawn beside the bleed sinks, they pass the preamp's own sign-off with its gain unchanged (12.53 at tt), and the comparator resolves at the crossing in 6.44 ns at 85 C and 9.03 ns at -40 C. At the slow corner and 85 C, however, the comparator then decides the wrong way (19.7 ns at -40 C). Without the flood from the common source, the differential output decays from the clamp level with the output time constant alone, about 8 ns (loads of about 26 kOhm against the coupling capacitors in series with the latch inputs), and 31 ns after the trial 28 mV are left at the preamp output against the 7 mV that 0.5 LSB gives there. The clamp was therefore not kept. A remedy had to shorten the preamp's output time constant or clear the preamp outputs at the start of each trial, and hold at every corner and crossing. The equaliser and clamp of the next section do both, and the crossing resolves in 7.10 ns at -40 C and 5.67 ns at 85 C.

Preamp output equaliser
-----------------------

The figures below come from ``signoff sim`` of the comparator bench and the equaliser's cell bench on the work tree before the equaliser was committed, and from study runs of the converter deck described in the last entry.

Wrong decision after a 256 LSB trial at slow and 85 C
   The comparator bench preceded its 0.5 LSB decisions with a full-scale trial only. With two more frames, code 768 then 512 and code 256 then 512, the drawn comparator decided the 768 frame the wrong way at slow at both -40 C and 85 C (resolve_ns of 1000). The 256 LSB trial steers the whole tail current into one load and leaves 0.99 V between the preamp outputs at 85 C. After the next trial the difference decays with the preamp's output time constant of about 7 ns (26 kOhm loads against the pair's drains, the wiring and the coupling capacitors in series with the latch inputs), 608 mV 5 ns into the trial, 216 mV at 12.5 ns, 60 mV at 22.5 ns and still +17.9 mV when LATCH rises, where 0.5 LSB gives about -6 mV. After a full-scale trial the common source floods both outputs, so their difference collapses within 5 ns, which is why the full-scale frames passed. The converter bench's four levels never leave a residue below 1 LSB right after a large one of the other sign, and dac_settling holds LATCH low, so it sees TOP and not the preamp. A study run of the converter deck at slow and 85 C, calibrated in fine mode, with 21 inputs from 255 to 257.5 LSB in 1/8 LSB steps (the converter bench's plan with those levels) gave code 255 from 255 to 257.25 LSB and no code 256 at all, against the 0.6 LSB of DNL.

Equaliser without a clamp
   A transmission gate across the preamp outputs, closed for a few nanoseconds after each LATCH fall by a one-shot in the comparator, clears the previous trial before the next decision. With a 9 ns pulse the 768 and 256 frames resolved in 8.5 ns at -40 C and 7.1 ns at 85 C at slow. At the fast_hot_low_supply crossing (ff, 1.62 V, 85 C, passives low), however, the full-scale frame still decided the wrong way, because the flood from the common source lifts both outputs together, and their common mode recovers with the same time constant and pulls TOP through the pair's gate-drain capacitance, as Wrong decision after a full-scale trial at fast, low supply and 85 C describes.

Equaliser with a clamp
   Two diode-connected nfet_01v8_lvt of 1 um x 0.5 um across the outputs, the clamp tried before at that crossing, keep a saturating trial from driving the pair and its tail into triode. The clamp alone failed at slow and 85 C. With the equaliser the two together resolve every frame at slow (13.9 ns at -40 C, 7.8 ns at 85 C) and at the crossing (7.1 ns at -40 C, 5.7 ns at 85 C) with the equaliser's schematic.

Pulse timer following the devices
   The first one-shot charged a 55 fF MIM capacitor through a weak pfet of 0.42/1 um. Its pulse was 9.5 ns at slow but 2.7 ns at ff, 1.98 V, -40 C, a spread of 3.6 across the corners. The timer now charges a 0.18 pF MIM capacitor through a 36 kOhm res_high_po, switched by a pfet of 1/0.15 um, so the pulse follows the passives. The drawn equaliser gives 6.4, 9.1 and 5.0 ns at tt, slow and fast with C1 at 10 um x 10 um, 0.9 ns inside the 10 ns of equaliser_pulse at slow, and 8.0 ns at slow with C1 at 10 um x 8.6 um.

Converter across code 256 with the equaliser
   The same study run of the converter deck at slow and 85 C with the drawn equaliser gives code 255 from 255 to 256.125 LSB, code 256 from 256.25 to 256.875 LSB (0.75 LSB wide, DNL -0.25 LSB) and code 257 from 257 LSB on. Bit 8's decision after the 256 LSB trial turns between TOP 0.082 and 0.208 mV below VCM, where without the equaliser it still took TOP for above VCM at 1.17 mV below (0.1 mV of TOP is about 0.1 LSB at the input). The comparator bench with the drawn equaliser resolves in 14.22 ns at -40 C and 7.85 ns at 85 C at slow, and in 7.10 and 5.67 ns at the fast_hot_low_supply crossing.
