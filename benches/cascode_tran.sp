* cascode_tran.sp  100 ns carrier transient of the largest cascode stack
* Times the extracted cascode_nf240 at 2.4 GHz, 64 points a carrier period.
* The choke, source inductance and 50 ohm load are ideal bench parts.

.param fc=2.4e9

VDD  vdd 0    {vdd}
VG1  g1  0    dc 0.50 sin(0.50 0.02 {fc})
VG2  g2  0    0.85
LC   vdd dr   4.5n
RLC  dr  d    0.5
COUT d   load 1.7p
RL   load 0   50
LS   s   0    0.3n
XDUT d g1 g2 s 0 cascode_nf240

.control
tran 6.5104p 100n
meas tran vload_pp pp v(load) from=90n to=100n
meas tran idd avg i(vdd) from=90n to=100n
print vload_pp
.endc
.end
