* latch resolve time at 0.5 LSB after a full-scale opposite decision

.include $ROOT/build/netlist/coupling_caps.spice

* Preamp output swings
* small is 0.5 LSB at the converter input through an attenuation of 0.85 and the lowest
* preamp gain of the budget, 8. large stands for a full-scale input, which saturates the preamp.
.param small={0.5 * vref / 1024 * 0.85 * 8}
.param large=0.2
.param level=0.75
.param hi={vdd}

* Supply and common mode
vsupply vdd 0 {vdd}
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm_l 2
lcm vcm_l vcm 1n

* Preamp outputs behind the preamp's own load resistors
* The storage phase follows a last trial of the conversion before, as in the converter, so
* the floating tail has decayed for five clock cycles when RESET falls at 375 ns. Four trials
* of 62.5 ns follow: +large, -small, -large, +small. The swing changes 1 ns into each trial
* and LATCH is high in its second half.
vplus outp_src 0 pwl(0 {level} 438.5n {level} 439.5n {level + large / 2}
+ 501n {level + large / 2} 502n {level - small / 2} 563.5n {level - small / 2}
+ 564.5n {level - large / 2} 626n {level - large / 2} 627n {level + small / 2})
vminus outn_src 0 pwl(0 {level} 438.5n {level} 439.5n {level - large / 2}
+ 501n {level - large / 2} 502n {level + small / 2} 563.5n {level + small / 2}
+ 564.5n {level + large / 2} 626n {level + large / 2} 627n {level - small / 2})
xload_p outp_src outp 0 sky130_fd_pr__res_high_po W=1 L=80 mult=1 m=1
xload_n outn_src outn 0 sky130_fd_pr__res_high_po W=1 L=80 mult=1 m=1
xcoupling outp outn latp latn coupling_caps

* Control lines with 100 ps edges behind 100 ohm, as from a bridge
vreset reset_src 0 pwl(0 {hi} 375n {hi} 375.1n 0)
rreset reset_src reset 100
vlatch latch_src 0 pwl(0 0 31.25n 0 31.35n {hi} 62.5n {hi} 62.6n 0
+ 468.75n 0 468.85n {hi} 500n {hi} 500.1n 0
+ 531.25n 0 531.35n {hi} 562.5n {hi} 562.6n 0
+ 593.75n 0 593.85n {hi} 625n {hi} 625.1n 0
+ 656.25n 0 656.35n {hi} 687.5n {hi} 687.6n 0)
rlatch latch_src latch 100

xdut latp latn reset vcm latch comp vdd 0 latch

* Estimated wire loads between the cells, as in the comparator
cwire_outp outp 0 10f
cwire_outn outn 0 10f
cplate_outp outp 0 5f
cplate_outn outn 0 5f
cwire_latp latp 0 4f
cwire_latn latn 0 4f
cwire_reset reset 0 5f
cwire_latch latch 0 5f
cwire_comp comp 0 5f
cwire_vcm vcm 0 5f

* Controller input on COMP, one small gate sized as the library's smallest inverter
xgate_p comp_b comp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xgate_n comp_b comp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
+ nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1

.option method=gear

.control
set wr_singlescale
set wr_vecnames
save latch comp outp_src outn_src
tran 0.1n 690n
let drive = v(outp_src) - v(outn_src)
wrdata latch_resolve.txt v(latch) v(comp) drive
.endc

.end
