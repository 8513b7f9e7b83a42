# Isslo datasheet

Isslo is an integer-N clock generator for a processor core on ASAP7. It multiplies a 250 MHz reference by
N = 10 to 20, so the output runs from 2.5 to 5.0 GHz in 250 MHz steps. The oscillator is a three-stage ring
built from eight slices that share their stage nodes, and the number of enabled slices (the band) sets the
frequency range. Ring power follows the slice count, so the generator draws less when the core runs slower.

The loop is a charge-pump loop with a passive filter whose capacitors return to the ring's rail (vdd_osc).
The control logic (isslo_ctrl, APB registers) calibrates it after every ratio write. It searches the band
with the divider at 8, sets the pump code from the measured tuning gain so that Icp x |Kvco| / N stays
constant, presets vctrl and C1 to the tap nearest the lock point, and then closes the loop and reports lock.

This is a pre-layout design on predictive models. No analog block is drawn, so every transistor figure
below is from the schematic with doubled wire loads (wire_scale 2) standing in for layout. The control
logic alone has been through place and route.

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, vdd and vdd_osc | 0.665 | 0.7 | 0.735 | V |
| Junction temperature | -40 | 25 | 125 | C |
| Reference frequency | | 250 | | MHz |
| Divide ratio N | 10 | | 20 | |
| Output frequency | 2.5 | | 5.0 | GHz |
| Output load, behind 20 um of M6 | | 50 | | fF |

We sign off at three corners. The passives (every ideal resistor and capacitor) move by 20% with the
transistors, and every local net carries an estimated 0.15 fF of wire, doubled by wire_scale.

| Corner | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 0.7 V | 25 C | 1.0 |
| ss_hot | ss | 0.665 V | 125 C | 1.2 |
| ff_cold | ff | 0.735 V | -40 C | 0.8 |

## Pins

The analog top is the subcircuit isslo in spice/isslo.sp.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | Buffer, divider, detector, pump, bias and filter switches |
| vdd_osc | supply | Ring oscillator. The filter capacitors return to it |
| vss | ground | |
| ref | in | 250 MHz reference |
| band_en0 to band_en7 | in | Slice enables, thermometer coded. Band k sets band_en0 to band_en(k-1) |
| ratio0 to ratio4 | in | Divide ratio, 8 to 31 (8 during calibration, N in lock) |
| icp_code0 to icp_code5 | in | Pump current code, 0 to 63 |
| pump_en | in | Enables the charge pump |
| preset_en | in | Connects vctrl to the selected tap and opens the zero resistor's switch |
| preset_sel0, preset_sel1 | in | Tap for vctrl: 0 fast end, 1 slow end, 2 or 3 closing tap |
| hold_sel0, hold_sel1 | in | Tap that C1 is charged to during preset, same coding |
| pd | in | Power-down of the bias, which holds the pump's mirrors off, active high |
| clk_en | in | Output enable. The buffer latches it while the ring output is low, so clk_out stops low without a runt |
| clk_out | out | Output clock, 2.5 to 5.0 GHz |
| div_out | out | Divider output for the control logic's clk_div, through a buffer of its own (div_buffer) so the detector's input keeps its edge. Designed for the logic's clock input at the end of 50 um of M4 |

The taps lie at 0.380, 0.537 and 0.695 of vdd (fast end, closing, slow end), which is 266, 376 and 487 mV
at tt.

The control logic is the module isslo_ctrl. It runs on the reference clock.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk_ref | in | 1 | Reference clock, also the APB clock |
| rst_n | in | 1 | Reset, active low. It asserts at once and releases on an edge of each clock |
| clk_div | in | 1 | Divider output, from div_out |
| psel, penable, pwrite | in | 1 | APB4 control |
| paddr | in | 12 | APB address |
| pwdata | in | 32 | APB write data |
| prdata | out | 32 | APB read data |
| pready, pslverr | out | 1 | APB response |
| band_en | out | 8 | To band_en0 to band_en7 |
| ratio | out | 5 | To ratio0 to ratio4 |
| icp_code | out | 6 | To icp_code0 to icp_code5 |
| pump_en, preset_en, pd, clk_en | out | 1 | To the pins of the same name |
| preset_sel, hold_sel | out | 2 | To the tap selects |
| lock | out | 1 | Four consecutive windows counted exactly 16 divider edges |
| fail | out | 1 | Calibration failed; the loop is left preset with the pump off and the output stopped |

A lost reference restarts the sequence without resetting any flop, so band, ratio and taps hold until the
reference returns.

## Registers

The register map is generated from the SystemRDL source by PeakRDL-markdown, with every field and reset
value, in the [Isslo register map](registers.md). In summary:

| Offset | Register | Use |
|---|---|---|
| 0x00 | ctrl | enable and ratio N. Every write starts a search or an in-band step, and clears fail |
| 0x04 | status | lock, fail, sequencer state, band, pump code and the last count |
| 0x08 | fail_cause | slow, zero count, lock timeout, ratio out of range |
| 0x0C | counts | counts of the band in use at its three taps and of band 8 |
| 0x10 | trim | nominal code, ratio and gain (reset 11.1 GHz/V) at which the pump trim holds (code + base) x \|Kvco\| x vdd / N, taken at 0.70 V |
| 0x14 | taps | tap span at 0.70 V (reset 221 mV, kept on every part) and expected slow-end fraction. The taps and the DAC unit current both follow vdd, so the trim holds Icp x \|Kvco\| / N at every supply |
| 0x18 | timing | settle, hold and lock timeout, in reference cycles |
| 0x1C | pump | DAC units that stay on at code 0 |

To start the generator, write ctrl with enable set and the ratio, then wait for status.lock (or fail). A
new ratio is written to ctrl in the same way.

## Specification and results

Every figure in this table comes from the whole sign-off run on a clean clone at commit 4f4511f
(.ci/run, which calls `make test`), as tabulated in the README under Results; the runs at 9aea80d
and e9d6961 printed the same figures to the last digit. That run ended SIGNOFF OPEN,
with every specification row met, every planted fault caught and seven project rows open, each listed in
signoff/pending (Known limitations below). The margin is the distance to the limit at the worst corner, in the row's unit. The
source says what the figure is drawn from: the schematic (transistors at wire_scale 2), the model
(real-number models fitted to the transistor blocks at that corner), the RTL, or the layout of the control
logic.

| Row | Limit | tt | ss_hot | ff_cold | Margin | Bench, source |
|---|---|---|---|---|---|---|
| band_coverage | >= 5% | 23.25% | 16.90% | 9.90% | 4.90 points | vco, schematic |
| period_jitter (5.0 GHz, 7 mV at 200 MHz on vdd_osc) | <= 8 ps | 1.88 ps | 2.70 ps | 2.17 ps | 5.30 ps | jitter, schematic |
| pump_mismatch (20 mV sigma, seed 1) | <= 5% | 2.80% | 0.86% | 3.18% | 1.82 points | pump, schematic |
| pump_compliance | >= 90% | 96.9% | 94.4% | 97.4% | 4.4 points | pump, schematic |
| pfd_overlap | <= 0 ps | 0 ps | 0 ps | 0 ps | at the limit | pfd, schematic |
| divider_ratios | <= 0 | 0 | 0 | 0 | at the limit | divider, schematic |
| lock_typical | >= 1 | 1 | | | met | loop, schematic |
| lock_corners | >= 1 | 1 | 1 | 1 | met | loop, schematic |
| static_phase_error, N = 20 | <= 80 ps | 63.2 ps | 56.5 ps | 55.5 ps | 16.8 ps | loop, schematic (settling run) |
| ref_spur (ss_hot only) | <= -35 dBc | | -50.26 dBc | | 15.26 dB | loop, schematic |
| ref_spur_stretch (ss_hot only) | <= -42 dBc | | -50.26 dBc | | 8.26 dB | loop, schematic |
| power_5g (tt only) | <= 12 mW | 3.99 mW | | | 8.01 mW | loop, schematic |
| power_ratio, 2.5 over 5.0 GHz (tt only) | <= 65% | 45.78% | | | 19.22 points | loop, schematic |
| agree_phase_step | <= 20% | 8.30% | 14.65% | 3.38% | 5.35 points | loop, schematic against model |
| agree_ratio_step | <= 20% | 6.06% | 3.38% | 2.34% | 13.94 points | loop, schematic against model |
| bandwidth_min | >= 6 MHz | 6.98 MHz | 7.40 MHz | 7.64 MHz | 0.98 MHz | model, span register at its reset value |
| bandwidth_max | <= 15 MHz | 10.20 MHz | 11.87 MHz | 10.39 MHz | 3.13 MHz | model, span register at its reset value |
| phase_margin | >= 50 deg | 61.2 deg | 59.9 deg | 57.0 deg | 7.0 deg | model |
| relock_up, 2.5 to 5.0 GHz | <= 2 us | 0.72 us | 0.84 us | 0.72 us | 1.16 us | model with the control logic |
| relock_down, 5.0 to 2.5 GHz | <= 2 us | 0.85 us | 0.89 us | 0.95 us | 1.05 us | model with the control logic |
| random_jitter (tt only), 100 kHz to 125 MHz at 5.0 GHz | <= 5 ps | 2.02 ps | | | 2.98 ps | noise, estimate from device noise |
| logic_bench | <= 0 | 0 | | | at the limit | logic, RTL on the tt and ss_hot models |
| logic_low_supply | >= 1 | 1 | | | met | logic, RTL on the models |
| logic_reset | <= 0 | 0 | | | at the limit | logic, RTL (Icarus reset test) |
| bringup_ratios | >= 11 | 11 | | | at the limit | bringup, C driver on the RTL and tt models |
| bringup_ref_loss | >= 1 | 1 | | | met | bringup, C driver on the RTL and tt models |
| flow_violations | <= 0 | 0 | | | at the limit | flow, layout of the control logic |
| flow_setup_slack | >= 0 ns | 0.283 ns | | | 0.283 ns | flow, layout, worse of the flow's slow and fast corners |
| flow_hold_slack | >= 0 ns | 0.022 ns | | | 0.022 ns | flow, layout, worse of the flow's slow and fast corners |

The band, pump code and tap are chosen at each write to ctrl and after a loss of lock or of the
reference, and are held while the temperature moves. The bandwidth and phase-margin figures hold at the
temperature of the last write, so firmware writes ctrl again after a large change in temperature.

For the counts and flags (overlap, ratio errors, lock, logic and bring-up rows) the limit is the only
passing value, so "at the limit" and "met" mean the row holds. At ss_hot the settling run's window lies
on the R C1 tail of the preset, short of the detector's own lock point at the picked code. The logic, bring-up and flow rows run once,
on no simulator corner, and are listed under tt.

The project adds rows of its own in the same run:

| Row | Limit | tt | ss_hot | ff_cold | Margin | Bench, source |
|---|---|---|---|---|---|---|
| filter_release | <= 2 mV | 0.07 mV | 0.14 mV | 0.12 mV | 1.86 mV | filter, schematic |
| pfd_slope, codes 0, 32, 63 | 75 to 100% | 83.0 to 93.5% | 81.1 to 88.9% | 87.1 to 99.1% | 0.9 points | pfd, schematic |
| static_phase_error_states, the lock states of every cold start and step in band (below) | <= 80 ps | 69.3 ps | 77.0 ps | 57.8 ps | 3.0 ps at ss_hot | transistor detector, pump, bias and filter at each state's code and lock voltage; states from the model with the control logic |
| trim_headroom | >= 2 codes | 11 | 6 | 20 | 4 codes | model with the control logic |
| random_jitter_corners, 100 kHz to 125 MHz at 5.0 GHz | <= 5 ps | 2.02 ps | 3.39 ps | 1.11 ps | 1.61 ps at ss_hot | noise, estimate |
| pump_dac_law, Icp against (17 + code) times Icp at code 32 over 49 | <= 10% | 3.87% | 6.64% | 2.86% | 3.36 points at ss_hot | pump, schematic, codes 0, 8 to 56 by eight, 31, 33 and 63 |
| pump_vdd_tracking, Icp over vdd at 0.735 V against 0.665 V, codes 0, 32, 63 | <= 2% | 0.91% | 1.01% | 1.08% | 0.92 points at ff_cold | pump, schematic, the bench's own decks at both supplies |
| pump_compliance_supply_ends (tt only, vdd 0.665 and 0.735 V) | >= 90% | 97.6%, 96.1% | | | 6.1 points | pump, schematic |
| crossing rows (ff, 125 C, 0.665 V, passives 1.2) | as their rows | | | 0 ps overlap, slope 82.1%, window 96.8%, mismatch 0.79% | overlap at the limit, slope 7.1 points | pfd and pump, schematic |
| target_bandwidth_min, target_bandwidth_max (project target) | 7 to 13 MHz | 6.98 to 10.20 MHz | 7.40 to 11.87 MHz | 7.64 to 10.39 MHz | 0.02 MHz under at tt (open) | model with the control logic |
| target_phase_margin (project target) | >= 55 deg | 61.2 deg | 59.9 deg | 57.0 deg | 2.0 deg | model with the control logic |
| gain_estimate_low, gain_estimate_high | -10 to +10% | -37.5 to +26.3% | -41.7 to +6.0% | -27.9 to +22.2% | 31.7 points under (open) | model with the control logic, every state |
| moved_bandwidth_min, moved_bandwidth_max, after a supply move | 6 to 15 MHz | 6.06 to 11.86 MHz | 7.20 to 13.04 MHz | 7.08 to 11.36 MHz | 0.06 MHz at tt | model with the control logic, 220 writes a corner |
| moved_phase_margin | >= 50 deg | 59.9 deg | 58.9 deg | 55.7 deg | 5.7 deg | model with the control logic |

The specification's static_phase_error is read on the loop bench's settling run at N = 20, with the band,
code and tap that the logic picks there. Other ratios lock at other pump codes and lock voltages, and the
DN pulse loses more charge at turn-on as Icp falls and as vctrl rises, so static_phase_error_states covers
the rest. It takes every cold start (N = 10 to 20) and every step in band that the logic takes without a
search, keeps those that no other state outdoes in both a lower or equal code and a higher or equal lock
voltage, and measures the lock point of the transistor detector, pump, bias and filter at each one's code
with vctrl held at its lock voltage on the tuning table. The worst states are the cold start at 11 at tt
(code 17, 0.386 V), the step from 12 to 11 at ss_hot (code 10, 0.370 V) and the cold start at 11 at
ff_cold (code 31, 0.444 V). Writes after a supply move are not among them.

## Loop over the supply range

The bias sets the pump's master current from 0.444 of vdd, taken from a resistor string of the filter's
resistor class and forced across the reference resistor by a five-transistor amplifier. Icp then follows
vdd as the filter's taps do, so the trim, which reads |Kvco| over the taps with one span register, holds
Icp x |Kvco| / N at every supply, and Icp x R still tracks the filter resistor. The three corners pair the
supply's low end with ss devices and its high end with ff devices, so the model bench also runs at the two
crossings (model_crossing, which leaves out the writes after a supply move that each corner's own run
already makes). A step in band closes only when its target lies in the middle half of the counted range,
and searches otherwise. The figures are from the clean-clone run at 4f4511f (model; the static phase error
from transistor decks at the states the model reaches).

| Row | Limit | ss devices, 125 C, 0.735 V, passives 1.2 | ff devices, -40 C, 0.665 V, passives 0.8 |
|---|---|---|---|
| bandwidth_min, bandwidth_max | 6 to 15 MHz | 6.91 to 12.49 MHz | 7.56 to 9.73 MHz |
| phase_margin | >= 50 deg | 59.4 deg | 56.8 deg |
| relock_up, relock_down | <= 2 us | 0.72, 0.98 us | 0.95, 0.72 us |
| target_bandwidth_min, target_bandwidth_max (project) | 7 to 13 MHz | 6.91 to 12.49 MHz (open) | 7.56 to 9.73 MHz |
| target_phase_margin (project) | >= 55 deg | 59.4 deg | 56.8 deg |
| gain_estimate_low, gain_estimate_high | -10 to +10% | -42.0 to +6.4% (open) | -17.1 to +12.0% (open) |
| static_phase_error_states | <= 80 ps | 72.9 ps (step 18 to 16, code 15, 0.427 V) | 60.4 ps (cold start at 10, code 29, 0.389 V) |

## Power

The whole generator draws 3.99 mW locked at 5.0 GHz at tt (3.67 mW ring, 0.33 mW the rest) and 1.83 mW
locked at 2.5 GHz (loop bench, whole transistor deck, run at 4f4511f).

Ring power for each slice count comes from the vco bench at tt in the clean-clone run at commit 8371b64,
schematic (the same figures as the runs at 6a3d753, 0428cbd and 492f592). The power is that of vdd_osc on a free-running ring. The mean
is over the control window (0.25 to 0.5 V); bands 1 and 2 never reach 2.5 GHz, so they are measured at the
two ends of the window only. The power at 4.0 GHz is interpolated along each band's measured curve.

| Band (slices) | Range over the window | Mean ring power | Ring power at 4.0 GHz | Power against frequency, exponent |
|---|---|---|---|---|
| 1 | 0.48 to 1.07 GHz | 0.533 mW | | |
| 2 | 0.99 to 2.25 GHz | 1.059 mW | | |
| 3 | 1.53 to 3.35 GHz | 1.595 mW | | |
| 4 | 2.08 to 4.37 GHz | 2.122 mW | 2.165 mW | 0.065 |
| 5 | 2.64 to 5.33 GHz | 2.643 mW | 2.676 mW | 0.061 |
| 6 | 3.21 to 6.23 GHz | 3.158 mW | 3.147 mW | 0.056 |
| 7 | 3.76 to 7.08 GHz | 3.663 mW | 3.606 mW | 0.049 |
| 8 | 4.32 to 7.89 GHz | 4.160 mW | | |

We test the claim that ring power follows the slice count rather than the frequency by comparing two
exponents, each the least-squares slope on log scales:

- Against frequency at a fixed slice count, over each band's whole tuning range (about 2:1 in frequency),
  the exponent is 0.049 to 0.065 for the four bands that hold 4.0 GHz. Power moves by at most 6.2% over any
  band's window (power_spread_pct).
- Against slice count at a fixed 4.0 GHz, across bands 4 to 7, the exponent is 0.911, about 0.48 mW a
  slice.

The slice exponent is 14 times the largest frequency exponent, so at tt the ring's power is set by the
slice count, nearly in proportion, and hardly by where the band is tuned. A lower frequency saves power
only when it lets the logic pick a band with fewer slices. The same run gives a slice exponent at 4.0 GHz
of 0.938 at ss_hot (bands 6 to 8, frequency exponents 0.026 to 0.038) and 0.880 at ff_cold (bands 3 to 5,
frequency exponents 0.084 to 0.095). A flat power
within a band is what we expect of the tuners, because a larger vctrl lets each tuning capacitor follow its
node over more of the swing, so the charge drawn per cycle rises as the ring slows.

## Random jitter

Random jitter is an estimate, because ngspice has no periodic noise analysis. The noise bench at each
corner takes the device noise from .noise at each block's bias points, read device by device, and the
impulse sensitivity of the ring's stage and tuning nodes from charge kicks placed on its measured period.
The detector's and divider's edge noise come from charge kicks at their dynamic nodes and .noise at the
kick times. The loop at the picked code (N = 20) then shapes each source. All figures are from the
clean-clone run at 4f4511f.

| Source, share of the variance | tt (band 7, code 21) | ss_hot (band 8, code 17) | ff_cold (band 5, code 34) |
|---|---|---|---|
| loop filter (zero resistor) | 88.5% | 85.3% | 82.4% |
| ring | 8.0% | 12.0% | 12.3% |
| pump and bias | 3.1% | 2.2% | 4.5% |
| detector (DN edge) | 0.3% (380.9 fs a reference cycle) | 0.4% (642.0 fs) | 0.5% (242.4 fs) |
| divider (output edge) | 0.1% (232.1 fs a reference cycle) | 0.1% (373.6 fs) | 0.2% (142.6 fs) |
| total, 100 kHz to 125 MHz | 2.02 ps | 3.39 ps | 1.11 ps |
| free-running ring, locked output at 1 MHz | -93.6, -100.7 dBc/Hz | -87.1, -95.3 dBc/Hz | -96.4, -108.8 dBc/Hz |
| ring by device group: inverters, headers and footers, tuners | 55.5, 21.8, 20.2% | 48.0, 15.3, 34.9% | 57.2, 28.0, 12.6% |
| whole generator's power, figure of merit | 4.00 mW, -227.9 dB | 2.79 mW, -224.9 dB | 4.96 mW, -232.2 dB |

Each tuner's channel noise is weighted by the difference of the impulse sensitivities at its two nodes,
because most of it circulates through its own capacitor. Only the white part of the detector's and
divider's edge noise is counted, so their own devices' flicker noise is not in the estimate. ff_cold has
the lowest figure, mostly because its tuning gain at the lock point, 10.2 GHz/V against 14.9 at tt, passes
less of the filter resistor's noise (1.01 ps alone against 1.90 ps at tt).

## Known limitations

These stand open in signoff/pending, which CI prints, each with its reason and figures.

- Trim gain estimate (gain_estimate_low and gain_estimate_high at every corner and both supply crossings).
  The parabola through the three counts reads |Kvco| at the lock point 37.5% under to 26.3% over the
  fitted table at tt, 41.7% under to 6.0% over at ss_hot, 27.9% under to 22.2% over at ff_cold, 42.0%
  under to 6.4% over at ss devices with 0.735 V and 17.1% under to 12.0% over at ff devices with 0.665 V
  (model bench), against a 10% budget. The specification's bandwidth and phase-margin rows hold over every
  state the logic reaches. Three attempts at a better estimate from the same counts came no nearer than
  about 21%, and three other measurements studied on the fitted tables (a fourth tap, five taps, nine taps
  with 512 ns counts) no nearer than 14% (doc/sweeps/gain_study.md). None of those was built.
- Project bandwidth floor (target_bandwidth_min at tt and at ss devices with 0.735 V). The narrowest states
  read 6.982 and 6.907 MHz against the project's 7 MHz (model, run at 4f4511f); the specification's 6 MHz holds. Raising the trim's
  nominal gain far enough lifts a cold start at N = 12 on the ss_hot table over the logic bench's 1.6 times
  the nominal loop gain, because the estimate reads 29% low there.
- Crossings (corner_crossings). Four rows of make crossings miss, all at one point (ss
  devices with passives at 0.8, code 63; doc/crossings.md, copy of commit d8dc730), measured before the
  bias took its current from vdd. The trim picks codes 6 to 17 at ss_hot, so code 63 is not reached there.

  | Row | Corner and conditions | Value | Limit |
  |---|---|---|---|
  | pump_compliance | ss_hot, rscale = cscale = 0.8 | 84.3% | at least 90% |
  | pump_compliance_crossing | ss_hot, rscale = cscale = 0.8, 125 C, 0.665 V | 84.3% | at least 90% |
  | pfd_slope | ss_hot, rscale = cscale = 0.8 | 101.94% | 75 to 100% |
  | pfd_slope_crossing | ss_hot, rscale = cscale = 0.8, 125 C, 0.665 V | 101.94% | 75 to 100% |

- Pump mismatch over seeds (pump_mismatch_seeds). The specification's row judges seed 1 (2.80% at tt).
  Over seeds 1 to 50 at tt (make seeds, doc/sweeps/pump_seeds_tt.csv, before the bias change and the
  revised follower, and not run since) the mismatch
  has a sigma of 3.07% against the 2% of the mismatch budget, and 4 seeds exceed 5% (seed 21 at 6.69%, 37
  at 6.62%, 25 at 6.23%, 50 at 5.05%). The cause is not isolated yet.
- Trim headroom after a supply move (moved_trim_headroom). On the ss_hot table four writes after a move
  to 0.735 V pick pump code 0, where the trim's estimate reads low; their bandwidth stays within 7.20 to
  13.04 MHz (model, run at 4f4511f).
- Systematic pump mismatch (pump_mismatch_systematic). With no random draw the pump reads 5.25% UP/DN
  mismatch at code 0 at ss_hot (1.65% at tt, 0.55% at ff_cold; schematic, run at 4f4511f), against the 2%
  of the mismatch budget. Codes 32 and 63 read 0.18 to 0.91%.
- CI's run time (ci_budget). The same decks took 51.0 minutes and 386.0 CPU minutes on 8 cores in the
  clean-clone run at e9d6961, within the budget's 60 and 400, and 109.0 minutes and 809.6 CPU minutes at
  f893daa, so the budget does not hold on every run (doc/runtime.md).

## Plots

| Plot | Run, source |
|---|---|
| ![Tuning curves](plots/tuning.png) | Tuning curves of every band at tt, ss_hot and ff_cold, vco bench of the clean-clone run at 129c721, schematic |
| ![Lock transient](plots/lock_tt.png) | Lock transient at tt, loop bench of the clean-clone run at 129c721, schematic |
| ![Control logic layout](plots/ctrl_layout.png) | Routed control logic, flow bench of the clean-clone run at 86cd958, layout |
| ![Phase noise by source](plots/phase_noise.png) | Phase noise at the output by source at tt, noise bench of the clean-clone run at 0843297, estimate |

The tuning curves and lock transient were not redrawn after 129c721, and the phase-noise plot not after
0843297, before the bias took its current from vdd and before the revised follower, so they may differ
slightly from the figures of the 4f4511f run above.
