* supply.sp  operating point of the driver tile with no RF
* ---------------------------------------------------------------------------
* IDD is every current the tile draws from the rail (choke, VDD pin and
* IREF). Row idd reads idd_ma, at IREF +10 %, and idd_end_ma gives it at
* each end of IREF for the spread of the mirror. The margins are printed at
* both ends of IREF, each from the devices' own |VDS| - |VDSsat|: the pmos
* output of the VC branch, the common-source device M1 and the two output
* devices of the reference. The reference's own replica currents are not
* counted in IDD. The tile's devices are probed by their names in the
* merged extraction (xvcp_xout1 for xvcp.xout1); mbark.driver.benches
* turns them back into schematic paths for the studies' runs.
* ---------------------------------------------------------------------------

.param iref=150u

* supply and reference
VDD    vdd    0      {vdd}
VITILE vdd    vdd_t  0
VICH   vdd    vdd_c  0
XREF   refo   vdd    0      iref_source iref={iref}
VIREF  refo   iref   0

* tile, pads, package and 50 ohm terminations
XDUT   p1     rfout  p2     src    vdd_t  vss    iref   driver
XPAD   p1     rfout  p2     src    vss    pads
XPKG   src    vss    rfout  vdd_c  package
RP1    p1     0      50
RP2    p2     0      50

* starting guess only, to spare the op a gmin stepping
.nodeset v(iref)=0.6 v(xdut.g1)=0.6 v(xdut.vcg)=0.8 v(xdut.vc)=0.8

.control
set numdgt=8
foreach ir 135u 165u
  alterparam iref = $ir
  reset
  op

  * currents
  let iref_ua = i(viref) * 1e6
  let idd = (i(vitile) + i(vich) + i(viref)) * 1e3
  let idd_end_ma = idd
  print iref_ua idd_end_ma

  * margins
  let iref_headroom_v = v(vdd) - v(iref)
  let vc_margin_v = abs(@n.xdut.xvcp_xout1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xvcp_xout1.nsg13_lv_pmos[vdss])
  let m1_margin_v = @n.xdut.xm12_xl1.nsg13_lv_nmos[vds] - @n.xdut.xm12_xl1.nsg13_lv_nmos[vdss]
  let ref_top = abs(@n.xref.xp1.nsg13_lv_pmos[vds]) - abs(@n.xref.xp1.nsg13_lv_pmos[vdss])
  let ref_out = abs(@n.xref.xp2.nsg13_lv_pmos[vds]) - abs(@n.xref.xp2.nsg13_lv_pmos[vdss])
  let reference_margin_v = (ref_top + ref_out - abs(ref_top - ref_out)) / 2
  print iref_headroom_v vc_margin_v m1_margin_v reference_margin_v
end

* IDD at the upper end, the last op
let idd_ma = idd
print idd_ma
.endc
.end
