* oursarcal capacitive DAC

.subckt cdac VIN VREF VCM TOP SAMPLE RESET D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DD
+ CAL4 CAL3 CAL2 CAL1 CAL0 VDD VSS

* Input switches
* One input_switch is a 32 Cu slice, so each plate gets one slice per 32 Cu and the
* plates below 32 Cu get one each. Oversized switches on the small plates only add
* channel charge on VIN, which the 200 ohm source turns into distortion.
xinput9_0 VIN b9 SAMPLE VDD VSS input_switch
xinput9_1 VIN b9 SAMPLE VDD VSS input_switch
xinput9_2 VIN b9 SAMPLE VDD VSS input_switch
xinput9_3 VIN b9 SAMPLE VDD VSS input_switch
xinput9_4 VIN b9 SAMPLE VDD VSS input_switch
xinput9_5 VIN b9 SAMPLE VDD VSS input_switch
xinput9_6 VIN b9 SAMPLE VDD VSS input_switch
xinput9_7 VIN b9 SAMPLE VDD VSS input_switch
xinput9_8 VIN b9 SAMPLE VDD VSS input_switch
xinput9_9 VIN b9 SAMPLE VDD VSS input_switch
xinput9_10 VIN b9 SAMPLE VDD VSS input_switch
xinput9_11 VIN b9 SAMPLE VDD VSS input_switch
xinput9_12 VIN b9 SAMPLE VDD VSS input_switch
xinput9_13 VIN b9 SAMPLE VDD VSS input_switch
xinput9_14 VIN b9 SAMPLE VDD VSS input_switch
xinput9_15 VIN b9 SAMPLE VDD VSS input_switch
xinput8_0 VIN b8 SAMPLE VDD VSS input_switch
xinput8_1 VIN b8 SAMPLE VDD VSS input_switch
xinput8_2 VIN b8 SAMPLE VDD VSS input_switch
xinput8_3 VIN b8 SAMPLE VDD VSS input_switch
xinput8_4 VIN b8 SAMPLE VDD VSS input_switch
xinput8_5 VIN b8 SAMPLE VDD VSS input_switch
xinput8_6 VIN b8 SAMPLE VDD VSS input_switch
xinput8_7 VIN b8 SAMPLE VDD VSS input_switch
xinput7_0 VIN b7 SAMPLE VDD VSS input_switch
xinput7_1 VIN b7 SAMPLE VDD VSS input_switch
xinput7_2 VIN b7 SAMPLE VDD VSS input_switch
xinput7_3 VIN b7 SAMPLE VDD VSS input_switch
xinput6_0 VIN b6 SAMPLE VDD VSS input_switch
xinput6_1 VIN b6 SAMPLE VDD VSS input_switch
xinput5_0 VIN b5 SAMPLE VDD VSS input_switch
xinput4_0 VIN b4 SAMPLE VDD VSS input_switch
xinput3_0 VIN b3 SAMPLE VDD VSS input_switch
xinput2_0 VIN b2 SAMPLE VDD VSS input_switch
xinput1_0 VIN b1 SAMPLE VDD VSS input_switch
xinput0_0 VIN b0 SAMPLE VDD VSS input_switch
xinputd_0 VIN bd SAMPLE VDD VSS input_switch

* Plate drivers
* One plate_driver is a 64 Cu slice, eight on the MSB plate. Plates below 64 Cu get
* one slice each and settle first, so the series resistors inside the driver are sized
* to keep the held plates from lagging.
xdriver9_0 b9 D9 SAMPLE VREF VDD VSS plate_driver
xdriver9_1 b9 D9 SAMPLE VREF VDD VSS plate_driver
xdriver9_2 b9 D9 SAMPLE VREF VDD VSS plate_driver
xdriver9_3 b9 D9 SAMPLE VREF VDD VSS plate_driver
xdriver9_4 b9 D9 SAMPLE VREF VDD VSS plate_driver
xdriver9_5 b9 D9 SAMPLE VREF VDD VSS plate_driver
xdriver9_6 b9 D9 SAMPLE VREF VDD VSS plate_driver
xdriver9_7 b9 D9 SAMPLE VREF VDD VSS plate_driver
xdriver8_0 b8 D8 SAMPLE VREF VDD VSS plate_driver
xdriver8_1 b8 D8 SAMPLE VREF VDD VSS plate_driver
xdriver8_2 b8 D8 SAMPLE VREF VDD VSS plate_driver
xdriver8_3 b8 D8 SAMPLE VREF VDD VSS plate_driver
xdriver7_0 b7 D7 SAMPLE VREF VDD VSS plate_driver
xdriver7_1 b7 D7 SAMPLE VREF VDD VSS plate_driver
xdriver6_0 b6 D6 SAMPLE VREF VDD VSS plate_driver
xdriver5_0 b5 D5 SAMPLE VREF VDD VSS plate_driver
xdriver4_0 b4 D4 SAMPLE VREF VDD VSS plate_driver
xdriver3_0 b3 D3 SAMPLE VREF VDD VSS plate_driver
xdriver2_0 b2 D2 SAMPLE VREF VDD VSS plate_driver
xdriver1_0 b1 D1 SAMPLE VREF VDD VSS plate_driver
xdriver0_0 b0 D0 SAMPLE VREF VDD VSS plate_driver
xdriverd_0 bd DD SAMPLE VREF VDD VSS plate_driver

* Calibration DAC drivers
* SAMPLE is tied low, so the calibration plates are driven in every phase.
xcaldriver4 k4 CAL4 VSS VREF VDD VSS plate_driver
xcaldriver3 k3 CAL3 VSS VREF VDD VSS plate_driver
xcaldriver2 k2 CAL2 VSS VREF VDD VSS plate_driver
xcaldriver1 k1 CAL1 VSS VREF VDD VSS plate_driver
xcaldriver0 k0 CAL0 VSS VREF VDD VSS plate_driver

* Reset switches
* Three slices on TOP hold it near VCM while the whole array tracks. X carries only
* 43 Cu, so one slice serves it and its charge injection stays small.
xresettop0 TOP RESET VCM VDD VSS reset_switch
xresettop1 TOP RESET VCM VDD VSS reset_switch
xresettop2 TOP RESET VCM VDD VSS reset_switch
xresetx x RESET VCM VDD VSS reset_switch

* Array
xarray TOP x b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd k4 k3 k2 k1 k0 VSS cap_array

* Estimated wire load
* The array's own wiring comes from its extraction. TOP then runs about 150 um of metal 4
* from the array's edge to the preamp input, at about 0.17 fF/um to substrate and unrelated
* metal. The preamp gate is a real device in the comparator, so it is not counted here.
ctop_wire TOP VSS 26f

.ends cdac
