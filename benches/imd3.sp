* imd3.sp  two-tone third-order intermodulation of the driver tile
* ---------------------------------------------------------------------------
* Two tones of rf_dbm available power each, at 2.399 and 2.400 GHz, from
* 50 ohm at RFIN; RFLOAD is loaded by 50 ohm, and the testbench reference
* and the package model are in place. imd3.py reads the record.
*
* Level: -20 dBm a tone puts the peak envelope at -14 dBm, where one tone
* is compressed by about 0.13 dB against a 1 dB point near -5 dBm; from
* -25 to -15 dBm the products rose 3.08 and 3.06 dB a dB at tt.
*
* Record: length_s (1 us) holds whole periods of both tones and of the
* products. It starts after settle_s, because the VC filter (0.5 us) and
* the gate bias move with the tones' mean power; doubling settle_s moved
* iip3_dbm by 0.003 dB and halving the step by 0.011 dB at tt (driver
* sizing report, section 8.2).
* ngspice steps at most 1/64 of a period of the upper tone; imd3.py takes
* the record on a grid of 64 points a period of it.
*
* Tolerance end: IREF 165 uA (+10 %) and LS at its short end, the package
* include's own. IIP3 was 0.28 to 0.60 dB lower at LS_min than at LS_max at
* ss_hot and ff_cold, and IREF moved it by less than 0.04 dB, least at
* +10 % at ff_cold (driver sizing report, section 8.5).
* ---------------------------------------------------------------------------

* Newton tolerance: at the default reltol of 1e-3 each step's unconverged
* residual pumps charge into the VCG net (0.5 us filter); under a -20 dBm
* tone VCG then climbs 2.3 mV a microsecond at 64 points a period and
* 12 mV at 128, and at reltol=1e-4 and 128 points 0.15 mV (driver sizing
* report, section 8.2).
.options reltol=1e-4

.param iref=165u
.csparam low_hz=2.399e9
.csparam high_hz=2.4e9
.csparam rf_dbm=-20
.csparam points=64
.csparam settle_s=1e-6
.csparam length_s=1e-6

* supply and the reference
VDD   vdd   0     dc {vdd}
XREF  refo  vdd   0     iref_source iref={iref}
VIREF refo  iref  0

* tile, pads and package
XDUT  p1    rfout p2    src   vdd   vss   iref  driver
XPAD  p1    rfout p2    src   vss   pads
XPKG  src   vss   rfout vdd   package

* two tones in series behind 50 ohm, and the load
VRF1  rf    mid   dc 0 sin(0 0 2.399e9)
VRF2  mid   0     dc 0 sin(0 0 2.4e9)
RP1   rf    p1    50
RP2   p2    0     50

* starting guess only, to spare the op a gmin stepping
.nodeset v(iref)=0.6 v(xdut.g1)=0.6 v(xdut.vcg)=0.8 v(xdut.vc)=0.8

.control
set numdgt=12

* each tone's EMF gives rf_dbm of available power
let rf_amp = 2 * sqrt(2 * 50 * 10^(rf_dbm / 10) / 1000)
alter @vrf1[sin] = [ 0 $&rf_amp $&low_hz ]
alter @vrf2[sin] = [ 0 $&rf_amp $&high_hz ]

* record
let step = 1 / (high_hz * points)
let stop = settle_s + length_s
let start = settle_s - 2 * step
save v(rf) v(p2)
tran $&step $&stop $&start $&step
write imd3.raw v(rf) v(p2)

* settings for imd3.py
let record_low_hz = low_hz
let record_high_hz = high_hz
let record_settle_s = settle_s
let record_length_s = length_s
let record_points = points
print record_low_hz record_high_hz record_settle_s record_length_s record_points
.endc
.end
