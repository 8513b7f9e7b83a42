.subckt vco vdd_osc vss vctrl band_en0 band_en1 band_en2 band_en3 band_en4 band_en5 band_en6 band_en7 tap

* SLICE 0
* Each inverter has its own header and footer, so a disabled slice draws nothing but still loads the nodes.
Nen0p band_en0_b band_en0 vdd_osc vdd_osc pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static, switches only at a band change
Nen0n band_en0_b band_en0 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static, switches only at a band change
Cw_band_en0_b band_en0_b vss {wire_ff*wire_scale*1f}
Nh0_1 vp0_1 band_en0_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np0_1 n1 n3 vp0_1 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn0_1 n1 n3 vn0_1 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf0_1 vn0_1 band_en0 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp0_1 vp0_1 vss {wire_ff*wire_scale*1f}
Cw_vn0_1 vn0_1 vss {wire_ff*wire_scale*1f}
Nh0_2 vp0_2 band_en0_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np0_2 n2 n1 vp0_2 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn0_2 n2 n1 vn0_2 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf0_2 vn0_2 band_en0 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp0_2 vp0_2 vss {wire_ff*wire_scale*1f}
Cw_vn0_2 vn0_2 vss {wire_ff*wire_scale*1f}
Nh0_3 vp0_3 band_en0_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np0_3 n3 n2 vp0_3 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn0_3 n3 n2 vn0_3 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf0_3 vn0_3 band_en0 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp0_3 vp0_3 vss {wire_ff*wire_scale*1f}
Cw_vn0_3 vn0_3 vss {wire_ff*wire_scale*1f}

* SLICE 1
Nen1p band_en1_b band_en1 vdd_osc vdd_osc pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static, switches only at a band change
Nen1n band_en1_b band_en1 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static, switches only at a band change
Cw_band_en1_b band_en1_b vss {wire_ff*wire_scale*1f}
Nh1_1 vp1_1 band_en1_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np1_1 n1 n3 vp1_1 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn1_1 n1 n3 vn1_1 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf1_1 vn1_1 band_en1 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp1_1 vp1_1 vss {wire_ff*wire_scale*1f}
Cw_vn1_1 vn1_1 vss {wire_ff*wire_scale*1f}
Nh1_2 vp1_2 band_en1_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np1_2 n2 n1 vp1_2 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn1_2 n2 n1 vn1_2 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf1_2 vn1_2 band_en1 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp1_2 vp1_2 vss {wire_ff*wire_scale*1f}
Cw_vn1_2 vn1_2 vss {wire_ff*wire_scale*1f}
Nh1_3 vp1_3 band_en1_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np1_3 n3 n2 vp1_3 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn1_3 n3 n2 vn1_3 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf1_3 vn1_3 band_en1 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp1_3 vp1_3 vss {wire_ff*wire_scale*1f}
Cw_vn1_3 vn1_3 vss {wire_ff*wire_scale*1f}

* SLICE 2
Nen2p band_en2_b band_en2 vdd_osc vdd_osc pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static, switches only at a band change
Nen2n band_en2_b band_en2 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static, switches only at a band change
Cw_band_en2_b band_en2_b vss {wire_ff*wire_scale*1f}
Nh2_1 vp2_1 band_en2_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np2_1 n1 n3 vp2_1 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn2_1 n1 n3 vn2_1 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf2_1 vn2_1 band_en2 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp2_1 vp2_1 vss {wire_ff*wire_scale*1f}
Cw_vn2_1 vn2_1 vss {wire_ff*wire_scale*1f}
Nh2_2 vp2_2 band_en2_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np2_2 n2 n1 vp2_2 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn2_2 n2 n1 vn2_2 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf2_2 vn2_2 band_en2 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp2_2 vp2_2 vss {wire_ff*wire_scale*1f}
Cw_vn2_2 vn2_2 vss {wire_ff*wire_scale*1f}
Nh2_3 vp2_3 band_en2_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np2_3 n3 n2 vp2_3 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn2_3 n3 n2 vn2_3 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf2_3 vn2_3 band_en2 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp2_3 vp2_3 vss {wire_ff*wire_scale*1f}
Cw_vn2_3 vn2_3 vss {wire_ff*wire_scale*1f}

* SLICE 3
Nen3p band_en3_b band_en3 vdd_osc vdd_osc pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static, switches only at a band change
Nen3n band_en3_b band_en3 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static, switches only at a band change
Cw_band_en3_b band_en3_b vss {wire_ff*wire_scale*1f}
Nh3_1 vp3_1 band_en3_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np3_1 n1 n3 vp3_1 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn3_1 n1 n3 vn3_1 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf3_1 vn3_1 band_en3 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp3_1 vp3_1 vss {wire_ff*wire_scale*1f}
Cw_vn3_1 vn3_1 vss {wire_ff*wire_scale*1f}
Nh3_2 vp3_2 band_en3_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np3_2 n2 n1 vp3_2 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn3_2 n2 n1 vn3_2 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf3_2 vn3_2 band_en3 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp3_2 vp3_2 vss {wire_ff*wire_scale*1f}
Cw_vn3_2 vn3_2 vss {wire_ff*wire_scale*1f}
Nh3_3 vp3_3 band_en3_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np3_3 n3 n2 vp3_3 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn3_3 n3 n2 vn3_3 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf3_3 vn3_3 band_en3 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp3_3 vp3_3 vss {wire_ff*wire_scale*1f}
Cw_vn3_3 vn3_3 vss {wire_ff*wire_scale*1f}

* SLICE 4
Nen4p band_en4_b band_en4 vdd_osc vdd_osc pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static, switches only at a band change
Nen4n band_en4_b band_en4 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static, switches only at a band change
Cw_band_en4_b band_en4_b vss {wire_ff*wire_scale*1f}
Nh4_1 vp4_1 band_en4_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np4_1 n1 n3 vp4_1 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn4_1 n1 n3 vn4_1 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf4_1 vn4_1 band_en4 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp4_1 vp4_1 vss {wire_ff*wire_scale*1f}
Cw_vn4_1 vn4_1 vss {wire_ff*wire_scale*1f}
Nh4_2 vp4_2 band_en4_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np4_2 n2 n1 vp4_2 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn4_2 n2 n1 vn4_2 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf4_2 vn4_2 band_en4 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp4_2 vp4_2 vss {wire_ff*wire_scale*1f}
Cw_vn4_2 vn4_2 vss {wire_ff*wire_scale*1f}
Nh4_3 vp4_3 band_en4_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np4_3 n3 n2 vp4_3 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn4_3 n3 n2 vn4_3 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf4_3 vn4_3 band_en4 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp4_3 vp4_3 vss {wire_ff*wire_scale*1f}
Cw_vn4_3 vn4_3 vss {wire_ff*wire_scale*1f}

* SLICE 5
Nen5p band_en5_b band_en5 vdd_osc vdd_osc pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static, switches only at a band change
Nen5n band_en5_b band_en5 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static, switches only at a band change
Cw_band_en5_b band_en5_b vss {wire_ff*wire_scale*1f}
Nh5_1 vp5_1 band_en5_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np5_1 n1 n3 vp5_1 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn5_1 n1 n3 vn5_1 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf5_1 vn5_1 band_en5 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp5_1 vp5_1 vss {wire_ff*wire_scale*1f}
Cw_vn5_1 vn5_1 vss {wire_ff*wire_scale*1f}
Nh5_2 vp5_2 band_en5_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np5_2 n2 n1 vp5_2 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn5_2 n2 n1 vn5_2 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf5_2 vn5_2 band_en5 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp5_2 vp5_2 vss {wire_ff*wire_scale*1f}
Cw_vn5_2 vn5_2 vss {wire_ff*wire_scale*1f}
Nh5_3 vp5_3 band_en5_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np5_3 n3 n2 vp5_3 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn5_3 n3 n2 vn5_3 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf5_3 vn5_3 band_en5 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp5_3 vp5_3 vss {wire_ff*wire_scale*1f}
Cw_vn5_3 vn5_3 vss {wire_ff*wire_scale*1f}

* SLICE 6
Nen6p band_en6_b band_en6 vdd_osc vdd_osc pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static, switches only at a band change
Nen6n band_en6_b band_en6 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static, switches only at a band change
Cw_band_en6_b band_en6_b vss {wire_ff*wire_scale*1f}
Nh6_1 vp6_1 band_en6_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np6_1 n1 n3 vp6_1 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn6_1 n1 n3 vn6_1 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf6_1 vn6_1 band_en6 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp6_1 vp6_1 vss {wire_ff*wire_scale*1f}
Cw_vn6_1 vn6_1 vss {wire_ff*wire_scale*1f}
Nh6_2 vp6_2 band_en6_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np6_2 n2 n1 vp6_2 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn6_2 n2 n1 vn6_2 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf6_2 vn6_2 band_en6 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp6_2 vp6_2 vss {wire_ff*wire_scale*1f}
Cw_vn6_2 vn6_2 vss {wire_ff*wire_scale*1f}
Nh6_3 vp6_3 band_en6_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np6_3 n3 n2 vp6_3 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn6_3 n3 n2 vn6_3 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf6_3 vn6_3 band_en6 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp6_3 vp6_3 vss {wire_ff*wire_scale*1f}
Cw_vn6_3 vn6_3 vss {wire_ff*wire_scale*1f}

* SLICE 7
Nen7p band_en7_b band_en7 vdd_osc vdd_osc pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static, switches only at a band change
Nen7n band_en7_b band_en7 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static, switches only at a band change
Cw_band_en7_b band_en7_b vss {wire_ff*wire_scale*1f}
Nh7_1 vp7_1 band_en7_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np7_1 n1 n3 vp7_1 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn7_1 n1 n3 vn7_1 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf7_1 vn7_1 band_en7 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp7_1 vp7_1 vss {wire_ff*wire_scale*1f}
Cw_vn7_1 vn7_1 vss {wire_ff*wire_scale*1f}
Nh7_2 vp7_2 band_en7_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np7_2 n2 n1 vp7_2 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn7_2 n2 n1 vn7_2 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf7_2 vn7_2 band_en7 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp7_2 vp7_2 vss {wire_ff*wire_scale*1f}
Cw_vn7_2 vn7_2 vss {wire_ff*wire_scale*1f}
Nh7_3 vp7_3 band_en7_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np7_3 n3 n2 vp7_3 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn7_3 n3 n2 vn7_3 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf7_3 vn7_3 band_en7 vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp7_3 vp7_3 vss {wire_ff*wire_scale*1f}
Cw_vn7_3 vn7_3 vss {wire_ff*wire_scale*1f}

* TUNING
* A larger vctrl lets the capacitor follow its node over more of the swing, so the gain is negative.
* The tuner must charge its capacitor well within a stage delay. A weak one leaves the capacitor parked
* near vctrl - Vt, where it loads the node like a resistor and the ring speeds up instead.
Nt1 n1 vctrl c1 vss nmos_slvt l=20n nfin=1000 asej={jarea(1000)} adej={jarea(1000)} psej={jperim(1000)} pdej={jperim(1000)} ; slvt to reach the ratio in the ss_hot window, wide so R x C is a fraction of a stage delay
Ct1 c1 vss {600f*cscale} ; sets the tuning ratio, which is least at ff_cold
Cw_c1 c1 vss {wire_ff*wire_scale*1f}
Nt2 n2 vctrl c2 vss nmos_slvt l=20n nfin=1000 asej={jarea(1000)} adej={jarea(1000)} psej={jperim(1000)} pdej={jperim(1000)} ; slvt to reach the ratio in the ss_hot window, wide so R x C is a fraction of a stage delay
Ct2 c2 vss {600f*cscale} ; sets the tuning ratio, which is least at ff_cold
Cw_c2 c2 vss {wire_ff*wire_scale*1f}
Nt3 n3 vctrl c3 vss nmos_slvt l=20n nfin=1000 asej={jarea(1000)} adej={jarea(1000)} psej={jperim(1000)} pdej={jperim(1000)} ; slvt to reach the ratio in the ss_hot window, wide so R x C is a fraction of a stage delay
Ct3 c3 vss {600f*cscale} ; sets the tuning ratio, which is least at ff_cold
Cw_c3 c3 vss {wire_ff*wire_scale*1f}

* TAPS
* One tap inverter on every node keeps the three stages equally loaded. Only n3's drives the port.
Ntp1 d1 n1 vdd_osc vdd_osc pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; dummy, equal to the output tap
Ntn1 d1 n1 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; dummy, equal to the output tap
Ntp2 d2 n2 vdd_osc vdd_osc pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; dummy, equal to the output tap
Ntn2 d2 n2 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; dummy, equal to the output tap
Ntp3 tap n3 vdd_osc vdd_osc pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; drives the buffer and divider inputs
Ntn3 tap n3 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; drives the buffer and divider inputs
Cw_d1 d1 vss {wire_ff*wire_scale*1f}
Nlp1_1 e1_1 d1 vdd_osc vdd_osc pmos_rvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; load, one INVx2 input
Nln1_1 e1_1 d1 vss vss nmos_rvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; load, one INVx2 input
Cw_e1_1 e1_1 vss {wire_ff*wire_scale*1f}
Nlp1_2 e1_2 d1 vdd_osc vdd_osc pmos_rvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; load, one INVx2 input
Nln1_2 e1_2 d1 vss vss nmos_rvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; load, one INVx2 input
Cw_e1_2 e1_2 vss {wire_ff*wire_scale*1f}
Cw_d2 d2 vss {wire_ff*wire_scale*1f}
Nlp2_1 e2_1 d2 vdd_osc vdd_osc pmos_rvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; load, one INVx2 input
Nln2_1 e2_1 d2 vss vss nmos_rvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; load, one INVx2 input
Cw_e2_1 e2_1 vss {wire_ff*wire_scale*1f}
Nlp2_2 e2_2 d2 vdd_osc vdd_osc pmos_rvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; load, one INVx2 input
Nln2_2 e2_2 d2 vss vss nmos_rvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; load, one INVx2 input
Cw_e2_2 e2_2 vss {wire_ff*wire_scale*1f}

* RING NODES
Cw_n1 n1 vss {wire_ff*wire_scale*1f}
Cw_n2 n2 vss {wire_ff*wire_scale*1f}
Cw_n3 n3 vss {wire_ff*wire_scale*1f}
.ends vco
