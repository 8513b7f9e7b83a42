pfd: net charge into the pump and output overlap over a phase-error sweep

* As in the pump bench, 1 Tohm on every node keeps a FinFET's internal node from floating while gmin
* stepping finds the operating point.
.options rshunt=1e12
.save v(vdd) v(up) v(dn) i(vhold)

* SUPPLY
Vsup vdd 0 {vdd}

* CLOCKS
* Each source carries the inverse of its clock, since a kit inverter drives the detector. The reference
* rises at 1 ns + 4 ns k. Cycle 0 settles the detector, cycles 1 and 2 hold UP and then DN for 400 ps to
* read the pump current, and cycles 3 to 15 place the divider edge at -50, -20, -10, -5, -2, -1, 0, 1, 2,
* 5, 10, 20 and 50 ps from the reference edge (positive: the reference leads).
Vref ref_in 0 pulse({vdd} 0 1n 20p 20p 1980p 4n)
Vdiv div_in 0 pwl(0 {vdd}
+ 1000p {vdd} 1020p 0 3000p 0 3020p {vdd}
+ 5400p {vdd} 5420p 0 7400p 0 7420p {vdd}
+ 8600p {vdd} 8620p 0 10600p 0 10620p {vdd}
+ 12950p {vdd} 12970p 0 14950p 0 14970p {vdd}
+ 16980p {vdd} 17000p 0 18980p 0 19000p {vdd}
+ 20990p {vdd} 21010p 0 22990p 0 23010p {vdd}
+ 24995p {vdd} 25015p 0 26995p 0 27015p {vdd}
+ 28998p {vdd} 29018p 0 30998p 0 31018p {vdd}
+ 32999p {vdd} 33019p 0 34999p 0 35019p {vdd}
+ 37000p {vdd} 37020p 0 39000p 0 39020p {vdd}
+ 41001p {vdd} 41021p 0 43001p 0 43021p {vdd}
+ 45002p {vdd} 45022p 0 47002p 0 47022p {vdd}
+ 49005p {vdd} 49025p 0 51005p 0 51025p {vdd}
+ 53010p {vdd} 53030p 0 55010p 0 55030p {vdd}
+ 57020p {vdd} 57040p 0 59020p 0 59040p {vdd}
+ 61050p {vdd} 61070p 0 63050p 0 63070p {vdd})
Xref_drive 0 vdd ref_in ref INVx2_ASAP7_75t_R
Xdiv_drive 0 vdd div_in div INVx2_ASAP7_75t_R

* PUMP CONTROLS
* pd low, pump_en high, icp_code 16
Vset_high high_in 0 0
Vset_low low_in 0 {vdd}
Xpd_drive    0 vdd low_in  pd        INVx1_ASAP7_75t_R
Xen_drive    0 vdd high_in pump_en   INVx1_ASAP7_75t_R
Xcode0_drive 0 vdd low_in  icp_code0 INVx1_ASAP7_75t_R
Xcode1_drive 0 vdd low_in  icp_code1 INVx1_ASAP7_75t_R
Xcode2_drive 0 vdd low_in  icp_code2 INVx1_ASAP7_75t_R
Xcode3_drive 0 vdd low_in  icp_code3 INVx1_ASAP7_75t_R
Xcode4_drive 0 vdd high_in icp_code4 INVx1_ASAP7_75t_R

* DETECTOR AND PUMP
Xpfd  vdd 0 ref div up dn pfd
Xbias vdd 0 pd icp_code0 icp_code1 icp_code2 icp_code3 icp_code4 iref bias
Xpump vdd 0 up dn iref pump_en out pump
Cw_ref ref 0 {wire_ff*1f}
Cw_div div 0 {wire_ff*1f}
Cw_up up 0 {wire_ff*1f}
Cw_dn dn 0 {wire_ff*1f}
Cw_iref iref 0 {wire_ff*1f}

* The output is held at mid-rail, so the source's current is the pump's and integrates to its charge.
Vhold out 0 {vdd/2}

* One ps of phase error moves 0.02 fC, so the step stays at 1 ps through the quiet part of every cycle.
* At tt a 2 ps step put 0.2 fC of integration error into one cycle's charge, and a 5 ps step 1.4 fC.
.tran 1p 64n 0 1p

.control
run

* RUN LENGTH
let points = length(time)
let last = time[points - 1]
if last < 64e-9 - 1e-12
  echo "Error: the transient stopped at $&last s"
end

* PUMP CURRENT
* Every measure name is cleared first, so a measure that finds nothing leaves no value behind and the
* line that reads it fails.
unlet up_current dn_current
meas tran up_current avg i(vhold) from=5.2n to=5.4n
meas tran dn_current avg i(vhold) from=8.8n to=9.0n
let icp_up_ua = -up_current * 1e6
let icp_dn_ua = dn_current * 1e6
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"

* NET CHARGE PER CYCLE
set labels = ( m50 m20 m10 m5 m2 m1 0 p1 p2 p5 p10 p20 p50 )
compose errors values (-50) (-20) (-10) (-5) (-2) (-1) 0 1 2 5 10 20 50
let charges = errors * 0
let k = 0
foreach label $labels
  let from = (k + 3) * 4e-9
  let to = from + 4e-9
  unlet charge
  meas tran charge integ i(vhold) from=$&from to=$&to
  let charges[k] = charge * 1e15
  let value = charges[k]
  echo "charge_{$label}_fc = $&value"
  let k = k + 1
end

* MONOTONIC
* A later error must not give more charge, since UP sinks from the output. Runt pulses inside the dead
* zone couple a little charge of either sign through the pump's switch gates (under 0.05 aC so far),
* so a rise below Icp x 0.01 ps (0.2 aC at 20 uA) counts as flat. charge_step_max_fc is the
* largest change from one swept error to the next, as measured (negative: the charge falls at every step).
let icp_fc_per_ps = (icp_up_ua + icp_dn_ua) / 2 * 1e-3
let charge_monotonic = 1
let charge_step_max_fc = charges[1] - charges[0]
let k = 0
while k < 12
  let step_fc = charges[k + 1] - charges[k]
  if step_fc > charge_step_max_fc
    let charge_step_max_fc = step_fc
  end
  if step_fc > 0.01 * icp_fc_per_ps
    let charge_monotonic = 0
  end
  let k = k + 1
end
echo "charge_monotonic = $&charge_monotonic"
echo "charge_step_max_fc = $&charge_step_max_fc"

* DEAD ZONE
* The charge at an error e counts from the charge at zero error and must have the sign of -e and at
* least half of Icp |e|, with Icp the mean of the two pump currents. On each side the dead zone ends
* where this first holds for every larger swept error, interpolated between the two swept errors
* around that point (the outermost one if even 50 ps fails). dead_zone_ps is the sum of both sides.
compose expected_sign values 1 1 1 1 1 1 0 (-1) (-1) (-1) (-1) (-1) (-1)
let shortfall = expected_sign * (charges - charges[6]) - 0.5 * icp_fc_per_ps * abs(errors)
let dead_zone_ps = 0
let side = 0
while side < 2
  let edge = 0
  let step = 1
  while step < 7
    let inner = 6 + (1 - 2 * side) * step
    if shortfall[inner] < 0
      if step eq 6
        let edge = abs(errors[inner])
      else
        let outer = 6 + (1 - 2 * side) * (step + 1)
        let edge = abs(errors[inner]) + (abs(errors[outer]) - abs(errors[inner])) * shortfall[inner] / (shortfall[inner] - shortfall[outer])
      end
    end
    let step = step + 1
  end
  let dead_zone_ps = dead_zone_ps + edge
  let side = side + 1
end
echo "dead_zone_ps = $&dead_zone_ps"

* OVERLAP
* overlap_ps is the longest interval in which the lower of UP and DN is above half supply, from the end
* of cycle 0 on. Each crossing is looked for only where the peak shows that one exists.
let half = v(vdd)[0] / 2
let lowest = (v(up) + v(dn) - abs(v(up) - v(dn))) / 2
unlet overlap_peak
meas tran overlap_peak max lowest from=4n to=64n
let overlap_peak_mv = overlap_peak * 1e3
echo "overlap_peak_mv = $&overlap_peak_mv"
let longest = 0
let start = 4e-9
let peak = overlap_peak
let count = 0
while peak > half
  unlet rise_at fall_at peak
  meas tran rise_at when lowest=$&half rise=1 from=$&start
  meas tran fall_at when lowest=$&half fall=1 from=$&rise_at
  if fall_at - rise_at > longest
    let longest = fall_at - rise_at
  end
  let start = fall_at
  meas tran peak max lowest from=$&start to=64n
  let count = count + 1
  if count > 200
    echo "Error: more than 200 overlaps"
    let peak = 0
  end
end
let overlap_ps = longest * 1e12
echo "overlap_ps = $&overlap_ps"
.endc
.end
