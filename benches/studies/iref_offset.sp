* iref_offset.sp  fixed-offset cascoded pmos reference against corner
* CORNER and TEMP are replaced by iref_offset.sh before each run.
* Gate offsets are set for 150 uA at tt, 27 C and 1.2 V into a 0.6 V pin.

.param vdd=1.2 off1=0.60 off2=0.75
.lib cornerMOSlv.lib mos_CORNER
.temp TEMP

* reference, gates at fixed offsets below VDD
VDD vdd 0 {vdd}
V1  g1  0 {vdd-off1}
V2  g2  0 {vdd-off2}
XP1 mid g1 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
XP2 pin g2 mid vdd sg13_lv_pmos w=40u l=0.5u ng=8

* IREF pin held at VB
VPIN pin 0 0.6

.control
op
let iref_ua = i(vpin) * 1e6
print iref_ua
.endc
.end
