* sparam.sp  S-parameters and mu of the driver tile, 10 MHz to 60 GHz
* ---------------------------------------------------------------------------
* Ports of 50 ohm at the RFIN and RFLOAD pads, pad capacitance included.
* The package include supplies the bond wires, paddle vias and board choke,
* with ls_end and lg_end choosing the short (0) or long (1) end of LS and LG.
* Eight conditions: IREF 135 and 165 uA, each end of LS, each end of LG.
*
* The grid runs 50 points a decade from 2.4 GHz * 10^-2.4 (9.55 MHz) to
* 2.4 GHz * 10^1.4 (60.3 GHz), so that 2.4 GHz is the 121st point. The stop
* carries 1e-10 decade more, because ngspice floors the point count and then
* respaces the grid to end at the stop.
* ---------------------------------------------------------------------------

.param iref=150u a1=1 a2=0

* supply and reference
VDD   vdd   0     {vdd}
XREF  refo  vdd   0     iref_source iref={iref}
VIREF refo  iref  0

* tile, pads and package
XDUT  p1    rfout p2    src   vdd   vss   iref  driver
XPAD  p1    rfout p2    src   vss   pads
XPKG  src   vss   rfout vdd   package

* ports
VP1   n1    0     dc 0  ac {a1}
RP1   n1    p1    50
VP2   n2    0     dc 0  ac {a2}
RP2   n2    p2    50

* starting guess only, to spare the op a gmin stepping
.nodeset v(iref)=0.6 v(xdut.g1)=0.6 v(xdut.vcg)=0.8 v(xdut.vc)=0.8

.control
set numdgt=8
foreach ir 135u 165u
  foreach ls 0 1
    foreach lg 0 1
      alterparam iref = $ir
      alterparam ls_end = $ls
      alterparam lg_end = $lg
      reset
      op
      let iref_ua = i(viref) * 1e6
      print iref_ua
      alter vp1 acmag = 1
      alter vp2 acmag = 0
      ac dec 50 9.5545720932839e6 6.0285274370111e10
      write sparam_i{$ir}_ls{$ls}_lg{$lg}_1.raw v(p1) v(p2) i(vp1) i(vp2)
      alter vp1 acmag = 0
      alter vp2 acmag = 1
      ac dec 50 9.5545720932839e6 6.0285274370111e10
      write sparam_i{$ir}_ls{$ls}_lg{$lg}_2.raw v(p1) v(p2) i(vp1) i(vp2)
    end
  end
end
.endc
.end
