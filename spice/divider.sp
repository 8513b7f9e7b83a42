.subckt divider_stage vdd vss clk program mod_in mod_out mod_out_b next_clk

* Every flip-flop is a TSPC cell with its logic in the first stage. The clock PMOS sits next to the first
* stage node and the clock NMOS next to the output, because a floating node that shares charge with a
* precharged stack node drifts to mid-rail within a slow clock phase.

* TOGGLE FLIP-FLOP
* Next state NOR(toggle, swallow), so the stage divides by 2, or by 3 when swallow is set.
Nt1 toggle_x clk toggle_xp vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; two in series charge the node within half an input period
Nt2 toggle_xp toggle_b vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; one input alone must charge the node
Nt3 toggle_xp swallow_b vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; one input alone must charge the node
Nt4 toggle_x toggle_b toggle_xn vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; stack of two, a whole period to discharge
Nt5 toggle_xn swallow_b vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; stack of two, a whole period to discharge
Nt6 toggle_y clk vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; precharge, half a period to do it
Nt7 toggle_y toggle_x toggle_yn vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; outruns the output stack, which keeps the output dip small
Nt8 toggle_yn clk vss vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; outruns the output stack, which keeps the output dip small
Nt9 toggle_b toggle_y vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; four gates and the clock buffer
Nt10 toggle_b clk toggle_bn vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; four gates and the clock buffer
Nt11 toggle_bn toggle_y vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; four gates and the clock buffer
Cw1 toggle_xp vss {wire_ff*wire_scale*1f}
Cw2 toggle_x vss {wire_ff*wire_scale*1f}
Cw3 toggle_xn vss {wire_ff*wire_scale*1f}
Cw4 toggle_y vss {wire_ff*wire_scale*1f}
Cw5 toggle_yn vss {wire_ff*wire_scale*1f}
Cw6 toggle_b vss {wire_ff*wire_scale*1f}
Cw7 toggle_bn vss {wire_ff*wire_scale*1f}

* NEXT STAGE CLOCK
Nt12 next_clk toggle_b vdd vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; 27 clock fins of the next stage, rising edge about 20 ps at ss_hot
Nt13 next_clk toggle_b vss vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; 27 clock fins of the next stage

* SWALLOW FLIP-FLOP
* Next state toggle AND mod_out AND program, set once an output cycle when the bit is high.
Ns1 swallow_x clk swallow_xp vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; two in series charge the node within half an input period
Ns2 swallow_xp next_clk vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; one input alone must charge the node
Ns3 swallow_xp mod_out vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; one input alone must charge the node
Ns4 swallow_xp program vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; one input alone must charge the node
Ns5 swallow_x next_clk swallow_xn1 vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; stack of three, latest input on top
Ns6 swallow_xn1 mod_out swallow_xn2 vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; stack of three
Ns7 swallow_xn2 program vss vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; stack of three, static bit at the rail
Ns8 swallow_y clk vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; precharge, half a period to do it
Ns9 swallow_y swallow_x swallow_yn vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; outruns the output stack, which keeps the output dip small
Ns10 swallow_yn clk vss vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; outruns the output stack, which keeps the output dip small
Ns11 swallow_b swallow_y vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; four gates
Ns12 swallow_b clk swallow_bn vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; four gates
Ns13 swallow_bn swallow_y vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; four gates
Cw8 swallow_xp vss {wire_ff*wire_scale*1f}
Cw9 swallow_x vss {wire_ff*wire_scale*1f}
Cw10 swallow_xn1 vss {wire_ff*wire_scale*1f}
Cw11 swallow_xn2 vss {wire_ff*wire_scale*1f}
Cw12 swallow_y vss {wire_ff*wire_scale*1f}
Cw13 swallow_yn vss {wire_ff*wire_scale*1f}
Cw14 swallow_b vss {wire_ff*wire_scale*1f}
Cw15 swallow_bn vss {wire_ff*wire_scale*1f}

* END OF CYCLE FLIP-FLOP
* Next state mod_in AND NOT toggle AND NOT swallow. mod_out is high for one input period, from the
* input edge that also clocks the next stage.
Nm1 mod_x clk mod_xp vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; two in series charge the node within half an input period
Nm2 mod_xp mod_in vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; one input alone must charge the node
Nm3 mod_xp toggle_b vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; one input alone must charge the node
Nm4 mod_xp swallow_b vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; one input alone must charge the node
Nm5 mod_x toggle_b mod_xn1 vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; stack of three
Nm6 mod_xn1 swallow_b mod_xn2 vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; stack of three
Nm7 mod_xn2 mod_in vss vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; stack of three, mod_in settles a whole next-stage period early
Nm8 mod_y clk vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; precharge, half a period to do it
Nm9 mod_y mod_x mod_yn vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; outruns the output stack, which keeps the output dip small
Nm10 mod_yn clk vss vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; outruns the output stack, which keeps the output dip small
Nm11 mod_out_b mod_y vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; one inverter and the extension gate
Nm12 mod_out_b clk mod_bn vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; one inverter and the extension gate
Nm13 mod_bn mod_y vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; one inverter and the extension gate
Nm14 mod_out mod_out_b vdd vdd pmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; the swallow input here and the previous stage's end of cycle
Nm15 mod_out mod_out_b vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; the swallow input here and the previous stage's end of cycle
Cw16 mod_xp vss {wire_ff*wire_scale*1f}
Cw17 mod_x vss {wire_ff*wire_scale*1f}
Cw18 mod_xn1 vss {wire_ff*wire_scale*1f}
Cw19 mod_xn2 vss {wire_ff*wire_scale*1f}
Cw20 mod_y vss {wire_ff*wire_scale*1f}
Cw21 mod_yn vss {wire_ff*wire_scale*1f}
Cw22 mod_bn vss {wire_ff*wire_scale*1f}
.ends divider_stage

.subckt divider vdd vss clk ratio0 ratio1 ratio2 ratio3 ratio4 div

* CLOCK INPUT
Ni1 clk_b clk vdd vdd pmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; lighter than one INVx2 on the oscillator tap
Ni2 clk_b clk vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; lighter than one INVx2 on the oscillator tap
Ni3 clk0 clk_b vdd vdd pmos_rvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; 27 clock fins of the first stage at the full rate
Ni4 clk0 clk_b vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; 27 clock fins of the first stage at the full rate
Cw1 clk_b vss {wire_ff*wire_scale*1f}
Cw2 clk0 vss {wire_ff*wire_scale*1f}

* STAGES
* There is no reset. Every TSPC node is driven within one input period, and from any logic state the
* chain reaches the programmed cycle within three output periods.
X0 vdd vss clk0 ratio0 mod1 mod0 mod0_b clk1 divider_stage
X1 vdd vss clk1 ratio1 mod2 mod1 mod1_b clk2 divider_stage
X2 vdd vss clk2 ratio2 mod_ext mod2 mod2_b clk3 divider_stage
X3 vdd vss clk3 ratio3 vdd mod3 mod3_b clk4 divider_stage
Cw3 clk1 vss {wire_ff*wire_scale*1f}
Cw4 clk2 vss {wire_ff*wire_scale*1f}
Cw5 clk3 vss {wire_ff*wire_scale*1f}
Cw6 clk4 vss {wire_ff*wire_scale*1f}
Cw7 mod0 vss {wire_ff*wire_scale*1f}
Cw8 mod1 vss {wire_ff*wire_scale*1f}
Cw9 mod2 vss {wire_ff*wire_scale*1f}
Cw10 mod3 vss {wire_ff*wire_scale*1f}
Cw11 mod0_b vss {wire_ff*wire_scale*1f}
Cw12 mod1_b vss {wire_ff*wire_scale*1f}
Cw13 mod2_b vss {wire_ff*wire_scale*1f}
Cw14 mod3_b vss {wire_ff*wire_scale*1f}

* RANGE EXTENSION
* With ratio4 low the third stage sees mod_in held high and ends the chain, so ratios 8 to 15 use three
* stages. The fourth stage keeps running and is not observed.
Ne1 mod_ext mod3_b vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; runs at a sixteenth of the input at most
Ne2 mod_ext ratio4 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static bit
Ne3 mod_ext mod3_b ext_n vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; runs at a sixteenth of the input at most
Ne4 ext_n ratio4 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; static bit
Cw15 mod_ext vss {wire_ff*wire_scale*1f}
Cw16 ext_n vss {wire_ff*wire_scale*1f}

* OUTPUT
* div is the first stage's mod_out, high for one input period a cycle. Its rising edge is launched by the
* input clock through one flip-flop, so no ripple delay of the later stages reaches it.
No1 div_b mod0 vdd vdd pmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} ; fan-out of 2 into the output inverter
No2 div_b mod0 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} ; fan-out of 2 into the output inverter
No3 div div_b vdd vdd pmos_rvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} ; the detector's 7 fins of gate and the pin buffer's 5
No4 div div_b vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} ; the detector's 7 fins of gate and the pin buffer's 5
Cw17 div_b vss {wire_ff*wire_scale*1f}
.ends divider
