# oursarcal reset switch of TOP

set cell reset_switch_top
set switch_fingers 8
set dummy_fingers 4
array set width {MP1 4 MN1 2 MP2 8 MN2 4 MP4 4 MN4 2}
source layout/reset_switch.tcl
