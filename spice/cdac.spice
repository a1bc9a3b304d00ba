* oursarcal capacitive DAC

.subckt cdac VIN VREF VCM TOP SAMPLE RESET D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DD
+ CAL4 CAL3 CAL2 CAL1 CAL0 FINE VDD VSS

* Input switches
* Each switch is sized by its plate's units of Cu, so every plate tracks with the same time
* constant. The drivers are held off until every switch has opened, which the switches sense
* together on opened.
xinput9 VIN b9 SAMPLE opened hold9 VDD VSS input_switch units=512
xinput8 VIN b8 SAMPLE opened hold8 VDD VSS input_switch units=256
xinput7 VIN b7 SAMPLE opened hold7 VDD VSS input_switch units=128
xinput6 VIN b6 SAMPLE opened hold6 VDD VSS input_switch units=64
xinput5 VIN b5 SAMPLE opened hold5 VDD VSS input_switch units=32
xinput4 VIN b4 SAMPLE opened hold4 VDD VSS input_switch units=16
xinput3 VIN b3 SAMPLE opened hold3 VDD VSS input_switch units=8
xinput2 VIN b2 SAMPLE opened hold2 VDD VSS input_switch units=4
xinput1 VIN b1 SAMPLE opened hold1 VDD VSS input_switch units=2
xinput0 VIN b0 SAMPLE opened hold0 VDD VSS input_switch units=1
xinputd VIN bd SAMPLE opened holdd VDD VSS input_switch units=1

* Plate drivers
* Each driver is sized by its plate's units of Cu. Plates below 64 Cu get the 64 Cu driver and
* settle first, so they never lag the held plates.
xdriver9 b9 D9 hold9 VREF VDD VSS plate_driver units=512
xdriver8 b8 D8 hold8 VREF VDD VSS plate_driver units=256
xdriver7 b7 D7 hold7 VREF VDD VSS plate_driver units=128
xdriver6 b6 D6 hold6 VREF VDD VSS plate_driver units=64
xdriver5 b5 D5 hold5 VREF VDD VSS plate_driver units=32
xdriver4 b4 D4 hold4 VREF VDD VSS plate_driver units=16
xdriver3 b3 D3 hold3 VREF VDD VSS plate_driver units=8
xdriver2 b2 D2 hold2 VREF VDD VSS plate_driver units=4
xdriver1 b1 D1 hold1 VREF VDD VSS plate_driver units=2
xdriver0 b0 D0 hold0 VREF VDD VSS plate_driver units=1
xdriverd bd DD holdd VREF VDD VSS plate_driver units=1

* Calibration DAC drivers
* The calibration plates are driven in every phase. FINE swings them to VCM instead of VREF,
* which halves the calibration step.
xcaldriver4 k4 CAL4 FINE VREF VCM VDD VSS cal_driver units=16
xcaldriver3 k3 CAL3 FINE VREF VCM VDD VSS cal_driver units=8
xcaldriver2 k2 CAL2 FINE VREF VCM VDD VSS cal_driver units=4
xcaldriver1 k1 CAL1 FINE VREF VCM VDD VSS cal_driver units=2
xcaldriver0 k0 CAL0 FINE VREF VCM VDD VSS cal_driver units=1

* Reset switches
* TOP needs a 16 um switch to settle while the whole array tracks. X carries only 43 Cu, so
* 4 um serves it and its charge injection stays small.
xresettop TOP RESET VCM VDD VSS reset_switch_top
xresetx x RESET VCM VDD VSS reset_switch_x

* Array
xarray TOP x b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd k4 k3 k2 k1 k0 VSS cap_array

* Estimated wire load
* The array's own wiring comes from its extraction. TOP then runs about 150 um of metal 4
* from the array's edge to the preamp input, at about 0.17 fF/um to substrate and unrelated
* metal. The preamp gate is a real device in the comparator, so it is not counted here.
ctop_wire TOP VSS 26f

.ends cdac
