* gulsa analog top level with its three loops open at a pair of ports each
* bias loop from vgpb_o (OTA output) to vgpb (mirror gate)
* reference loop from rg_o (OTA output) to rg (mirror gate)
* common-mode loop from vgp_o (cmfb diode) to vgp (load gates)

.subckt gulsa_open inp inn outp outn gain3 gain2 gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0
+ half cal_en cmp_clk cmp bias_ok vgpb_o vgpb rg_o rg vgp_o vgp vdd vss

* bias
xbias nb1 nb2 vgpb vtn vcas vcl vocm bias_ok ib_ota ib_cm ib_pre ib_ota_ref vbl rg icm vdd vss gulsa_bias
xota nb2 nb1 vgpb_o ib_ota vdd vss gulsa_ota
xiref iref ra rb rg rib vdd vss gulsa_iref
xota_ref rb ra rg_o rib vdd vss gulsa_ota

* signal path
xcore inp inn vgp vcp vcl vtn vcas vbl gl3 gl2 gl1 gl0 gd3 gd2 gd1 gd0 gc3 gc2 gc1 gc0 outp outn cm
+ srcp srcn rb_core nb1 nb2 vdd vss gulsa_core

* well junctions of the core to its deep n-well at vdd, which a capacitance-only extraction
* does not give; areas and perimeters in um2 and um, as drawn
xwellp srcp vdd gulsa_pw2dn area=444.6 perim=177.7
xwelln srcn vdd gulsa_pw2dn area=444.6 perim=177.7
xwellb2 rb_core vdd gulsa_pw2dn area=125.5 perim=75.7
xwellb1 vss vdd gulsa_pw2dn area=49.7 perim=36.1

xsteer gain3 gain2 gain1 gain0 vcas vcl gl3 gl2 gl1 gl0 gd3 gd2 gd1 gd0 gc3 gc2 gc1 gc0 vdd vss
+ gulsa_steer
xcmfb cm vocm vtn vbl inp inn gain3 gain2 gain1 gain0 ib_cm vgp_o vcp icm vdd vss gulsa_cmfb

* offset cancellation
xtrim trim5 trim4 trim3 trim2 trim1 trim0 half iref outp outn vgp_o vdd vss gulsa_trimdac
xcalsw cal_en inp inn outp outn sp sn vdd vss gulsa_calsw
xpreamp sp sn pp pn cal_en ib_pre vdd vss gulsa_preamp
xlatch pp pn cmp_clk cmp vdd vss gulsa_strongarm

.ends gulsa_open
