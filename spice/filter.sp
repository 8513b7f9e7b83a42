.subckt filter vdd vss vctrl preset_en preset_sel0 preset_sel1

* LOOP FILTER
* The zero resistor reaches C1 through a switch that opens during preset, so the taps never carry the
* resistor current and vctrl steps between taps on C2 alone. The switch adds 2 to 3% to R over the window.
Rzero vctrl zero {3.3k*rscale}
Cone c1top vss {30p*cscale}
Ctwo vctrl vss {1.9p*cscale}
Nser_n zero enb c1top vss nmos_lvt l=20n nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)} ; 87 ohm as a pair at mid-window, tt
Nser_p zero enp c1top vdd pmos_lvt l=20n nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)} ; pair keeps Ron flat over the window
Cw_zero zero vss {wire_ff*1f}
Cw_c1top c1top vss {wire_ff*1f}

* CONTROL INVERTERS
Nenb_p enb preset_en vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; drives the 96-fin switch gate
Nenb_n enb preset_en vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; drives the 96-fin switch gate
Nenp_p enp enb vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; drives the 96-fin switch gate
Nenp_n enp enb vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; drives the 96-fin switch gate
Ns0b_p sel0b preset_sel0 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; two small gates
Ns0b_n sel0b preset_sel0 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; two small gates
Ns1b_p sel1b preset_sel1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; two small gates
Ns1b_n sel1b preset_sel1 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; two small gates
Cw_enb enb vss {wire_ff*1f}
Cw_enp enp vss {wire_ff*1f}
Cw_sel0b sel0b vss {wire_ff*1f}
Cw_sel1b sel1b vss {wire_ff*1f}

* TAP DECODE
* Code 3 selects the closing tap, like code 2.
Nfastb_pa fastb preset_en vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static select, speed not needed
Nfastb_pb fastb sel1b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; sized with the first device of its gate
Nfastb_pc fastb sel0b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; sized with the first device of its gate
Nfastb_na fastb preset_en fast_s1 vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; 3 fins offsets the three-high stack
Nfastb_nb fast_s1 sel1b fast_s2 vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; sized with the first device of its gate
Nfastb_nc fast_s2 sel0b vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; sized with the first device of its gate
Cw_fastb fastb vss {wire_ff*1f}
Cw_fast_s1 fast_s1 vss {wire_ff*1f}
Cw_fast_s2 fast_s2 vss {wire_ff*1f}
Nfast_p fast fastb vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; drives one 24-fin switch gate
Nfast_n fast fastb vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; drives one 24-fin switch gate
Cw_fast fast vss {wire_ff*1f}

Nslowb_pa slowb preset_en vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static select, speed not needed
Nslowb_pb slowb sel1b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; sized with the first device of its gate
Nslowb_pc slowb preset_sel0 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; sized with the first device of its gate
Nslowb_na slowb preset_en slow_s1 vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; 3 fins offsets the three-high stack
Nslowb_nb slow_s1 sel1b slow_s2 vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; sized with the first device of its gate
Nslowb_nc slow_s2 preset_sel0 vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; sized with the first device of its gate
Cw_slowb slowb vss {wire_ff*1f}
Cw_slow_s1 slow_s1 vss {wire_ff*1f}
Cw_slow_s2 slow_s2 vss {wire_ff*1f}
Nslow_p slow slowb vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; drives one 24-fin switch gate
Nslow_n slow slowb vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; drives one 24-fin switch gate
Cw_slow slow vss {wire_ff*1f}

Nclosb_pa closeb preset_en vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static select, speed not needed
Nclosb_pb closeb preset_sel1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; sized with the first device of its gate
Nclosb_na closeb preset_en close_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; sized with the first device of its gate
Nclosb_nb close_s preset_sel1 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; sized with the first device of its gate
Cw_closeb closeb vss {wire_ff*1f}
Cw_close_s close_s vss {wire_ff*1f}
Nclose_p close closeb vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; drives one 24-fin switch gate
Nclose_n close closeb vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; drives one 24-fin switch gate
Cw_close close vss {wire_ff*1f}

* TAP STRING
* The taps are fractions of vdd (0.357, 0.536 and 0.714 with the gate drops), so they follow the supply:
* at ss_hot 243, 354 and 465 mV, at ff_cold 260, 396 and 532 mV. The window's slow end is vdd - 0.2 V,
* which the fraction meets at both extremes within 3 mV.
* The gates leave the string floating when off. The PMOS header and NMOS footer leak about equally at
* 125 C, so the string stays near vctrl and draws under 3 nA from it.
Nhead top enb vdd vdd pmos_rvt l=40n nfin=48 asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)} ; long rvt, leak matched to Nfoot, drops 8% of vdd
Rtop top tslow {632*rscale}
Rupper tslow tclose {542*rscale}
Rlower tclose tfast {542*rscale}
Rbottom tfast bot {685*rscale}
Nfoot bot preset_en vss vss nmos_lvt l=40n nfin=18 asej={jarea(18)} adej={jarea(18)} psej={jperim(18)} pdej={jperim(18)} ; long lvt, leak matched to Nhead, drops 13% of vdd
Cw_top top vss {wire_ff*1f}
Cw_tslow tslow vss {wire_ff*1f}
Cw_tclose tclose vss {wire_ff*1f}
Cw_tfast tfast vss {wire_ff*1f}
Cw_bot bot vss {wire_ff*1f}

* HOLD STRING
* A copy of the closing tap for C1 alone, so that C1's charging current never moves the vctrl taps.
Nhead_hold htop enb vdd vdd pmos_rvt l=40n nfin=48 asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)} ; same as Nhead, so the tap ratio matches
Rhold_top htop hold {1174*rscale}
Rhold_bottom hold hbot {1227*rscale}
Nfoot_hold hbot preset_en vss vss nmos_lvt l=40n nfin=18 asej={jarea(18)} adej={jarea(18)} psej={jperim(18)} pdej={jperim(18)} ; same as Nfoot
Cw_htop htop vss {wire_ff*1f}
Cw_hold hold vss {wire_ff*1f}
Cw_hbot hbot vss {wire_ff*1f}

* TAP SWITCHES
Nsw_fast_n vctrl fast tfast vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)} ; C2 settles to 1 mV in 11 ns at tt, 18 ns at ss_hot
Nsw_fast_p vctrl fastb tfast vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)} ; matched pair cancels most injected charge
Nsw_slow_n vctrl slow tslow vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)} ; same as the fast switch
Nsw_slow_p vctrl slowb tslow vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)} ; same as the fast switch
Nsw_close_n vctrl close tclose vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)} ; same as the fast switch
Nsw_close_p vctrl closeb tclose vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)} ; same as the fast switch
Nsw_hold_n c1top enp hold vss nmos_lvt l=20n nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)} ; 30 pF settles in about 35 ns at ss_hot
Nsw_hold_p c1top enb hold vdd pmos_lvt l=20n nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)} ; 30 pF settles in about 35 ns at ss_hot
.ends filter
