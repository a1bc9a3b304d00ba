# oursarcal reset switch of X

set cell reset_switch_x
set switch_fingers 2
set dummy_fingers 1
array set width {MP1 1 MN1 0.5 MP2 2 MN2 1 MP4 1 MN4 0.5}
source layout/reset_switch.tcl
