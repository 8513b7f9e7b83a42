# Isslo

Isslo is an integer-N clock generator IP for a processor core on ASAP7. It multiplies a 250 MHz reference
by N = 10 to 20 to give 2.5 to 5.0 GHz in 250 MHz steps, from a 0.7 V supply (+-5%) over -40 to 125 C.
Its oscillator is a range-programmable ring: eight three-stage slices share their three stage nodes, and
the number of enabled slices (the band) sets the frequency range, so ring power follows the slice count
and the generator sheds power when the core slows down. This is a pre-layout design on predictive models.
Nothing analog is drawn on this kit, so the schematic is judged with doubled wire loads as its layout
stand-in: wire_scale = 2 in spice/common.sp multiplies every wire capacitance, the output wire's included.

```
 ref ──►┌─────┐ up ┌──────┐ vctrl ┌──────────┐ tap ┌────────┐
        │ pfd │───►│ pump │──┬───►│   vco    │────►│ buffer │──► clk_out (20 um M6, 50 fF)
 div ──►│     │ dn │      │  │    │ 8 slices │  │  │ en gate│
  ▲     └─────┘───►└──────┘  │    └──────────┘  │  └────────┘
  │          bias ─►┘  filter (R, C1, C2, taps) │
  └──────────────── divider (TSPC, 8 to 31) ◄───┘
                        └─► div_buffer ──► div_out ──► clk_div of isslo_ctrl
 isslo_ctrl (SystemVerilog, APB registers): band search, gain trim, tap choice, lock and fail
   ──► band_en, ratio, icp_code, pump_en, preset_en, preset_sel, hold_sel, pd, clk_en; lock, fail
```

The loop calibrates itself. After a ratio write the control logic counts divider edges over 16 reference
cycles with the divider at 8, first in band 8 and then in the predicted band at both end taps of the
control window. It keeps the band whose range holds N x 250 MHz with the most margin and counts that band
once more at the closing tap. The parabola through the three counts gives |Kvco| at the lock point, from
which the pump code (0 to 63) is set so that (code + base) x |Kvco| x vdd / N stays constant. The span
register holds one constant, the end-tap span at 0.70 V (221 mV), while the taps follow vdd. The bias sets
its master current from a fraction of vdd (0.444 of it across the reference resistor), so the DAC unit
current follows vdd as the taps do, the trim holds the loop gain Icp x |Kvco| / N at every supply, and
firmware writes nothing per part. The tap nearest the lock
point, to which vctrl and C1 are preset before the loop is released, is chosen from where the target lies
within the fall of each half of the span. A ratio write whose target lies well inside the counted range
counts the band again at the end the step approaches, and closes in that band if that count lies within
one count of the one it kept and the target lies in the middle half of the range, where the parabola
reads |Kvco| best; otherwise, or if the windows after the step
keep counting on the wrong side of the target, the logic searches, since after a supply move the other
counts that the trim reads have moved too. A constant offset current of 1% of Icp places the lock point 50 to 77 ps from zero over
the codes, lock voltages and corners, where the detector's charge follows the phase error.

The loop filter's capacitors return to the ring's rail, vdd_osc, rather than to ground. Ripple on that rail
then moves vctrl with it, and because the tuning gain is negative, the tuners take back most of the speed
that the rail adds to the ring. The ring alone has a supply sensitivity, (df/f)/(dV/V), of 1.9 to 2.25,
and with its filter it reads 0.29, -0.44 and 0.45 at the jitter bench's lock points (tt, ss_hot, ff_cold).
Because the cancellation follows the tuning gain, a lock point of lower gain keeps less of it (F4 in
doc/design_review.rst).

## Results

Every figure is from the schematic with transistors and doubled wire loads (wire_scale 2), except where
the column says model; no block is laid out on this kit, and the layout figures are the control logic's.
Every figure comes from the whole `.ci/run` on a clean clone at commit 4f4511f (8 cores, at wire_scale
2), named by bench and corner; the runs at 9aea80d and e9d6961 printed the same figures to the last digit. That run ended SIGNOFF OPEN: 63 of 70 spec items met, all 5 faults caught,
and the seven items that miss (the trim's gain estimate at every corner and crossing, and the project's
7 MHz bandwidth floor at tt and at ss devices with 0.735 V) are listed in signoff/pending with their best
figures and attempts. Every row of the specification is met at every corner, and its bandwidth, margin and
relock rows also at both supply crossings. The pump's spread over seeds, the crossing points of make
crossings and CI's run time also stand in signoff/pending. The model figures come from the model bench, which
measures the transistor blocks at that corner, fits the real-number models and runs the control logic on
them.

| Figure | Limit | tt | ss_hot | ff_cold | Run, source |
|---|---|---|---|---|---|
| locked (settling run and whole deck) | 1 | 1 | 1 | 1 | loop, transistors with fitted oscillator and divider, then transistors alone; band, code and tap from the control logic |
| band, pump code and tap picked at N = 20 | | 7, 21, closing | 8, 17, closing | 5, 34, closing | loop, the logic on the models fitted at that corner |
| static phase error, ten settled reference cycles, N = 20 at the picks above | 80 ps | 63.2 ps | 56.5 ps | 55.5 ps | the same settling runs, settled from cycles 116, 231 and 111; at ss_hot on the R C1 tail |
| static phase error at the lock states, worst | 80 ps | 69.3 ps | 77.0 ps | 57.8 ps | model bench: the detector, pump, bias and filter as transistors with vctrl held at each state's lock voltage on the tuning table, at its own code; the states are the cold starts and steps in band that no other state outdoes in both a lower or equal code and a higher or equal lock voltage (5, 6 and 5 states); worst at the cold start at 11 (code 17, 0.386 V), the step 12 to 11 (code 10, 0.370 V) and the cold start at 11 (code 31, 0.444 V) |
| correction of the in-lock runs after ten cycles, lead less lag | negative | -68.8 ps | -75.9 ps | -78.1 ps | loop, whole transistor deck |
| drift of the in-lock runs over their ten cycles, mean of lead and lag | | -2.1 ps | 4.4 ps | -4.3 ps | loop, whole transistor deck started vctrl 14.3, 10.0 and 22.7 mV below C1 |
| reference spur at 5.0 GHz (stretch -42 dBc) | -35 dBc | | -50.26 dBc | | loop, whole transistor deck at the lock point |
| power locked at 5.0 GHz, ring and rest | 12 mW | 3.99 mW (3.67, 0.33) | | | loop, whole transistor deck, band 7 |
| power locked at 2.5 GHz, share of that at 5.0 GHz | 65% | 45.78% (1.83 mW) | | | loop, whole transistor deck at N = 10 |
| model against transistors, phase step | 20% | 8.30% | 14.65% | 3.38% | loop: the larger of the settling deck over 60 cycles and the whole deck over 10 cycles against the model |
| model against transistors, ratio step 19 to 20 | 20% | 6.06% | 3.38% | 2.34% | loop: the larger of the settling deck over 60 cycles and the whole deck over 10 cycles (0.59, 2.36, 2.34%) against the model |
| loop gain fitted to the transistor response, over the model's, phase and ratio step | | 1.083, 1.051 | 0.978, 1.044 | 1.032, 0.953 | loop, the deck farther from 1 |
| band coverage margin | 5% | 23.25% | 16.90% | 9.90% | vco, transistors |
| band used at 5.0 GHz, Kvco there | | 7, -14.86 GHz/V | 8, -21.44 GHz/V | 5, -10.21 GHz/V | vco, transistors |
| tuner current from vctrl on a running ring, as lock-point shift at code 0 | 5 ps budget | 0.05 nA, 0.03 ps | 0.03 nA, 0.02 ps | 0.22 nA, 0.13 ps | vco, transistors at a 0.5 ps step |
| pump mismatch, seed 1 | 5% | 2.80% | 0.86% | 3.18% | pump, transistors, code 32 |
| pump current over the window, least of codes 0, 32 and 63 | 90% | 96.9% | 94.4% | 97.4% | pump, transistors; code 63 is the least at every corner |
| Icp against the trim's law, (17 + code) times Icp at code 32 over 32 + 17, largest departure | 10% | 3.87% | 6.64% | 2.86% | pump, transistors, codes 0, 8 to 56 by eight, 31, 33 and 63 |
| Icp over vdd at 0.735 V against 0.665 V, largest change over codes 0, 32 and 63 | 2% | 0.91% | 1.01% | 1.08% | pump, transistors, the bench's own decks at both supplies; Icp at code 32 is 20.26, 16.48 and 26.44 uA at the corner's supply |
| pump current over the window at tt with vdd 0.665 and 0.735 V | 90% | 97.6%, 96.1% | | | pump, transistors |
| UP and DN overlap, worst of codes 0, 32 and 63 | 0 ps | 0 ps | 0 ps | 0 ps | pfd, transistors |
| lock point (reference lagging) at codes 0, 32, 63, vctrl at mid-rail | | -74.3, -59.0, -53.5 ps | -71.1, -60.6, -55.6 ps | -64.3, -54.0, -49.6 ps | pfd, transistors |
| detector slope at the lock point, share of Icp at codes 0, 32, 63 | 75 to 100% | 83.0, 87.7, 93.5% | 81.1, 82.6, 88.9% | 87.1, 94.8, 99.1% | pfd, transistors |
| vctrl against the chosen tap 20 ns after release | 2 mV | 0.07 mV | 0.14 mV | 0.12 mV | filter, transistors |
| divider ratios 10 to 20 dividing wrongly at the fastest clock | 0 | 0 | 0 | 0 | divider, transistors (7.92, 5.90, 10.03 GHz) |
| period jitter, 7 mV at 200 MHz on the ring supply | 8 ps | 1.88 ps | 2.70 ps | 2.17 ps | jitter, transistors with the filter on vdd_osc; supply sensitivity 0.29, -0.44, 0.45 (ring alone 2.25, 2.21, 1.88) |
| random jitter, 100 kHz to 125 MHz at 5.0 GHz | 5 ps rms | 2.02 ps | 3.39 ps | 1.11 ps | noise, estimate from device noise and the impulse sensitivities of the ring and the edges; at tt filter 88.5%, ring 8.0%, pump and bias 3.1%, detector 0.3%, divider 0.1% of the variance (ss_hot 85.3, 12.0, 2.2, 0.4, 0.1%; ff_cold 82.4, 12.3, 4.5, 0.5, 0.2%) |
| jitter figure of merit, 10 log10(sigma^2 P / 1 mW) | | -227.9 dB | -224.9 dB | -232.2 dB | noise, estimate, with the whole generator's power by block, 4.00, 2.79 and 4.96 mW |
| free-running ring at 1 MHz, locked output at 1 MHz | | -93.6, -100.7 dBc/Hz | -87.1, -95.3 dBc/Hz | -96.4, -108.8 dBc/Hz | noise, estimate |
| ring's share by device group: inverters, headers and footers, tuners; flicker corner | | 55.5, 21.8, 20.2%; 53 kHz | 48.0, 15.3, 34.9%; 16 kHz | 57.2, 28.0, 12.6%; 91 kHz | noise, estimate; each corner extrapolated below the 100 kHz grid |
| ring frequency at the kicks, largest gap between kick phases (limit 2 spacings of 0.0625) | | 5.008 GHz, 0.063 | 5.009 GHz, 0.085 | 5.010 GHz, 0.063 | noise, reference run of the ring |
| white edge noise a reference cycle, detector (DN) and divider output | | 380.9, 232.1 fs rms | 642.0, 373.6 fs rms | 242.4, 142.6 fs rms | noise, estimate from charge kicks and .noise at the kick times |
| closed-loop bandwidth over every state the logic reaches | 6 to 15 MHz (project 7 to 13) | 6.98 to 10.20 MHz | 7.40 to 11.87 MHz | 7.64 to 10.39 MHz | model, over 46, 60 and 35 states (cold starts and steps in band), span register at its reset value; the tt floor misses the project's 7 MHz |
| least phase margin over the same states | 50 deg (project 55) | 61.2 deg | 59.9 deg | 57.0 deg | model |
| pump codes picked, codes to the nearer end of the DAC | 2 | 11 to 23, 11 | 6 to 17, 6 | 20 to 38, 20 | model, no clamped pick |
| relock 2.5 to 5.0 GHz, 5.0 to 2.5 GHz | 2 us | 0.72, 0.85 us | 0.84, 0.89 us | 0.72, 0.95 us | model (search 0.38 to 0.62 us of it) |
| after a supply move over the whole range, both ways: bandwidth, least margin, codes to the nearer end | 6 to 15 MHz, 50 deg | 6.06 to 11.86 MHz, 59.9 deg, 6 | 7.20 to 13.04 MHz, 58.9 deg, 0 (4 picks at code 0) | 7.08 to 11.36 MHz, 55.7 deg, 15 | model, over 220 writes at each corner on the table scaled to the new supply |
| trim's \|Kvco\| estimate against the fitted table at the lock point, every state | 10% | -37.5 to +26.3% | -41.7 to +6.0% | -27.9 to +22.2% | model; over budget, listed in signoff/pending |
| logic bench failures, fail bit at low supply, unknown outputs after reset | 0, 1, 0 | 0, 1, 0 | | | logic, RTL on the models fitted at tt and ss_hot |
| ratios locked by the C bring-up code, recovery after reference loss | 11, 1 | 11, 1 | | | bringup, C driver through Verilator DPI on the RTL and the tt models |
| route violations, setup slack, hold slack | 0, 0 ns, 0 ns | 0, 0.283 ns, 0.022 ns | | | flow, isslo_ctrl through the stock OpenROAD flow on asap7 (layout); worse of its slow and fast corners; 16,692 cells, 1735 um2 |

At the two supply crossings, where the corners' pairing of process and supply is turned round, the model
bench (model_crossing, without the supply moves) reads:

| Figure | Limit | ss devices, 125 C, 0.735 V, passives 1.2 | ff devices, -40 C, 0.665 V, passives 0.8 | Run, source |
|---|---|---|---|---|
| closed-loop bandwidth over every state | 6 to 15 MHz (project 7 to 13) | 6.91 to 12.49 MHz | 7.56 to 9.73 MHz | model; the ss floor misses the project's 7 MHz |
| least phase margin | 50 deg (project 55) | 59.4 deg | 56.8 deg | model |
| static phase error at the lock states, worst | 80 ps | 72.9 ps | 60.4 ps | model_crossing: transistor detector, pump, bias and filter at each state's code and lock voltage, over the 7 and 6 states that no other outdoes in both a lower or equal code and a higher or equal lock voltage; worst at the step 18 to 16 (code 15, 0.427 V) and the cold start at 10 (code 29, 0.389 V) |
| relock 2.5 to 5.0 GHz, 5.0 to 2.5 GHz | 2 us | 0.72, 0.98 us | 0.95, 0.72 us | model |
| trim's \|Kvco\| estimate against the fitted table | 10% | -42.0 to +6.4% | -17.1 to +12.0% | model; over budget, listed in signoff/pending |

The parabola through the three counts still reads |Kvco| up to 42% under and 26% over the fitted table at
the lock point, against the 10% of the gain-fit budget. A step in band now closes only with its target in
the middle half of the counted range, where the parabola holds, and searches otherwise, which took the
narrowest state at ss devices and 0.735 V from 5.25 to 6.91 MHz. Three other measurements of the slope,
studied on the fitted tables (a fourth tap, five taps, nine taps with 512 ns counts; doc/sweeps/gain_study.md),
came no nearer than 14%, since the slope of one band runs from 6 to 22 GHz/V within the window at ss_hot,
and none was built. The estimate's rows, and the project's 7 MHz floor at tt and at ss devices with
0.735 V, stay listed in signoff/pending with their attempts (doc/failures.md, Control logic).

At ff_cold the logic once kept band 3 at N = 10, where the coverage analysis of the same table keeps band
2: the counts (19 at band 3's slow end, 21 at band 2's fast end, one count being 5%) ranked band 3 first.
The band search now moves the lower band's limiting count one count toward more margin before it compares
the two measured bands, so two margins within one count tie and the lower band wins, as in the coverage
analysis, with no products added to the reference cycle's path (doc/failures.md, Control logic, attempt
4). The model bench at ff_cold keeps band 2 at N = 10 and band 5 at N = 20 (bands_agree = 1), and the tt
and ss_hot tables give the same states as before.

The six faults of the last design review (D26 to D31 in doc/design_review.rst) are repaired. The analog
top brings the divider output out as div_out through a buffer of its own. The span register resets to the
one value that firmware keeps. A step in band counts its band again first, so after a supply drift it
searches instead of locking short. The noise bench takes the ring's noise device by device, kicks the
tuning nodes, places its kicks on the measured period and runs at every corner.

At the crossing of ff devices with 125 C, 0.665 V and passives at 1.2, the detector's overlap is 0 ps,
its slope 82.1, 85.3 and 89.1% at codes 0, 32 and 63, the pump's window current 96.8% and the pump's
mismatch at seed 1 0.79% (pfd and pump at that crossing, with the ff_cold runs). The detector and pump no longer invert narrow pulses there, and a five-device
transconductor in the pump takes out the DN excess that the low thresholds cause at that crossing.

The whole loop from preset codes would take over 30 minutes a corner (doc/runtime.md), so lock is shown by
two runs, as the specification allows. The settling run keeps the detector, pump, bias and filter as
transistors around an oscillator and divider fitted to the transistor oscillator at the same corner, and
starts from the band, code and tap that the control logic picks on the models fitted at that corner, with
vctrl and C1 preset to that tap. It is settled at the first ten consecutive reference cycles that each
hold one divider edge, whose phase errors lie within 10 ps, whose mean lies within 2.5 ps of each of the two
tens of cycles before them, whose straight-line trend moves by at most 5 ps across them, and over which the
per-cycle mean of vctrl moves no more than would shift the phase by 10 ps over ten more cycles (84 uV at
tt); the run stops there or at 350 cycles. The second pair of runs
starts the whole transistor deck at the lock point, once with the reference leading by 40 ps and once
lagging, and shows one divider edge in every reference cycle, N ring edges in every divider period, and the
leading run pulled earlier with a lower vctrl over its last cycle. `locked` is 1 only if both pass.

The earlier rule, ten cycles within 10 ps alone, read the loop while it was still moving: at tt at the
turning point of the phase error (15.9 ps) and at ss_hot on the R C1 tail (97.6 ps), against a lock
point near -59 ps from the detector and pump alone (doc/failures.md). The trend was added when the mean
alone let a turning point through at ff_cold (21.6 ps, on the way to about -51 ps). The logic presets
the tap nearest the lock point, which at ss_hot is the closing tap, still about 44 mV from band 8's lock
point. That run settles from cycle 231, and its settled window (56.5 ps) lies on the R C1 tail short of
the detector's own lock point at code 17. Both are inside the 80 ps limit.

The loop bench reads the static phase error at N = 20 alone. The lock states that cold starts and steps in
band reach at other ratios lie at other codes and lock voltages, and the DN pulse loses more charge at
turn-on as Icp falls and as vctrl rises. The model bench therefore holds vctrl at each state's lock voltage
and measures the lock point of the transistor detector, pump, bias and filter at the state's code, over
every state that no other state outdoes in both a lower or equal code and a higher or equal lock voltage
(static_phase_error_states). The worst of them reads 69.3, 77.0 and 57.8 ps at tt, ss_hot and ff_cold, and
72.9 and 60.4 ps at the two supply crossings.

## Pins

The analog top is the subcircuit isslo (spice/isslo.sp), and the control logic is isslo_ctrl
(rtl/isslo_ctrl.sv); doc/datasheet.md has both port lists in full.

| Pin of isslo | Direction | Description |
|---|---|---|
| vdd, vdd_osc, vss | supply | logic and analog supply, the ring's supply, ground |
| ref | in | 250 MHz reference |
| band_en0 to band_en7, ratio0 to ratio4, icp_code0 to icp_code5 | in | band, divide ratio and pump code from isslo_ctrl |
| pump_en, preset_en, preset_sel0, preset_sel1, hold_sel0, hold_sel1, pd, clk_en | in | loop controls from isslo_ctrl |
| clk_out | out | output clock, 2.5 to 5.0 GHz |
| div_out | out | divider output for isslo_ctrl's clk_div, through its own buffer, designed for 50 um of M4 and an INVx1 |

## Locked figures and agreement

The reference spur is read at ss_hot on the whole transistor deck locked at 5.0 GHz, in a run that starts
with the reference at the detector's lock point. Over the last 8 of its 10 reference cycles, each rising
clk_out edge less a smooth grid fitted through the edges gives the output's phase deviation, and its
250 MHz component of peak beta radians gives the spur as 20 log10(beta/2). The spur from vctrl's 250 MHz
component times the measured Kvco over the same cycles is printed beside it (ref_spur_vctrl_dbc).

Power is read at tt from the supply currents of the whole transistor deck in lock, averaged over whole
reference cycles. It counts vdd_osc (the ring) and vdd (the buffer with its wire and 50 fF load, the
divider, detector, pump, bias and filter); the deck's reference and control drivers have a supply of their
own. At 5.0 GHz it is the mean of the lead and lag runs over their ten cycles, and at 2.5 GHz it comes from
a run locked at N = 10 with the band, code and tap that the logic picks there.

The rows agree_phase_step and agree_ratio_step compare the loop's response to a step on transistors with
the response of the real-number model fitted at the same corner. A response is the phase error t_div -
t_ref of every reference cycle from the first reference edge after the step, less the locked phase error
before it. The phase step moves every reference edge from the step on 40 ps earlier, and the ratio step
changes the divider from 19 to 20; both are applied mid-way between reference edges, with the band, pump
code and tap that the logic picks at ratio 20 held through the step. The figure is the largest difference
between the two responses over the cycles of the transistor run, as a percentage of the largest magnitude
of the transistor response. Each row takes the larger of two figures, one from the settling deck over 60
cycles after the step and one from the whole transistor deck over 10. The whole deck starts vctrl below C1
by the kick that the ring's start gives it through the tuners, so its runs do not drift (whole_drift_ps,
D11 in doc/design_review.rst). Its phase step is half the difference of the lead and lag runs, and its
ratio step is read against the lock point.
The model's responses come from the logic bench (`build/logic/Vtb_isslo +case=phase_step` or
`+case=ratio_step`) through model/agreement.py.

The largest difference is bounded by the response's peak, which for the phase step is the imposed 40 ps of
cycle 0, so a model whose loop gain is 30% off either way still reads under 20%. Beside each row's figure
the loop bench therefore prints the loop gain that best fits each transistor response, as a ratio to the
model's (phase_step_gain_ratio and ratio_step_gain_ratio, the deck farther from 1 on a log scale). The
fit runs the model's step case again with the pump's current and the detector's charge table scaled by
one factor, which scales the loop gain and leaves the lock point and the logic's picks alone, and picks
the factor of least squared difference over the transistor cycles.

Rows not yet met, and every part of the specification not built yet, are listed with their reason in
signoff/pending, which CI prints.

## Random jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so random jitter is an
estimate from device noise and simulated sensitivities, made by the noise bench at every corner (the
specification's row judges tt, a project row of 5 ps every corner). The bench runs its own calibration and
the logic on the fitted models, which pick the band and pump code at N = 20. Each source is then found as
follows.

- Ring. A short run measures the ring's period, and 24 kicks of 1 fC placed on that period at each stage
  node and each tuning node (c1 to c3) give the impulse sensitivities; the bench fails where the largest
  gap between kick phases exceeds two kick spacings. The noise currents come from .noise at 24 snapshots
  of the cycle, with every stage and tuning node held at its voltage there, read device by device. The
  two combine as cyclostationary noise (Hajimiri and Lee, "A general theory of phase noise in electrical
  oscillators", IEEE JSSC 1998): the white part as mean(h^2 S), the part near DC as the sum over devices
  of mean(h x sqrt(S_device))^2, and each tuner's channel noise, which mostly circulates through its own
  capacitor, weighted by the difference of the ISFs at its two nodes, (h_n - h_c)^2.
- Pump and bias. .noise of the current into a source that holds the output at the lock voltage, in each
  state of the cycle (idle with the offset current flowing, DN on). The states are weighted by the DN
  width at the lock point, which a short run of the detector and pump measures.
- Filter. .noise of its own voltage at vctrl with the pump open.
- Detector and divider. Small charge kicks at each dynamic node around its switching give the shift of the
  divider's output edge and of the detector's DN edge, and .noise at the kick times gives each node's
  white noise current. Their product is an edge variance once a reference cycle, which enters the loop
  as timing noise at its input (N^2 in band). Only white noise is counted here, read at 1 GHz, so the
  flicker noise of these two blocks' own devices is not in the estimate.

The loop at the picked code shapes each source. The detector gain is the measured charge slope at the lock
point, and the result is integrated from 100 kHz to 125 MHz at 5.0 GHz.

The filter's zero resistor dominates. At 3.3 kohm its 7.4 nV/rtHz, integrated by a |Kvco| of 14.9 GHz/V
around the loop bandwidth, gives about 1.8 ps alone. That is over its 1 ps design budget but inside the
5 ps limit. The ring gives 0.57 ps at tt against its 1.5 ps budget (noise bench, estimate).

## Run time

`signoff run` runs up to 24 of its 37 jobs at once on 8 cores (`-j 24`), more than there are cores, because
it reaches the loop bench late in the limits file. Every bench simulates all that it prints in its own
folder: the model, loop and noise benches each run their own block calibration, detector decks included.
The run is bound by CPU, so the priorities keep each bench within its time limit and the longest chains
ahead: the flow and the logic, bring-up and filter benches run at the normal priority, the loop and noise
benches under nice 5, the other benches with 90 minutes under nice 10, and those with 120 minutes under
nice 15 (signoff/isslo.toml). Decks without mismatch merge the pump's and bias's unit devices that share
their four nets into one device of multiplicity m, which the kit's model scales exactly (doc/runtime.md).

The faults are aimed at their shortest runs (the flow stops after floorplan on a hopeless slack, the
reversed bias is caught by the pump's DAC-law row, the detector's fault by the one crossing run), the
noise bench and the loop bench at ss_hot and ff_cold measure only the bands that their picks at 5.0 GHz
read, and the noise bench's kicks are fewer. Each bench writes its wall, user and system seconds to
run_time.txt in its run folder.

CI's budget is 60 minutes and 400 CPU minutes on 8 cores, and it is not met on every run: the same decks
took 51.0 minutes and 386.0 CPU minutes in the clean-clone `.ci/run` at e9d6961 and 109.0 minutes and 809.6
CPU minutes at f893daa, within CI's 120 minutes by 11, as the machine's speed moved every bench. It stays
open in signoff/pending as ci_budget until shorter decks pay for the lock-state decks, the model_crossing
runs and the pump runs at the supply's ends. doc/runtime.md gives each run's totals and each bench's wall
and CPU minutes by corner.

## Set-up

Two commands do all the set-up on a fresh machine:

```
make          # Python venv, the logic build, then the typical-corner characterisation, ending with the results table
make test     # what CI runs: the project's tests, the logic build and checks, then signoff run signoff/isslo.toml
```

The project needs these tools on the PATH: ngspice with OSDI (45 or later), the ASAP7 kit under
$PDK_ROOT, Verilator 5 with timing support, Icarus Verilog, Yosys with read_slang, OpenROAD with the stock
OpenROAD-flow-scripts under $FLOW_HOME, KLayout's Python module in $PYTHON_EXE (for the layout plot), gcc,
python3 with venv, and `signoff`, the sign-off command of this machine. `signoff run` is the project's sign-off: its last line is
the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list. .ci/run installs the Debian packages it uses and calls `make test`.

The register map has one source, rdl/isslo.rdl. PeakRDL-cheader writes sw/include/isslo_regs.h and
PeakRDL-markdown writes doc/registers.md. The register block rtl/isslo_regs.sv is written from the same
source by rdl/regblock.py (systemrdl-compiler), not by PeakRDL-regblock, because Icarus 13 cannot read
PeakRDL-regblock's output (unpacked structs and variable lifetimes). `make rtl` remakes all three, and
`make test` checks that the committed copies match.

Longer sweeps are make targets that write their tables to doc/sweeps/, each headed by the command and run
folder that made it, and the tables are committed: `make vco-full` (every band at nine points),
`make divider-full` (ratios 8 to 31 at length), `make seeds` (the pump's mismatch over 50 seeds) and
`make params` (the logic bench's parameter files in tests/cases/, from the model bench at tt and
ss_hot). The tables of `make seeds`, `make vco-full` and `make divider-full` are committed, and their
figures are in the history of runs below.

The supply-ripple study, `make study`, runs the block benches and the jitter bench at wire_scale 1 and 2 at
every corner on copies of the tree, the jitter bench at 3.5, 7 and 14 mV of ripple, and writes
[doc/supply_ripple_study.md](doc/supply_ripple_study.md) with every row's figure and margin at both scales.
`make crossings` runs each block's bench once at the crossings that the specification's ranges allow and
writes [doc/crossings.md](doc/crossings.md). Every bench has run in the study on copies of commit b5a730f,
and in the crossings again on a copy of commit d8dc730, after the pump's DAC went to six bits. There all 48
points are measured and 44 are met.
Doubling the wire loads moved the detector's slope by up to 1.3 percentage points (ss_hot) and every other
margin by less. Period jitter stays within 8 ps at every corner up to 14 mV of ripple (4.49 ps at ss_hot),
and at the four crossings it reads 1.62 ps at most (b5a730f). The crossings that break a row are listed in
signoff/pending under corner_crossings. `make plots` draws the tuning curves and the tt lock
transient from a sign-off run folder into doc/plots/. The committed tuning curves (doc/plots/tuning.png) and
tt lock transient (doc/plots/lock_tt.png) come from the clean-clone run at commit 129c721 (schematic); the
loop's tt figures moved little since (static phase error 61.7 to 68.8 ps), and they were not redrawn. The
control logic's routed layout (doc/plots/ctrl_layout.png, `make flow-plot`) comes from the flow bench of
the clean-clone run at commit 86cd958 (layout). The phase noise by source (doc/plots/phase_noise.png) is drawn
by the noise bench itself and copied from the clean-clone run at commit 0843297 (estimate), which 9ec24d4 drew again byte for byte.

## Layout

| Folder | Content |
|---|---|
| spice/ | one block a file (vco, buffer, divider, pfd, pump, bias, filter), the top isslo.sp, and common.sp with the junction rule, the control window and wire_scale |
| benches/ | every bench that writes and runs decks: the block benches (vco, divider, pfd, pump, filter, jitter), the loop bench (loop.py: lock, spur, power and step figures of the transistor loop), the model bench (loop_model.py), the noise bench with its ring and edge decks, the block calibration that the model, loop and noise benches run, the ring decks shared by them (ring.py), the full divider deck, the bring-up bench and the plot script |
| rdl/ | the register map and the register block's generator |
| rtl/ | isslo_ctrl, one module a file |
| flow/ | the stock OpenROAD flow for isslo_ctrl on asap7 (run.sh, config.mk, constraint.sdc, the per-corner report hook), its figures and the layout plot |
| model/ | the loop's model: loop analysis and the figures of every state, the model's step responses and gain fit, the oscillator's fits and coverage, the random-jitter budget and the noise arithmetic of the ring and of the edges, the measurement code, the ngspice runner, and the study and main-job scripts; rnm/ holds the real-number models. Nothing here imports from benches/ |
| tb/ | the Verilator logic bench, the open-loop model checks, the Icarus reset test and the bring-up bench with its DPI link |
| sw/ | the C driver and bring-up program ([doc/bringup.md](doc/bringup.md)) and the generated C register header |
| signoff/ | isslo.toml, the locked isslo.limits.toml and the pending list |
| tests/ | tests of the measurement code, the analysis and the loop's decisions; cases/ holds their inputs and the logic bench's parameter files, faults/ the planted faults |
| doc/ | design review table, design failure notes, register table, run time of the transistor jobs, the supply-ripple study, the crossings and the plots |

## History of runs

| Run | Blocks | Result |
|---|---|---|
| settling deck, tt | ideal detector (XSPICE flip-flops), ideal pump and filter, stand-in linear oscillator (-12 GHz/V) | stalled at the first divider edge ("timestep too small") at every step cap tried |
| settling deck, tt, 60 reference cycles | transistor detector, pump, bias and filter, stand-in linear oscillator | pulled in from 1 ns of phase error after one cycle slip; 141 ps and falling at 240 ns; 17 ms a point |
| loop, tt | all transistors, oscillator fitted to the transistor ring | settling run stalled at 442 ns; the whole deck had no operating point |
| loop, tt | the same, plain inverter drivers, whole deck from initial conditions | locked: 15.5 ps static phase error, counts and correction right; 20.6 minutes |
| loop, ss_hot | the same | whole deck right; settling run not settled in 80 cycles (420 ps) |
| loop, ff_cold | the same | settling run stalled at 3.7 ns at a 10 ps step; a 5 ps retry was added |
| `signoff run` on a clean clone (.ci/run) | the same, with the 5 ps retry | every block row met but period jitter; loop at tt read the two in-lock runs one divider edge apart, so `locked` = 0 there |
| loop, tt | the same, runs paired by nearest divider edge | locked: 15.5 ps static phase error, counts right, -76.8 ps; lock_typical met |
| loop, every corner | hold select, picks made in the loop script, pump while its offset was being added | locked at every corner: 20.3, 65.1 and 14.0 ps at tt, ss_hot and ff_cold; ss_hot needs 151 cycles (47.7 minutes) |
| model, tt and ss_hot | blocks measured, logic on the fitted models, loop analysis | bandwidth, margin and relock met at both |
| logic bench | RTL on the real-number models, tt table | every case passes; an off-frequency loop holding its lock flag was found and mended |
| `signoff run` on a clean clone (.ci/run) | every block as transistors at wire_scale 2, with the spur, power and step runs | SIGNOFF OPEN in 51.9 minutes; every row met but period jitter; spur -44.79 dBc, power 3.99 mW and 45.7%, step agreement within 9.2% |
| jitter, every corner | filter capacitors on vdd_osc instead of ground, ring unchanged | 1.88, 2.70 and 2.17 ps at tt, ss_hot and ff_cold; supply sensitivity with the filter 0.29, -0.44 and 0.45, ring alone 2.25 at tt |
| loop, tt | the same, with vdd_osc at vdd from the start of the whole deck | locked at 61.7 ps, correction -69.4 ps, power 3.99 mW and 45.7%, step agreement 9.21 and 6.15%, as before the change |
| `signoff run` on a clean clone (.ci/run), commit 129c721 | every block as transistors at wire_scale 2, filter on vdd_osc | SIGNOFF OPEN in 26.8 minutes; every built row met, period jitter 1.88, 2.70 and 2.17 ps; spur -44.87 dBc, power 3.99 mW and 45.7%, step agreement within 9.3% |
| model, every corner | six-bit pump DAC, detector at codes 0, 32 and 63, a third count, every state judged | bandwidth, margin, relock and trim headroom met at every corner (6.14 to 11.53 MHz, at least 53.8 deg, 5 codes of headroom at ss_hot) |
| crossings, all benches | six-bit DAC, pfd decks from a seeded operating point | all 48 points measured, 44 met; the pump's window and the detector's slope at code 63 miss at ss with passives at 0.8 |
| flow | isslo_ctrl through the stock OpenROAD flow on asap7 | -0.856 ns of setup slack on the closing-tap estimate; met at 0.285 ns once the estimate left the band search's path |
| `signoff run` on a clean clone (.ci/run), commit 86cd958 | the above, with the flow, the C bring-up and five faults | 33 of 35 spec items passed; the phase-step agreement at ff_cold missed (34.34%, a settling run judged settled 10 ps short of its lock point), now listed |
| loop, every corner | a settled window held against each of the two tens of cycles before it | ff_cold settled from cycle 107 at 56.7 ps, phase step 5.30%; tt and ss_hot settled later (119, 248) with their rows met |
| `signoff run` on a clean clone (.ci/run), commit 2390ee9 | the above | SIGNOFF OPEN in 52.0 minutes; 34 of 35 spec items passed, random jitter not built; five faults caught |
| noise, tt | ring by kicks and snapshots, pump, bias and filter by .noise, shaped by the loop at code 23 | 2.11 ps rms (estimate); the filter's zero resistor gives 77% of the variance |
| `signoff run` on a clean clone (.ci/run), commit 0428cbd | the above, with the noise bench and the main job's corner table | SIGNOFF PASS in 52.7 minutes; 35 of 35 spec items passed; five faults caught |
| noise, tt | the detector's and divider's edges by kicks and .noise at the kick times | 2.11 ps rms (estimate); the two edges add 0.3% and 0.1% of the variance |
| loop, every corner | the whole deck started with vctrl one start kick below C1 | drift over ten cycles -1.7, 7.2 and -4.0 ps against -65.5 and -111.3 ps before at tt and ss_hot; spur -49.56 dBc |
| logic sweep on the tt and ss_hot tables | the closing tap from the share of each half's fall | every cold start presets its nearest tap; three other gain estimates and three band choices at ff_cold recorded, none kept (doc/failures.md) |
| `signoff run` on a clean clone (.ci/run), commit 6a3d753 | the above | SIGNOFF PASS in 59.2 minutes; 35 of 35 spec items passed; five faults caught |
| model, ff_cold; logic and bring-up; flow | the band search's tie within one count going to the lower band, its neighbour's band as an input | ff_cold keeps band 2 at N = 10 (bands_agree = 1), 7.78 to 10.42 MHz, 57.3 deg; tt and ss_hot states as before; logic bench 0 failures; setup 0.277 ns |
| `signoff run` on a clean clone (.ci/run), commit 8371b64 | the above, flow on eight threads | SIGNOFF PASS in 52.0 minutes; 35 of 35 spec items passed; five faults caught |
| make seeds, make vco-full, make divider-full (doc/sweeps/) | pump mismatch over seeds 1 to 50 at tt; every band over the whole window and the full divider deck at every corner | sigma 3.07%, 4 seeds over 5% (worst seed 21, 6.69%); coverage 23.24, 16.90 and 9.89%; no ratio error at any corner |
| divider and loop, tt and ss_hot; logic sweep; model, ff_cold; noise, tt and ss_hot | div_out through its own buffer; span register at one reset value; a step in band counted again first; the ring's noise per device with the tuners weighted by their two ISFs | detector's divider edge 8.5 and 8.8 ps at tt; ff_cold 7.39 to 9.99 MHz; six drifted-step cases relock in 0.66 to 0.98 us; random jitter 1.97 ps at tt (estimate) |
| `signoff run` on a clean clone (.ci/run), commit 9fc7539 | the above, noise bench at every corner | SIGNOFF OPEN in 55.2 minutes; 35 of 36 spec items passed, the noise bench has no figure at ff_cold; five faults caught |
| noise, ff_cold and tt | the snapshot noise deck with 1 Gohm shunts, the divider's power-up runs at 2 ps | ff_cold 1.13 ps (estimate); tt unchanged at 1.97 ps |
| flow, three at once | OpenMP threads waiting passively, and four threads | the same layout and figures; global placement 86 against 505 s of CPU; four threads 21.9 minutes of wall against 18.5 |
| `signoff run` on a clean clone (.ci/run), commits 8244ac4 and 15e31cb | the above | SIGNOFF PASS in 64.6 and 66.2 minutes (477 and 490 CPU minutes); 36 of 36 spec items passed; five faults caught |
| model, loop, noise, vco and jitter, tt | deck-running code under benches/ | every figure as at 15e31cb |
| pump with the reversed-bias fault, tt; pfd with the detector's fault at the crossing; flow with its fault | faults aimed at shorter runs | DAC law 327.8%, overlap 36.2 ps, setup slack -0.494 ns at floorplan in 1.8 CPU minutes |
| calibration at 5.0 GHz alone, three corners; loop, ss_hot and ff_cold; noise, every corner | fewer bands, edge kicks every 7.5 ps, ring kicks at 16 phases | the same picks at 20; loop figures as at 15e31cb; random jitter 1.968, 3.323 and 1.131 ps (estimate) |
| model, tt and ss_hot; jitter, every corner | the detector's table every 10 ps; 50 jitter cycles | bandwidth 6.266 to 11.81 MHz at ss_hot; period_pp 9 to 10% lower; both dropped |
| logic bench; model, every corner | a step in band searches when its fresh count has moved; the sweep's writes after a supply move | six new cases x0.84 to x1.43 of nominal gain, relock 0.82 to 1.14 us; moved states 5.96 MHz at tt, headroom 0 at ss_hot |
| `signoff run` on a clean clone (.ci/run), commit 0843297 | the above | SIGNOFF PASS in 44.8 minutes (332 CPU minutes); 37 of 37 spec items passed; five faults caught |
| `signoff run` on a clean clone (.ci/run), commit 9ec24d4 | one supply-move task in the testbench, one tuple of calibration errors | SIGNOFF PASS in 46.0 minutes (340 CPU minutes); the same values as 0843297; 37 of 37 spec items passed; five faults caught |
| pump, every corner, tt at 0.665 and 0.735 V, the ff crossing; pfd, tt | the bias's master current from 0.444 of vdd across the reference resistor | Icp over vdd within 0.98 to 1.09% between the supply's ends (8.28% before); Icp at code 32 20.26 uA at tt as before; the enable deck at 10 ps steps |
| model_crossing, ss_hot at 0.735 V | a step in band closing only with its target in the middle half of the counted range | bandwidth floor 5.249 MHz before, 6.596 MHz after; a quarter-inside rule at the write was tried first and made two stale-count cases search at once |
| model, every corner; model_crossing, both crossings; logic bench | the trim's nominal gain at 11.4, 11.1 and 11.7 GHz/V | 11.1 kept; the tt floor stays 6.965 MHz; at 11.7 the ss_hot cold start at 12 closes at x1.70 |
| `signoff run` on a clean clone (.ci/run), commit b447509 | the above, with the crossing and target rows | SIGNOFF OPEN in 67.3 minutes (503 CPU minutes, over the 60 and 400 of the budget); 60 of 67 spec items passed, the seven open ones listed; five faults caught |
| `signoff run` on a clean clone (.ci/run), commit 8183921 | reasons beside every resistor and capacitor of the pump and bias, the fault patch taken again | SIGNOFF OPEN in 58.5 minutes (439 CPU minutes, over the 400 of the budget); the same values as b447509; 60 of 67 spec items passed; five faults caught |
| pfd decks at held lock voltages, ss_hot; pump, ss_hot; pfd, ff_cold and ss_hot | the lock point at the states the logic reaches; the follower's feedback device, the idle and source-node capacitors | 85.9 ps at code 10, 0.370 V before; four attempts, the fourth kept (doc/failures.md, Pump and bias) |
| `signoff run` on a clean clone (.ci/run), commit 55ed035 | the lock-state rows and the revised pump | SIGNOFF FAIL: the loop bench's ratio-step deck at ff_cold found no operating point |
| `signoff run` on a clean clone (.ci/run), commit 4f4511f | 2000 Newton iterations for the settling decks' operating point | SIGNOFF OPEN in 67.3 minutes (506 CPU minutes, over the 60 and 400 of the budget); 63 of 70 spec items passed, the seven open ones listed; five faults caught |
| `signoff run` on a clean clone (.ci/run), commit c90f0f9 | documents only | SIGNOFF FAIL in 109.4 minutes (734 CPU minutes): the flow bench passed its 60-minute time-out, so its three rows had no value and its fault caught nothing; every other value as at 4f4511f |
| `signoff run` on a clean clone (.ci/run), commit f893daa | each bench's priority set by its time limit | SIGNOFF OPEN in 109.0 minutes (810 CPU minutes, over the 60 and 400 of the budget); 63 of 70 spec items passed, the same seven open as at 4f4511f; five faults caught; the flow in 42.2 minutes |

The blocks went from ideal to transistors in one step rather than one at a time, because the ideal
detector never ran (doc/failures.md).
