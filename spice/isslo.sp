.subckt isslo vdd vdd_osc vss ref band_en0 band_en1 band_en2 band_en3 band_en4 band_en5 band_en6 band_en7
+ ratio0 ratio1 ratio2 ratio3 ratio4 icp_code0 icp_code1 icp_code2 icp_code3 icp_code4 icp_code5
+ pump_en preset_en preset_sel0 preset_sel1 hold_sel0 hold_sel1 pd clk_en clk_out div_out

* OSCILLATOR AND OUTPUT
xvco vdd_osc vss vctrl band_en0 band_en1 band_en2 band_en3 band_en4 band_en5 band_en6 band_en7 tap vco
xbuf vdd vss tap clk_en clk_out buffer

* FEEDBACK
xdiv vdd vss tap ratio0 ratio1 ratio2 ratio3 ratio4 div divider
xpfd vdd vss ref div up dn pfd
xdivbuf vdd vss div div_out div_buffer

* PUMP AND FILTER
xbias vdd vss pd icp_code0 icp_code1 icp_code2 icp_code3 icp_code4 icp_code5 iref bias
xpump vdd vss up dn iref pump_en vctrl pump
xfilt vdd vdd_osc vss vctrl preset_en preset_sel0 preset_sel1 hold_sel0 hold_sel1 filter

* WIRES
Cw_tap tap vss {wire_ff*wire_scale*1f}
Cw_div div vss {wire_ff*wire_scale*1f}
Cw_up up vss {wire_ff*wire_scale*1f}
Cw_dn dn vss {wire_ff*wire_scale*1f}
Cw_iref iref vss {wire_ff*wire_scale*1f}
Cw_vctrl vctrl vss {wire_ff*wire_scale*1f}
.ends isslo
