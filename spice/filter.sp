.subckt filter vdd vdd_osc vss vctrl preset_en preset_sel0 preset_sel1 hold_sel0 hold_sel1

* LOOP FILTER
* The zero resistor reaches C1 through a switch that opens during preset, so the taps never carry the
* resistor current and vctrl steps between taps on C2 alone. The switch adds 2 to 3% to R over the window.
* C1 and C2 return to the ring's rail, not to ground. Ripple on vdd_osc then moves vctrl with it, and the
* negative tuning gain takes back most of what the rail adds to the ring's speed.
Rzero vctrl zero {3.3k*rscale}
Cone c1top vdd_osc {30p*cscale}
Ctwo vctrl vdd_osc {1.9p*cscale}
Nser_n zero enb c1top vss nmos_lvt l=20n nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)} ; 87 ohm as a pair at mid-window, tt
Nser_p zero enp c1top vdd pmos_lvt l=20n nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)} ; pair keeps Ron flat over the window
Cw_zero zero vss {wire_ff*wire_scale*1f}
Cw_c1top c1top vss {wire_ff*wire_scale*1f}

* CONTROL INVERTERS
Nenb_p enb preset_en vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; drives the 96-fin switch gate
Nenb_n enb preset_en vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; drives the 96-fin switch gate
Nenp_p enp enb vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; drives the 96-fin switch gate
Nenp_n enp enb vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; drives the 96-fin switch gate
Ns0b_p sel0b preset_sel0 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; two small gates
Ns0b_n sel0b preset_sel0 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; two small gates
Ns1b_p sel1b preset_sel1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; two small gates
Ns1b_n sel1b preset_sel1 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; two small gates
Nh0b_p hsel0b hold_sel0 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; two small gates
Nh0b_n hsel0b hold_sel0 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; two small gates
Nh1b_p hsel1b hold_sel1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; two small gates
Nh1b_n hsel1b hold_sel1 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; two small gates
Cw_enb enb vss {wire_ff*wire_scale*1f}
Cw_enp enp vss {wire_ff*wire_scale*1f}
Cw_sel0b sel0b vss {wire_ff*wire_scale*1f}
Cw_sel1b sel1b vss {wire_ff*wire_scale*1f}
Cw_hsel0b hsel0b vss {wire_ff*wire_scale*1f}
Cw_hsel1b hsel1b vss {wire_ff*wire_scale*1f}

* TAP DECODE
* Code 3 selects the closing tap, like code 2.
Nfastb_pa fastb preset_en vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static select, speed not needed
Nfastb_pb fastb sel1b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; sized with the first device of its gate
Nfastb_pc fastb sel0b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; sized with the first device of its gate
Nfastb_na fastb preset_en fast_s1 vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; 3 fins offsets the three-high stack
Nfastb_nb fast_s1 sel1b fast_s2 vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; sized with the first device of its gate
Nfastb_nc fast_s2 sel0b vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; sized with the first device of its gate
Cw_fastb fastb vss {wire_ff*wire_scale*1f}
Cw_fast_s1 fast_s1 vss {wire_ff*wire_scale*1f}
Cw_fast_s2 fast_s2 vss {wire_ff*wire_scale*1f}
Nfast_p fast fastb vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; drives one 24-fin switch gate
Nfast_n fast fastb vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; drives one 24-fin switch gate
Cw_fast fast vss {wire_ff*wire_scale*1f}

Nslowb_pa slowb preset_en vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static select, speed not needed
Nslowb_pb slowb sel1b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; sized with the first device of its gate
Nslowb_pc slowb preset_sel0 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; sized with the first device of its gate
Nslowb_na slowb preset_en slow_s1 vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; 3 fins offsets the three-high stack
Nslowb_nb slow_s1 sel1b slow_s2 vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; sized with the first device of its gate
Nslowb_nc slow_s2 preset_sel0 vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; sized with the first device of its gate
Cw_slowb slowb vss {wire_ff*wire_scale*1f}
Cw_slow_s1 slow_s1 vss {wire_ff*wire_scale*1f}
Cw_slow_s2 slow_s2 vss {wire_ff*wire_scale*1f}
Nslow_p slow slowb vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; drives one 24-fin switch gate
Nslow_n slow slowb vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; drives one 24-fin switch gate
Cw_slow slow vss {wire_ff*wire_scale*1f}

Ncloseb_pa closeb preset_en vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static select, speed not needed
Ncloseb_pb closeb preset_sel1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; sized with the first device of its gate
Ncloseb_na closeb preset_en close_s vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; sized with the first device of its gate
Ncloseb_nb close_s preset_sel1 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; sized with the first device of its gate
Cw_closeb closeb vss {wire_ff*wire_scale*1f}
Cw_close_s close_s vss {wire_ff*wire_scale*1f}
Nclose_p close closeb vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; drives one 24-fin switch gate
Nclose_n close closeb vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; drives one 24-fin switch gate
Cw_close close vss {wire_ff*wire_scale*1f}

* HOLD DECODE
Nhold_fastb_pa hold_fastb preset_en vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; drives a 240-fin switch gate
Nhold_fastb_pb hold_fastb hsel1b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; sized with the first device of its gate
Nhold_fastb_pc hold_fastb hsel0b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; sized with the first device of its gate
Nhold_fastb_na hold_fastb preset_en hold_fast_s1 vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; wider for the three-high stack
Nhold_fastb_nb hold_fast_s1 hsel1b hold_fast_s2 vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; sized with the first device of its gate
Nhold_fastb_nc hold_fast_s2 hsel0b vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; sized with the first device of its gate
Cw_hold_fastb hold_fastb vss {wire_ff*wire_scale*1f}
Cw_hold_fast_s1 hold_fast_s1 vss {wire_ff*wire_scale*1f}
Cw_hold_fast_s2 hold_fast_s2 vss {wire_ff*wire_scale*1f}
Nhold_fast_p hold_fast hold_fastb vdd vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} ; drives a 240-fin switch gate
Nhold_fast_n hold_fast hold_fastb vss vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} ; drives a 240-fin switch gate
Cw_hold_fast hold_fast vss {wire_ff*wire_scale*1f}

Nhold_slowb_pa hold_slowb preset_en vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; drives a 240-fin switch gate
Nhold_slowb_pb hold_slowb hsel1b vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; sized with the first device of its gate
Nhold_slowb_pc hold_slowb hold_sel0 vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; sized with the first device of its gate
Nhold_slowb_na hold_slowb preset_en hold_slow_s1 vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; wider for the three-high stack
Nhold_slowb_nb hold_slow_s1 hsel1b hold_slow_s2 vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; sized with the first device of its gate
Nhold_slowb_nc hold_slow_s2 hold_sel0 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; sized with the first device of its gate
Cw_hold_slowb hold_slowb vss {wire_ff*wire_scale*1f}
Cw_hold_slow_s1 hold_slow_s1 vss {wire_ff*wire_scale*1f}
Cw_hold_slow_s2 hold_slow_s2 vss {wire_ff*wire_scale*1f}
Nhold_slow_p hold_slow hold_slowb vdd vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} ; drives a 240-fin switch gate
Nhold_slow_n hold_slow hold_slowb vss vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} ; drives a 240-fin switch gate
Cw_hold_slow hold_slow vss {wire_ff*wire_scale*1f}

Nhold_closeb_pa hold_closeb preset_en vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; drives a 240-fin switch gate
Nhold_closeb_pb hold_closeb hold_sel1 vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; sized with the first device of its gate
Nhold_closeb_na hold_closeb preset_en hold_close_s vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; sized with the first device of its gate
Nhold_closeb_nb hold_close_s hold_sel1 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; sized with the first device of its gate
Cw_hold_closeb hold_closeb vss {wire_ff*wire_scale*1f}
Cw_hold_close_s hold_close_s vss {wire_ff*wire_scale*1f}
Nhold_close_p hold_close hold_closeb vdd vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} ; drives a 240-fin switch gate
Nhold_close_n hold_close hold_closeb vss vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} ; drives a 240-fin switch gate
Cw_hold_close hold_close vss {wire_ff*wire_scale*1f}

* STRING ENABLE
* The strings turn off three and four gate delays after preset_en falls, once every tap switch is open.
* A string whose footer opened first would pull its taps towards vdd through a switch still on,
* and C1 with them.
Nstr1_p string1 preset_en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; delay only
Nstr1_n string1 preset_en vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; delay only
Nstr2_p string2 string1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; delay only
Nstr2_n string2 string1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; delay only
Nstrb_p string_enb string2 vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; drives both headers
Nstrb_n string_enb string2 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; drives both headers
Nstr_p string_en string_enb vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; drives both footers
Nstr_n string_en string_enb vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; drives both footers
Cw_string1 string1 vss {wire_ff*wire_scale*1f}
Cw_string2 string2 vss {wire_ff*wire_scale*1f}
Cw_string_enb string_enb vss {wire_ff*wire_scale*1f}
Cw_string_en string_en vss {wire_ff*wire_scale*1f}

* TAP STRING
* The taps are fractions of vdd (0.380, 0.537 and 0.695), set by the resistors, since header and footer
* drop under 4% each: at ss_hot 252, 356 and 460 mV, at ff_cold 279, 396 and 512 mV. Both ends lie
* inside the window at the lowest supply, where it is narrowest as a fraction of vdd.
Nhead top string_enb vdd vdd pmos_lvt l=20n nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)} ; drops 2.5% of vdd at tt, 3.2% at ss_hot
Rtop top tslow {840*rscale}
Rupper tslow tclose {472.5*rscale}
Rlower tclose tfast {472.5*rscale}
Rbottom tfast bot {1065*rscale}
Nfoot bot string_en vss vss nmos_lvt l=20n nfin=72 asej={jarea(72)} adej={jarea(72)} psej={jperim(72)} pdej={jperim(72)} ; drops 2.4% of vdd at tt, 2.8% at ss_hot
Cw_top top vss {wire_ff*wire_scale*1f}
Cw_tslow tslow vss {wire_ff*wire_scale*1f}
Cw_tclose tclose vss {wire_ff*wire_scale*1f}
Cw_tfast tfast vss {wire_ff*wire_scale*1f}
Cw_bot bot vss {wire_ff*wire_scale*1f}

* HOLD STRING
* The tap string at a sixth of its impedance, so that the taps match and C1 settles within one count.
Nhead_hold hold_top string_enb vdd vdd pmos_lvt l=20n nfin=576 asej={jarea(576)} adej={jarea(576)} psej={jperim(576)} pdej={jperim(576)} ; 6 x Nhead
Rhold_top hold_top hold_tslow {840*rscale/6}
Rhold_upper hold_tslow hold_tclose {472.5*rscale/6}
Rhold_lower hold_tclose hold_tfast {472.5*rscale/6}
Rhold_bottom hold_tfast hold_bot {1065*rscale/6}
Nfoot_hold hold_bot string_en vss vss nmos_lvt l=20n nfin=432 asej={jarea(432)} adej={jarea(432)} psej={jperim(432)} pdej={jperim(432)} ; 6 x Nfoot
Cw_hold_top hold_top vss {wire_ff*wire_scale*1f}
Cw_hold_tslow hold_tslow vss {wire_ff*wire_scale*1f}
Cw_hold_tclose hold_tclose vss {wire_ff*wire_scale*1f}
Cw_hold_tfast hold_tfast vss {wire_ff*wire_scale*1f}
Cw_hold_bot hold_bot vss {wire_ff*wire_scale*1f}

* KEEPERS
* The keepers are always on (about 23 uA each) at ten times the tap string's impedance, with its fractions
* at tt. They hold the taps while the strings are off, because a floating string settles where its header
* and footer leakage balance and drives the difference through the open switches into the filter (tens of
* nA at 125 C).
Rkeep_top vdd tslow {9150*rscale}
Rkeep_upper tslow tclose {4725*rscale}
Rkeep_lower tclose tfast {4725*rscale}
Rkeep_bottom tfast vss {11400*rscale}
Rkeep_hold_top vdd hold_tslow {9150*rscale}
Rkeep_hold_upper hold_tslow hold_tclose {4725*rscale}
Rkeep_hold_lower hold_tclose hold_tfast {4725*rscale}
Rkeep_hold_bottom hold_tfast vss {11400*rscale}

* TAP SWITCHES
Nsw_fast_n vctrl fast tfast vss nmos_rvt l=20n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)} ; rvt for leakage, C2 settles to 1 mV in 17 ns at ss_hot
Nsw_fast_p vctrl fastb tfast vdd pmos_rvt l=20n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)} ; matched pair cancels most injected charge
Nsw_slow_n vctrl slow tslow vss nmos_rvt l=20n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)} ; same as the fast switch
Nsw_slow_p vctrl slowb tslow vdd pmos_rvt l=20n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)} ; same as the fast switch
Nsw_close_n vctrl close tclose vss nmos_rvt l=20n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)} ; same as the fast switch
Nsw_close_p vctrl closeb tclose vdd pmos_rvt l=20n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)} ; same as the fast switch

* HOLD SWITCHES
Nsw_hold_fast_n c1top hold_fast hold_tfast vss nmos_rvt l=20n nfin=240 asej={jarea(240)} adej={jarea(240)} psej={jperim(240)} pdej={jperim(240)} ; rvt for leakage, C1 settles to 1 mV in 42 ns at ss_hot
Nsw_hold_fast_p c1top hold_fastb hold_tfast vdd pmos_rvt l=20n nfin=240 asej={jarea(240)} adej={jarea(240)} psej={jperim(240)} pdej={jperim(240)} ; pair keeps Ron flat over the window
Nsw_hold_slow_n c1top hold_slow hold_tslow vss nmos_rvt l=20n nfin=240 asej={jarea(240)} adej={jarea(240)} psej={jperim(240)} pdej={jperim(240)} ; rvt for leakage, C1 settles to 1 mV in 42 ns at ss_hot
Nsw_hold_slow_p c1top hold_slowb hold_tslow vdd pmos_rvt l=20n nfin=240 asej={jarea(240)} adej={jarea(240)} psej={jperim(240)} pdej={jperim(240)} ; pair keeps Ron flat over the window
Nsw_hold_close_n c1top hold_close hold_tclose vss nmos_rvt l=20n nfin=240 asej={jarea(240)} adej={jarea(240)} psej={jperim(240)} pdej={jperim(240)} ; rvt for leakage, C1 settles to 1 mV in 42 ns at ss_hot
Nsw_hold_close_p c1top hold_closeb hold_tclose vdd pmos_rvt l=20n nfin=240 asej={jarea(240)} adej={jarea(240)} psej={jperim(240)} pdej={jperim(240)} ; pair keeps Ron flat over the window
.ends filter
