* mirror.sp  output-current ratio of the medium mirror, mirror_n4
* The output is held at the reference's own voltage, so the ratio carries
* no channel-length modulation. Reference current 150 uA, the driver's IREF.

.param iref=150u

VDD  vdd  0    {vdd}
IREF vdd  ref  {iref}
EOUT hold 0    ref 0 1
VOUT hold out  0
XDUT ref  out  0 0 mirror_n4

.control
op
let ratio = i(vout) / 150u
let vref = v(ref)
print ratio
print vref
.endc
.end
