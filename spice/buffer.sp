.subckt buffer vdd vss in en clk_out

* ENABLE LATCH
* Transparent while in is low, so en reaches the gate only between pulses and clk_out stops low.
* An en edge within about 7 ps of the rising edge of in can shorten that one high phase, never to a runt.
Ninb_p inb in vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; latch clock only, keeps the tap load small
Ninb_n inb in vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; latch clock only, keeps the tap load small
Nlatch_dp latch_p en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; en is static, minimum size
Nlatch_cp qb in latch_p vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; minimum load on the tap
Nlatch_cn qb inb latch_n vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; sized with the first device of its gate
Nlatch_dn latch_n en vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; sized with the first device of its gate
Nq_p q qb vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; drives the gate and the keeper
Nq_n q qb vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; drives the gate and the keeper
* The keeper holds qb while in is high, so the latch stays static if the ring stops with in high.
Nkeep_dp keep_p q vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; weak, only holds the node
Nkeep_cp qb inb keep_p vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; sized with the first device of its gate
Nkeep_cn qb in keep_n vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; sized with the first device of its gate
Nkeep_dn keep_n q vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} ; sized with the first device of its gate
Cw_inb inb vss {wire_ff*wire_scale*1f}
Cw_latch_p latch_p vss {wire_ff*wire_scale*1f}
Cw_latch_n latch_n vss {wire_ff*wire_scale*1f}
Cw_qb qb vss {wire_ff*wire_scale*1f}
Cw_q q vss {wire_ff*wire_scale*1f}
Cw_keep_p keep_p vss {wire_ff*wire_scale*1f}
Cw_keep_n keep_n vss {wire_ff*wire_scale*1f}

* CLOCK GATE
Ngate_pa gated in vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; small first load on the tap
Ngate_pb gated q vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; sized with the first device of its gate
Ngate_na gated in gate_s vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; stacked pair, 3 fins balance the edges
Ngate_nb gate_s q vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; sized with the first device of its gate
Cw_gated gated vss {wire_ff*wire_scale*1f}
Cw_gate_s gate_s vss {wire_ff*wire_scale*1f}

* DRIVER CHAIN
N1_p stage1 gated vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; taper about 3.3 from the gate
N1_n stage1 gated vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; wider P evens the rise and fall
N2_p stage2 stage1 vdd vdd pmos_lvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)} ; taper about 3.3
N2_n stage2 stage1 vss vss nmos_lvt l=20n nfin=15 asej={jarea(15)} adej={jarea(15)} psej={jperim(15)} pdej={jperim(15)} ; sized with the first device of its gate
N3_p clk_out stage2 vdd vdd pmos_lvt l=20n nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)} ; 27 ps 20-80% at 50 fF through 20 um of M6, tt
N3_n clk_out stage2 vss vss nmos_lvt l=20n nfin=48 asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)} ; larger buys little, the wire alone gives 17 ps
Cw_stage1 stage1 vss {wire_ff*wire_scale*1f}
Cw_stage2 stage2 vss {wire_ff*wire_scale*1f}
.ends buffer
