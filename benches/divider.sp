divider: ratios 10 to 20, 8 and 31, clocked by the oscillator at band 8 and the fast end of the window

* SUPPLIES
* The divider rail ramps up from 0 V. Its TSPC nodes then start from a real power-up state, and the
* operating point has no floating dynamic node to solve.
Vosc vdd_osc 0 {vdd}
Vsup vdd 0 pwl(0 0 50p {vdd})
Vctrl vctrl 0 {window_lo}

* BAND 8
Vband band_src 0 0
Xband 0 vdd_osc band_src band_en INVx2_ASAP7_75t_R
Cw_band_en band_en 0 {wire_ff*wire_scale*1f}

* OSCILLATOR
Xvco vdd_osc 0 vctrl band_en band_en band_en band_en band_en band_en band_en band_en tap vco
Xbuffer_in 0 vdd tap buffer_in INVx2_ASAP7_75t_R
Cw_tap tap 0 {wire_ff*wire_scale*1f}
Cw_buffer_in buffer_in 0 {wire_ff*wire_scale*1f}
.ic v(xvco.n1)=0 v(xvco.n2)={vdd}

* RATIO
.param bit0=0 bit1=0 bit2=1 bit3=0 bit4=1
Vratio0 ratio0_src 0 {vdd*(1-bit0)}
Vratio1 ratio1_src 0 {vdd*(1-bit1)}
Vratio2 ratio2_src 0 {vdd*(1-bit2)}
Vratio3 ratio3_src 0 {vdd*(1-bit3)}
Vratio4 ratio4_src 0 {vdd*(1-bit4)}
Xratio0 0 vdd ratio0_src ratio0 INVx1_ASAP7_75t_R
Xratio1 0 vdd ratio1_src ratio1 INVx1_ASAP7_75t_R
Xratio2 0 vdd ratio2_src ratio2 INVx1_ASAP7_75t_R
Xratio3 0 vdd ratio3_src ratio3 INVx1_ASAP7_75t_R
Xratio4 0 vdd ratio4_src ratio4 INVx1_ASAP7_75t_R
Cw_ratio0 ratio0 0 {wire_ff*wire_scale*1f}
Cw_ratio1 ratio1 0 {wire_ff*wire_scale*1f}
Cw_ratio2 ratio2 0 {wire_ff*wire_scale*1f}
Cw_ratio3 ratio3 0 {wire_ff*wire_scale*1f}
Cw_ratio4 ratio4 0 {wire_ff*wire_scale*1f}

* DIVIDER AND DETECTOR INPUT
Xdiv vdd 0 tap ratio0 ratio1 ratio2 ratio3 ratio4 div divider
Xpfd_div 0 vdd div pfd_div INVx2_ASAP7_75t_R
Cw_div div 0 {wire_ff*wire_scale*1f}
Cw_pfd_div pfd_div 0 {wire_ff*wire_scale*1f}

* DIVIDER OUTPUT PIN
* The logic's clock input is an INVx1 at the end of 50 um of M4, the lowest clock layer of the kit's flow,
* which reaches the middle of the logic's core from the pin. Its 6 fins of gate cover the 4 of the
* flip-flop clock pin (DFFHQNx1) or clock-tree buffer (BUFx2, BUFx4) that the routed logic puts on clk_div.
Xdiv_buffer vdd 0 div div_out div_buffer
Rdiv_wire1 div_out div_wire1 253.750
Cdiv_wire1 div_wire1 0 {2.3625f*wire_scale}
Rdiv_wire2 div_wire1 div_wire2 253.750
Cdiv_wire2 div_wire2 0 {2.3625f*wire_scale}
Rdiv_wire3 div_wire2 div_wire3 253.750
Cdiv_wire3 div_wire3 0 {2.3625f*wire_scale}
Rdiv_wire4 div_wire3 clk_div 253.750
Cdiv_wire4 clk_div 0 {2.3625f*wire_scale}
Xlogic_div 0 vdd clk_div logic_div INVx1_ASAP7_75t_R
Cw_logic_div logic_div 0 {wire_ff*wire_scale*1f}

.control
set noaskquit
set settle = 5
set periods = 3
set errors = 0
set extra_errors = 0

* CLOCK PERIOD
tran 1p 3n 0 2p
let clk_half = 0.5*v(vdd_osc)[length(time)-1]
meas tran clk_first when v(tap)=$&clk_half rise=3
meas tran clk_last when v(tap)=$&clk_half rise=9
let clk_period = (clk_last - clk_first)/6
let clk_ghz = 1e-9/clk_period
echo clk_ghz = $&clk_ghz
set clk_half = "$&clk_half"
set clk_period = "$&clk_period"

foreach ratio 10 11 12 13 14 15 16 17 18 19 20 8 31
  let left = $ratio
  foreach bit 0 1 2 3 4
    let value = left - 2*floor(left/2)
    alterparam bit$bit = $&value
    let left = floor(left/2)
  end
  reset
  let step = $clk_period/50
  let stop = 0.3n + ($settle + $periods)*$ratio*$clk_period
  tran $&step $&stop 0 $&step

* CLOCK EDGES
  let div_half = 0.5*v(vdd)[length(time)-1]
  let points = length(time)
  let sample = time[1,points-1]
  let high = v(tap) gt $clk_half
  let rising = (high[1,points-1] - high[0,points-2]) gt 0.5

* EDGES PER DIVIDER PERIOD
* A measure that finds no edge leaves its sentinel, so the count stays 0 and the ratio is wrong. The mean
* of the edge flags times their number is rounded, because it is not an exact integer in floating point.
  let div_begin = -1
  meas tran div_begin when v(div)=$&div_half rise=$settle
  let first = div_begin
  let worst = 0
  let j = 0
  while j < $periods
    let div_end = -1
    let edge = $settle + j + 1
    meas tran div_end when v(div)=$&div_half rise=$&edge
    let count = 0
    if div_begin > 0 and div_end > div_begin
      let count = floor(mean(rising*(sample gt div_begin)*(sample le div_end))*length(rising) + 0.5)
    end
    if j eq 0 or abs(count - $ratio) > abs(worst - $ratio)
      let worst = count
    end
    let div_begin = div_end
    let j = j + 1
  end
  echo ratio_{$ratio}_measured = $&worst
  if worst ne $ratio
    if $ratio >= 10 and $ratio <= 20
      let total = $errors + 1
      set errors = "$&total"
    else
      let total = $extra_errors + 1
      set extra_errors = "$&total"
    end
  end

* DELAY AT 20
  if $ratio eq 20
    let launch = floor(mean(rising*(sample lt first))*length(rising) + 0.5)
    let clk_edge = -1
    meas tran clk_edge when v(tap)=$clk_half rise=$&launch
    if clk_edge > 0 and first > clk_edge
      let delay = (first - clk_edge)*1e12
      echo clk_to_div_ps = $&delay
    else
      echo clk_to_div_ps = failed
    end
  end
end

echo ratio_errors = $errors
echo extra_ratio_errors = $extra_errors
.endc
.end
