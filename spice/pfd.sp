.subckt pfd vdd vss ref div up dn

* REFERENCE ARMING LATCH
Nref_arm_p1  ref_arm    ref      vdd        vdd pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; arming has a whole cycle to settle
Nref_arm_p2  ref_arm    ref_armb vdd        vdd pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as above
Nref_arm_n1  ref_arm    ref      ref_arm_s  vss nmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as above
Nref_arm_n2  ref_arm_s  ref_armb vss        vss nmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as above
Nref_armb_p1 ref_armb   reset_n  vdd        vdd pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as above
Nref_armb_p2 ref_armb   ref_arm  vdd        vdd pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as above
Nref_armb_n1 ref_armb   ref_arm  ref_armb_s vss nmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as above
Nref_armb_n2 ref_armb_s reset_n  vss        vss nmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as above
Cw_ref_arm    ref_arm    vss {wire_ff*wire_scale*1f}
Cw_ref_armb   ref_armb   vss {wire_ff*wire_scale*1f}
Cw_ref_arm_s  ref_arm_s  vss {wire_ff*wire_scale*1f}
Cw_ref_armb_s ref_armb_s vss {wire_ff*wire_scale*1f}

* REFERENCE SET
* reset_n also forces setb high, so q is never pulled both ways while the detector clears.
Nref_setb_p1 ref_setb   ref      vdd        vdd pmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; three gate loads
Nref_setb_p2 ref_setb   ref_arm  vdd        vdd pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; rises only at reset
Nref_setb_p3 ref_setb   reset_n  vdd        vdd pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as above
Nref_setb_n1 ref_setb   ref      ref_setb_s vss nmos_slvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; stack of three, fast set edge
Nref_setb_n2 ref_setb_s ref_arm  ref_setb_u vss nmos_slvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; as above
Nref_setb_n3 ref_setb_u reset_n  vss        vss nmos_lvt  l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; as above
Nref_set_p   ref_set    ref_setb vdd        vdd pmos_slvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; sets the qb fall time
Nref_set_n   ref_set    ref_setb vss        vss nmos_slvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; as above
Cw_ref_setb   ref_setb   vss {wire_ff*wire_scale*1f}
Cw_ref_setb_s ref_setb_s vss {wire_ff*wire_scale*1f}
Cw_ref_setb_u ref_setb_u vss {wire_ff*wire_scale*1f}
Cw_ref_set    ref_set    vss {wire_ff*wire_scale*1f}

* REFERENCE STATE LATCH
* On a set qb falls through a fast inverter and NOR while q rises through one small PMOS. The two edges
* cross half supply within 1.5 ps of each other at every corner, and the slow q edge keeps each output
* NAND above 0.5 V at zero phase error. On a reset qb can rise only once q is low.
Nref_q_p1  ref_q    ref_setb vdd      vdd pmos_lvt  l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; q edge crosses with the qb edge
Nref_q_p2  ref_q_t  ref_qb   vdd      vdd pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; holds the state only
Nref_q_p3  ref_q    reset    ref_q_t  vdd pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as above
Nref_q_n1  ref_q    ref_setb ref_q_s  vss nmos_lvt  l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; clears q at reset
Nref_q_n2  ref_q_s  ref_qb   vss      vss nmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; holds the state only
Nref_q_n3  ref_q_s  reset    vss      vss nmos_lvt  l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; clears q at reset
Nref_qb_p1 ref_qb_t ref_set  vdd      vdd pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; qb rises only at reset
Nref_qb_p2 ref_qb   ref_q    ref_qb_t vdd pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as above
Nref_qb_n1 ref_qb   ref_set  vss      vss nmos_slvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; qb falls ahead of q
Nref_qb_n2 ref_qb   ref_q    vss      vss nmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; holds the state only
Cw_ref_q    ref_q    vss {wire_ff*wire_scale*1f}
Cw_ref_q_t  ref_q_t  vss {wire_ff*wire_scale*1f}
Cw_ref_q_s  ref_q_s  vss {wire_ff*wire_scale*1f}
Cw_ref_qb   ref_qb   vss {wire_ff*wire_scale*1f}
Cw_ref_qb_t ref_qb_t vss {wire_ff*wire_scale*1f}

* DIVIDER ARMING LATCH
Ndiv_arm_p1  div_arm    div      vdd        vdd pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as the reference side
Ndiv_arm_p2  div_arm    div_armb vdd        vdd pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as the reference side
Ndiv_arm_n1  div_arm    div      div_arm_s  vss nmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as the reference side
Ndiv_arm_n2  div_arm_s  div_armb vss        vss nmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as the reference side
Ndiv_armb_p1 div_armb   reset_n  vdd        vdd pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as the reference side
Ndiv_armb_p2 div_armb   div_arm  vdd        vdd pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as the reference side
Ndiv_armb_n1 div_armb   div_arm  div_armb_s vss nmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as the reference side
Ndiv_armb_n2 div_armb_s reset_n  vss        vss nmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as the reference side
Cw_div_arm    div_arm    vss {wire_ff*wire_scale*1f}
Cw_div_armb   div_armb   vss {wire_ff*wire_scale*1f}
Cw_div_arm_s  div_arm_s  vss {wire_ff*wire_scale*1f}
Cw_div_armb_s div_armb_s vss {wire_ff*wire_scale*1f}

* DIVIDER SET
Ndiv_setb_p1 div_setb   div      vdd        vdd pmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; as the reference side
Ndiv_setb_p2 div_setb   div_arm  vdd        vdd pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as the reference side
Ndiv_setb_p3 div_setb   reset_n  vdd        vdd pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as the reference side
Ndiv_setb_n1 div_setb   div      div_setb_s vss nmos_slvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; as the reference side
Ndiv_setb_n2 div_setb_s div_arm  div_setb_u vss nmos_slvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; as the reference side
Ndiv_setb_n3 div_setb_u reset_n  vss        vss nmos_lvt  l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; as the reference side
Ndiv_set_p   div_set    div_setb vdd        vdd pmos_slvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; as the reference side
Ndiv_set_n   div_set    div_setb vss        vss nmos_slvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; as the reference side
Cw_div_setb   div_setb   vss {wire_ff*wire_scale*1f}
Cw_div_setb_s div_setb_s vss {wire_ff*wire_scale*1f}
Cw_div_setb_u div_setb_u vss {wire_ff*wire_scale*1f}
Cw_div_set    div_set    vss {wire_ff*wire_scale*1f}

* DIVIDER STATE LATCH
Ndiv_q_p1  div_q    div_setb vdd      vdd pmos_lvt  l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; as the reference side
Ndiv_q_p2  div_q_t  div_qb   vdd      vdd pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as the reference side
Ndiv_q_p3  div_q    reset    div_q_t  vdd pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as the reference side
Ndiv_q_n1  div_q    div_setb div_q_s  vss nmos_lvt  l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; as the reference side
Ndiv_q_n2  div_q_s  div_qb   vss      vss nmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as the reference side
Ndiv_q_n3  div_q_s  reset    vss      vss nmos_lvt  l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; as the reference side
Ndiv_qb_p1 div_qb_t div_set  vdd      vdd pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as the reference side
Ndiv_qb_p2 div_qb   div_q    div_qb_t vdd pmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as the reference side
Ndiv_qb_n1 div_qb   div_set  vss      vss nmos_slvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; as the reference side
Ndiv_qb_n2 div_qb   div_q    vss      vss nmos_lvt  l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as the reference side
Cw_div_q    div_q    vss {wire_ff*wire_scale*1f}
Cw_div_q_t  div_q_t  vss {wire_ff*wire_scale*1f}
Cw_div_q_s  div_q_s  vss {wire_ff*wire_scale*1f}
Cw_div_qb   div_qb   vss {wire_ff*wire_scale*1f}
Cw_div_qb_t div_qb_t vss {wire_ff*wire_scale*1f}

* OUTPUT GATING
* UP = ref_q and div_qb, DN = div_q and ref_qb. The lagging edge ends the leading output through its own
* qb, and its q meets the leading side's qb already low, so the lagging output stays low.
Nupg_p1 up_b ref_q  vdd  vdd pmos_slvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; light load on q
Nupg_p2 up_b div_qb vdd  vdd pmos_slvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as above
Nupg_n1 up_b ref_q  up_s vss nmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; stack of two into one inverter
Nupg_n2 up_s div_qb vss  vss nmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; as above
Nup_p   up   up_b   vdd  vdd pmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; pump input is three fins
Nup_n   up   up_b   vss  vss nmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; as above
Ndng_p1 dn_b div_q  vdd  vdd pmos_slvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as the up gate
Ndng_p2 dn_b ref_qb vdd  vdd pmos_slvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as the up gate
Ndng_n1 dn_b div_q  dn_s vss nmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; as the up gate
Ndng_n2 dn_s ref_qb vss  vss nmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; as the up gate
Ndn_p   dn   dn_b   vdd  vdd pmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; as the up gate
Ndn_n   dn   dn_b   vss  vss nmos_slvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; as the up gate
Cw_up_b up_b vss {wire_ff*wire_scale*1f}
Cw_up_s up_s vss {wire_ff*wire_scale*1f}
Cw_dn_b dn_b vss {wire_ff*wire_scale*1f}
Cw_dn_s dn_s vss {wire_ff*wire_scale*1f}

* RESET
Nboth_p1   both_t  ref_qb vdd    vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; one inverter load
Nboth_p2   both    div_qb both_t vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as above
Nboth_n1   both    ref_qb vss    vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as above
Nboth_n2   both    div_qb vss    vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; as above
Ndelay1_p  delay1  both   vdd    vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; reset width
Ndelay1_n  delay1  both   vss    vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; reset width
Ndelay2_p  delay2  delay1 vdd    vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; reset width
Ndelay2_n  delay2  delay1 vss    vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; reset width
Nreset_n_p reset_n delay2 vdd    vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; twelve fins of gate load
Nreset_n_n reset_n delay2 vss    vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; as above
Nreset_p   reset   reset_n vdd   vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; six fins of gate load
Nreset_n   reset   reset_n vss   vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; as above
Cw_both    both    vss {wire_ff*wire_scale*1f}
Cw_both_t  both_t  vss {wire_ff*wire_scale*1f}
Cw_delay1  delay1  vss {wire_ff*wire_scale*1f}
Cw_delay2  delay2  vss {wire_ff*wire_scale*1f}
Cw_reset_n reset_n vss {wire_ff*wire_scale*1f}
Cw_reset   reset   vss {wire_ff*wire_scale*1f}
.ends pfd
