.subckt vco_slice vdd_osc vss n1 n2 n3 band_en

* ENABLE
* Each inverter has its own header and footer, so a disabled slice draws nothing but still loads the nodes.
Nenp band_en_b band_en vdd_osc vdd_osc pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static, switches only at a band change
Nenn band_en_b band_en vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static, switches only at a band change
Cw_band_en_b band_en_b vss {wire_ff*wire_scale*1f}

* STAGE 1
Nh1 vp1 band_en_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np1 n1 n3 vp1 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn1 n1 n3 vn1 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf1 vn1 band_en vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp1 vp1 vss {wire_ff*wire_scale*1f}
Cw_vn1 vn1 vss {wire_ff*wire_scale*1f}

* STAGE 2
Nh2 vp2 band_en_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np2 n2 n1 vp2 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn2 n2 n1 vn2 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf2 vn2 band_en vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp2 vp2 vss {wire_ff*wire_scale*1f}
Cw_vn2 vn2 vss {wire_ff*wire_scale*1f}

* STAGE 3
Nh3 vp3 band_en_b vdd_osc vdd_osc pmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; header, minimum length and full width so it drops little when on
Np3 n3 n2 vp3 vdd_osc pmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; long for flicker, fins set ring power
Nn3 n3 n2 vn3 vss nmos_lvt l=92n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; length sets band 8's top, fins equal to the PMOS for a mid-rail threshold
Nf3 vn3 band_en vss vss nmos_lvt l=20n nfin=100 asej={jarea(100)} adej={jarea(100)} psej={jperim(100)} pdej={jperim(100)} ; footer, minimum length and full width so it drops little when on
Cw_vp3 vp3 vss {wire_ff*wire_scale*1f}
Cw_vn3 vn3 vss {wire_ff*wire_scale*1f}
.ends vco_slice

.subckt vco vdd_osc vss vctrl band_en0 band_en1 band_en2 band_en3 band_en4 band_en5 band_en6 band_en7 tap

* SLICES
* The band is the number of enabled slices.
Xslice0 vdd_osc vss n1 n2 n3 band_en0 vco_slice
Xslice1 vdd_osc vss n1 n2 n3 band_en1 vco_slice
Xslice2 vdd_osc vss n1 n2 n3 band_en2 vco_slice
Xslice3 vdd_osc vss n1 n2 n3 band_en3 vco_slice
Xslice4 vdd_osc vss n1 n2 n3 band_en4 vco_slice
Xslice5 vdd_osc vss n1 n2 n3 band_en5 vco_slice
Xslice6 vdd_osc vss n1 n2 n3 band_en6 vco_slice
Xslice7 vdd_osc vss n1 n2 n3 band_en7 vco_slice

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
