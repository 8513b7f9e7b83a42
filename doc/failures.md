# Design failures

Each note gives the symptom, the cause, the fix and the run that showed it. Runs named by a bench and a
corner are `signoff sim signoff/isslo.toml BENCH --corner CORNER`. Runs named as experiments were small
decks outside the project, kept only as these notes.

## Loop

- **The first closure on ideal blocks never ran.** Symptom: with an ideal detector (XSPICE flip-flops and
  bridges), an ideal pump and an ideal filter around the fitted oscillator, ngspice stopped with "timestep
  too small" at the first divider edge for maximum steps of 20, 50 and 100 ps, and ran for 10 minutes
  without finishing with no cap. Cause: not isolated; the event bridges of the ideal detector are the
  common factor. Fix: the transistor detector, pump, bias and filter went in together in place of a
  one-at-a-time swap, around the same fitted oscillator. Run: settling deck at tt, experiment.
- **A behavioural clock stalled the run at every divider edge.** Symptom: "timestep too small, trouble
  with node divraw" at each edge of the fitted divider output with a 20 ps cap. Cause: an unloaded inverter
  output behind the B-source clock. Fix: the divider net carries its wire load (and the detector). Run:
  settling deck at tt, experiment.
- **The detector stalls ngspice at a 20 ps step.** Symptom: the settling run stops with "timestep too
  small" at the first reference edge for any cap above 10 ps, and for no option tried (gear, itl4,
  rshunt, xmu, trtol, abstol, chgtol, reltol, cshunt). Removing the detector lets 20 ps steps run. Cause:
  not found in the detector's latches. Fix: the settling run caps the step at 10 ps (about 100 points a
  nanosecond) and retries once at 5 ps, which ff_cold needs (a 20 ns test stalled at 8 ps and passed at
  5 ps). Run: loop at tt and ff_cold.
- **Kit cells as drivers.** Symptom: every stall named an internal node of a kit inverter. Cause: the kit
  netlists carry sub-ohm resistors on attofarad nodes. Fix: the loop decks drive through plain inverters
  of the same size. The stalls above remained, so this was not their cause. Run: loop at tt.
- **The whole deck has no operating point.** Symptom: "Transient op failed" after 15 minutes of gmin and
  source stepping. Cause: the divider's TSPC nodes have no DC path and the ring has no stable point. Fix:
  the whole deck starts from its initial conditions (uic), with vctrl, the zero node and C1 at the lock
  point and one ring node low, and reads no edge before 10 ns. Run: loop at tt.
- **The fitted lock voltage missed by 1.8% in the whole deck.** Symptom: run A gave 4.910 GHz at the
  fitted vctrl. Cause: the cubic fit's residual (1.3%) and the tuners' gate coupling, which lifts vctrl by
  about 6 mV when the ring starts. Fix: run A corrects vctrl from its own measured frequency, up to three
  times, to within 0.2%; one step gave -1495 ppm. Run: loop at tt.
- **The settling run was too slow to close in 30 minutes.** Symptom: 442 ns took 33 minutes on a loaded
  machine. Cause: about 600 devices at 16 to 44 ms a point, 100 points a nanosecond. Fix: the preset phase
  error was cut from 1 ns to 200 ps and the run to 80 reference cycles, and the settling run runs beside
  the whole-deck runs. Run: loop at tt.
- **The two in-lock runs were compared one edge apart.** Symptom: in the clean-clone sign-off run at tt,
  lead minus lag read +4001 ps and `locked` fell to 0, although both runs counted right. Cause: the window
  of divider edges started exactly on a divider edge, so small step differences between the runs put that
  edge in one list and not the other. Fix: the window starts mid-cycle at the pump's enable, and the runs
  are paired by nearest divider edge, failing if any pair lies half a period apart; a test covers a run
  with one extra edge. Rereading that run's waveforms gives -76.8 ps at tt and -81.6 ps at ss_hot. Run:
  `signoff run` on a clean clone, loop at tt and ss_hot.
- **ss_hot does not settle in 80 reference cycles.** Symptom: phase error 420 ps with 111 ps of spread over
  the last ten cycles. Cause: the closing tap sat 44 mV from band 8's lock point at ss_hot (16% in
  frequency), and C1 held that tap whatever tap C2 had, so after the cycle slips the error decayed with
  R C1 (about 140 ns). Fix, in part: C1 is charged to the chosen tap (hold select), and the settling run
  starts from the RTL's band, code and tap and runs until ten consecutive cycles lie within 10 ps, with a
  cap of 250 reference cycles. The nearest tap still lies 43 mV above the lock point at ss_hot, so the
  run needs about 150 cycles there (0.64 us, 48 minutes on a loaded machine). A tap within about 10 mV of
  the lock point would remove the tail and is still open. Run: loop at ss_hot (build/settle/ss_hot_1).
- **The static phase error is read on the tail at ss_hot.** Symptom: 65.1 ps while still falling about
  1 ps a cycle towards about 15 ps. Cause: a 10 ps spread over ten cycles admits about 40 ps of a 37-cycle
  tail. Fix: open, with the tap above. Run: loop at ss_hot (build/settle/ss_hot_1).
- **The settled window still lies on the tail at ss_hot.** Symptom: with the level-corrected pump the
  static phase error read 77.4 ps, settled from cycle 246, against 67.8 ps from cycle 266 before, while the
  detector and pump alone lock at -59.9 ps. Cause: the tail from the far tap falls about 1.8 ps over ten
  cycles by then, inside the 2.5 ps drift allowed, so the reading depends on where the tail first slows
  that far. Fix: open, with the tap choice (tap_choice_ss_hot). Run: loop, model and pfd at ss_hot.
- **A turning point read as settled at ff_cold.** Symptom: with the level-corrected pump the ff_cold run
  settled from cycle 71 at 21.6 ps, while the phase error was still falling by about 1 ps a cycle towards
  the lock point near -51 ps. Cause: the error had turned near -17 ps, so the window's mean matched that
  of the ten cycles before it, and vctrl moved 117 uV against a bound of 122 uV. Fix: the straight line
  through the window's errors may move by at most 5 ps across it (TREND_TOLERANCE); a test replays those
  30 cycles. Run: `.ci/run` on a clean clone, loop at ff_cold.
- **The cubic oscillator fit was wrong at lock.** Symptom: 2.1% off over band 8 at ss_hot, not monotonic,
  gain at lock -18.4 against -21.5 GHz/V. Fix: the highest polynomial up to degree 6 that falls steadily
  across the band (0.13 to 0.15%). Run: loop at ss_hot.
- **A 20 ps step no longer stalls at ss_hot but saves nothing.** Symptom: a 40 ns settling deck ran at a
  20 ps cap. Cause: about twice the iterations a point, 3.05 against 2.6 s of CPU a simulated ns. Fix:
  the cap stays at 10 ps with the 5 ps retry, which ff_cold still needs. Run: settling deck at ss_hot,
  experiment; loop at ff_cold.
- **The whole deck starts early and drifts.** Symptom: it starts about 24 ps earlier than asked, and both
  runs drift the same way once the pump is enabled (tt lead from 35.9 to -112.7 ps). Cause: not isolated.
  The judged figure, lead minus lag, is unaffected. Run: loop at tt and ff_cold.
- **The model bench ran over 30 minutes.** Symptom: sign-off stopped the tt run at its 30-minute limit.
  Cause: every band measured (band 1 at 5 ps steps took 5.5 minutes for two points), 32 pump codes and a
  48 ns detector deck at 1 ps. Fix: the bands far below 2.5 GHz are scaled from band 8 by slice count,
  the bands between are measured at three points with band 8's shape, the pump at nine codes, and the
  detector decks run side by side. Run: model at tt.
- **The model bench did not see a reversed pump code.** Symptom: with the bias's code bits in reverse order
  (the planted fault tests/faults/bias_code_reversed.patch), the model bench at tt still gave 6.38 to
  9.59 MHz. Cause: Icp was measured at every fourth code and interpolated, and codes 0, 4 and 31 read
  alike in either bit order, so the codes that the logic picked (1 to 7) kept their table values. Fix:
  the codes that the logic picked are measured again and the loop figures use them; the same fault then
  gives 17.52 MHz, over the 15 MHz limit. Run: model at tt, on a copy with the fault applied.
- **Bandwidth 4.5 to 6.2 MHz at tt.** Symptom: the loop analysis found the lock point at -10 ps, the edge of
  a +-10 ps flat zone, with a slope of 41% of Icp. Cause: the pump had no offset yet. Fix: the offset unit
  (D1), which gives a slope of 94% and 7.05 to 9.93 MHz. Run: model at tt.
- **Settled at the turning point of the phase error.** Symptom: in the clean-clone sign-off run (the
  landing CI) the settling run read 15.9 ps at tt and 97.6 ps at ss_hot, while the detector and pump alone,
  at code 7 with out held at the tt lock voltage and a 4 ns cycle, put the lock point at -59 ps. Cause: at
  +16 ps they take 0.95 fC a cycle out of vctrl, so the loop was still moving; ten cycles within 10 ps
  admit the flat top of a phase error that is turning while vctrl, and with it the frequency, still
  drifts on the R C1 tail. The filter adds under 1 nA at either corner (a 1.5 us run with vctrl held), so
  no leakage explains the reading. Fix: a settled window also needs the per-cycle mean of vctrl to span at
  most the change that would move the phase by 10 ps over ten more cycles (84 uV at tt); a test replays
  the tt turn. Run: loop at tt and ss_hot in the landing CI; the detector decks at tt and ss_hot and the
  filter runs, experiments.
- **Settled on the R C1 tail at ss_hot.** Symptom: with the vctrl bound the ss_hot run still settled from
  cycle 208 at -97.6 ps, 9.7 ps of spread, vctrl within 18 uV. Cause: near the end of the tail the phase
  still moves about 1 ps a cycle while the frequency error behind it is 40 uV of vctrl; a fit of cycles
  150 to 219 gives a 30-cycle tail ending at -66 ps. Fix: the settled window's mean must also lie within
  2.5 ps of the ten cycles before it, which the fit reaches near cycle 256 at about -73 ps; the cap is
  raised from 250 to 300 cycles. In the clean-clone run ss_hot settled when read at cycle 280, at
  -67.8 ps, so the cap is now 350.
  Run: loop at ss_hot, `signoff sim` with a 500-cycle cap, and the fit.
- **Settled on a shallow turn at ff_cold.** Symptom: in the clean-clone run at 86cd958 the ff_cold settling
  run (band 5, code 38) was judged settled from cycle 67 of 80 and read 44.3 ps of static phase error,
  about 10 ps short of the -55.3 ps lock point that the whole deck finds; its phase step then read 34.34%
  against 20%, with a fitted loop gain 0.813 of the model's, while the whole deck read 2.36%. Cause: the
  window began where the phase error turned shallowly near -43 ps, so its mean lay within 2.5 ps of the ten
  cycles before it and its trend stayed under 5 ps, while the R C1 tail still had about 10 ps to go. Fix:
  the window's mean must lie within 2.5 ps of each of the two tens of cycles before it; a test replays the
  ff_cold cycles 47 to 79, which one ten passes and two tens do not. After: ff_cold settled from cycle 107
  at 56.7 ps (phase step 5.3%, gain ratio 1.011 on the settling deck), ss_hot from cycle 248 at 69.8 ps
  (7.39%), tt from cycle 119 at 67.8 ps (6.74%). Run: loop at ff_cold, ss_hot and tt, `signoff sim` on
  the working tree after commit 91f878d.
- **The settling run stalls at ff_cold at a 10 ps step.** Symptom: "timestep too small" on the reference
  driver's inner node 2 to 4 ns into the run, also with 50 ps or 10 ps source edges, a smooth source, a
  1 fF load on that node, gear integration, lvt drivers or one driver. Cause: not isolated; it follows the
  first driver of the ideal reference source; with that source on the detector directly, or the static
  controls as ideal sources, the stall moves to another driver's output (pd, preset_en), and series gate
  resistors, abstol 1e-10 and chgtol 1e-16 did not remove it either. An 8 ps step ran to 68 ns and stalled
  on the preset_en source. Fix: none yet; the run goes on at 5 ps, as before. Since the pump's level
  correction the tt run stalls the same way at 214 ns (node refb) and goes on at 5 ps too. Run: settling
  deck at ff_cold, experiments; loop at tt in a clean-clone `.ci/run`.
- **The planted gating fault was not caught.** Symptom: the landing CI read no pfd_overlap at all from the
  copy with tests/faults/pfd_xnor_gating.patch, because the pfd bench stopped when the charge had no zero
  crossing. Fix: the bench prints the overlap and the other figures and leaves out only the lock point and
  slope, whose rows then fail for want of a value. Run: landing CI, faults.
- **CI took 105 minutes.** Symptom: the landing CI ran 6336 s, 5785 s of it in the spec rows. Cause: the
  model and loop benches each measured every block at every corner, the calibration ran the pfd bench's
  decks again, and every bench ran at the same priority as the loop's single-thread settling run. Fix:
  those steps run once a corner and are read by the other bench (model/spice.py), and every other bench
  runs under nice. A first try keyed the shared steps on each bench's netlist file, which names its bench
  in its first line, so nothing was shared; the key is now the cell blocks that a step simulates. The
  clean-clone `.ci/run` then took 68.5 minutes with the longer settling runs that the new settled rule
  needs; the rows are bound by their 492 CPU minutes. Run: landing CI, then `.ci/run` on a clean clone. The
  sharing was removed later, since every bench must simulate what it prints, and the time was won back by
  shorter decks (doc/runtime.md).
- **The flow bench passed its time-out in a clean-clone run.** Symptom: the `.ci/run` at c90f0f9, which
  changed only documents, ended SIGNOFF FAIL after 109.4 minutes: the flow bench had not finished after its
  60 minutes, so flow_violations, flow_setup_slack and flow_hold_slack had no value and the
  flow_period_in_ns fault could catch nothing. The landing CI of d2d4887, documents only again, ended
  SIGNOFF FAIL after 113.3 minutes with the same fault message; the part of its output on record does not
  show the flow's own line. In the c90f0f9 run the divider and pump benches had also ended within 3 and 8
  minutes of their 90. Cause: the machine's speed and the flow's priority. Every bench took more CPU than at
  a78270a on the same decks, and the flow, most of whose stages run on one thread, shared the normal
  priority with the loop and noise benches, up to nine and six ngspice runs. Run alone (`signoff sim
  signoff/isslo.toml flow --corner tt -j 1`) it finished in 21.0 minutes and met all three rows. A flow on
  two threads in place of eight, stopped after global routing, took about as much CPU there (663 against 595
  s, on a machine about 11% slower), so fewer threads win nothing. Fix: the priorities in signoff/isslo.toml
  (README, Run time) keep each bench within its time limit and the longest chains ahead. A first scheme, at
  db19b45, left the noise bench at tt in its ring runs 68 minutes after its start, and that run was stopped;
  the second, at f893daa, ended every bench within its limit, the flow in 42.2 minutes with its figures
  (doc/runtime.md). No time-out was raised. Run: clean-clone `.ci/run` at c90f0f9, the landing CI of
  d2d4887, the flow alone at c90f0f9, the two-thread flow at d2d4887, and the clean-clone `.ci/run` at
  db19b45 (stopped) and at f893daa.
- **The filter's new rail was missing or at 0 V in three decks.** Symptom: found by reading, once C1 and C2
  returned to vdd_osc, before the loop bench ran. The ratio-step settling deck had no source on vdd_osc,
  and the whole deck and the filter bench's decks start with uic, which put vdd_osc at 0 V at the start,
  so the first step would have lifted vctrl by about 0.7 V. The filter bench at tt had run once so and
  read the same figures, because its runs wait for C1 to settle. Fix: the source sits in the settling decks'
  shared block list, and those uic decks set v(vdd_osc) to vdd in their .ic (F1 and F2 in
  doc/design_review.rst). Run: loop and filter at tt on commit b5a730f, then the clean-clone runs.
- **The whole deck drifted from its start.** Symptom: once the pump was enabled, the mean of the lead and lag
  runs fell by 65.5 ps over their ten cycles at tt and by 111.3 ps at ss_hot. Cause: the deck started vctrl,
  the zero node and C1 at one level, and the ring's start lifts vctrl by about 13 mV at tt (10 mV at ss_hot)
  through the tuners' gates. That charge then moved into C1 through R over about 6 ns, so run A read its
  frequency while the ring still sped up (0.34% between the two halves of its reading at tt) and fitted a
  level that the locked runs then left: in the last 2 ns of run A the ring ran at 5.0114 GHz against 4.9997
  GHz over the reading. Fix: run A takes the kick from the charge that C1 and C2 hold at its end and starts
  vctrl that far below C1 and the zero node, takes its next level from the mean vctrl over its reading, and
  accepts a fit within 500 ppm of the target (2000 ppm before) whose frequency moves by at most 500 ppm
  between the halves of the reading. The loop bench prints the drift as whole_drift_ps: -1.72 ps at tt (kick
  14.3 mV, second attempt at 105 ppm, moving 15 ppm), 7.19 ps at ss_hot (third attempt at 280 ppm, still
  moving -208 ppm for a cause not isolated) and -3.96 ps at ff_cold (kick 22.7 mV, second attempt at 323 ppm).
  The whole deck's ratio step is now read against the lock point, not against the mean of the lead and lag
  runs. With the drift gone the spur at ss_hot reads -49.56 dBc (-50.06 dBc from vctrl's ripple) against
  -42.63 dBc read during the drift. Run: loop at tt and ss_hot before (build/loop_tt0, build/loop_ss0) and
  after (build/loop_tt1, build/loop_ss1), and at ff_cold after (build/loop_ff1).

- **The calibration's detector table every 10 ps moved the bandwidth.** Symptom: with the lock region read
  every 10 ps in place of 5 ps, to save about 10 CPU minutes over the nine calibrations of a CI run, the
  model bench's bandwidth went from 6.567 to 12.48 MHz to 6.266 to 11.81 MHz at ss_hot (6.796 to 10.48
  against 6.752 to 10.37 MHz at tt). Cause: the straight lines between 10 ps points change the slope that
  the model and the logic's models read at the lock points near the ends of the region. Fix: none, the
  calibration keeps the 5 ps table. Run: `signoff sim signoff/isslo.toml model` at tt and ss_hot
  (build/s3_model_*).
- **No operating point for the ratio-step deck at ff_cold.** Symptom: on the revised pump (follower
  feedback device at 14 fins) the loop bench at ff_cold stopped in its settling deck's ratio step: gmin and
  source stepping failed with singular matrices at the filter's series switch, at 10 and at 5 ps steps, so
  lock_corners, static_phase_error and both agreement rows had no value there. Cause: Newton did not reach
  the operating point within its default 100 iterations; the settling run itself converged. Fix: the
  settling decks allow 2000 iterations, as the detector's decks do, and the same deck then converges at
  once. Run: clean-clone .ci/run at 55ed035, then the failing deck alone (exp/rs).

## Oscillator

- **The tuner made the ring faster.** Symptom: at ss_hot band 8 rose from 5.63 to 6.15 GHz towards the top
  of the window. Cause: a tuner strong against a 1 pF capacitor holds the capacitor near vctrl - Vt, so it
  acts as a resistor to a fixed level and the node swing shrank to 0.16 to 0.47 V; a weak tuner did the same
  more gently. Fix: a strong tuner (1000 fins, slvt) into a moderate capacitor (600 fF), so the capacitor
  follows the node within a stage delay; every band now falls monotonically over the window. Run: ring
  experiments at ss_hot and tt.
- **The slow bands stalled ngspice.** Symptom: "timestep too small" on the enable drivers in band 1 at tt
  and band 2 at ff_cold for steps above about 5 to 7 ps. Cause: not found in the OSDI model; raising every
  floating rail's capacitance hides it. Fix: the oscillator runs cap the step at 5 ps and add 0.01 fF from
  every node to ground (cshunt), a fifteenth of the wire estimate. Run: vco at tt and ff_cold.
- **Too few edges near the tuner onset.** Symptom: the measured run at ss_hot, band 1, ended after 17 edges.
  Cause: near the onset the capacitors charge slowly, so the period grew from 1.01 to 1.46 ns over the first
  ten cycles. Fix: 12 settling cycles, 10 measured, a longer run, and a point fails if its two halves differ
  by more than 0.5% in period. Run: vco at ss_hot.
- **Band 8 over 10 GHz at ff_cold.** Symptom: 10.4 GHz with a 90 nm ring inverter. Fix: 92 nm, which gives
  10.03 GHz (0.3% over the budget, not a row; the divider divides at it). Run: vco at ff_cold.
- **The bench overran 30 minutes at ss_hot.** Cause: band 1 runs at 0.28 to 0.65 GHz there, and a 5 ps step
  makes each point cost 50 to 100 s. Fix: a band whose fast end runs below 2.5 GHz is measured at its two
  ends only, points settle over 4 cycles when their halves agree within 0.05%, and decks run three side
  by side; 17 to 25 minutes of CPU a corner, 40 minutes allowed. Run: vco at every corner.
- **Longer steps still stall band 1.** Symptom: band 1 at tt, 0.25 V, stopped with "timestep too small"
  near 1.08 ns for no cap or a cap of 10 or 15 ps. Cause: not found. A 0.1 fF shunt removes the stall but
  moves band 1 by 0.32%. Fix: the 5 ps cap stays. Run: vco experiments at tt.
- **A lone slow-end point lost its estimate.** Symptom: "meas ... rise=4 failed" on band 1's slow end.
  Cause: the estimate ran over ten periods of the 1.2 GHz guess, which held only four real periods. Fix:
  such decks estimate over 20 periods from the band's measured fast end. Run: vco at tt.
- **Band 3's ends failed in the model bench at ss_hot.** Symptom: "meas ... out of interval". Cause: a lone
  rerun started from band 8's speed scaled by slice count. Fix: ends and middle, in full settling. Run:
  model at ss_hot.

- **Footer starving left period jitter over 8 ps (D4, attempt 1).** Symptom: jitter at tt 8.66 ps with a
  supply sensitivity of 1.83 (9.58 ps and 2.24 before). Footers of l = 92 nm biased from band_en through
  30 kohm into an NMOS diode, slvt inverters, headers fully on. Cause: the starved ring reaches 5.0 GHz only
  at vctrl 0.42 V, where the tuner's charge, about C (vctrl - Vt) an edge and not set by vdd_osc, dominates
  the sensitivity; starving one rail helps only the edge that rail drives. Fix: not found. Run: jitter at
  tt on a copy of the ring.
- **Starved footers reversed the tuning at ss_hot (D4, attempt 1).** Symptom: bands 4 to 8 no longer fall
  monotonically, ring swing down to 50%, tuner onset at 0.395 V, coverage 11.6%. Cause: at 0.665 V and
  rscale 1.2 the diodes carry 5.5 uA a slice, the footers cannot pull the nodes low within a stage delay,
  and the tuner capacitors park and load the nodes like resistors. Fix: the full-on footers stay. Run: vco
  at ss_hot on a copy of the ring.
- **Period jitter over 8 ps at three crossings.** Symptom: 13.32 ps at ss devices and -40 C, 8.39 ps at ss
  with passives at 0.8, 9.46 ps at ff with passives at 1.2 (7 mV of ripple). Cause: the ring's supply
  sensitivity, as at the sign-off corners. Fix: the filter on the ring's rail (D4, attempt 4), after which
  the four crossings read 1.50, 1.49, 0.66 and 1.62 ps. Run: jitter at those crossings on a copy of the
  project (make crossings, before and after the change).
- **Headers at a fixed drop and deeper footer starving (D4, attempts 2 and 3).** Symptom: with an ideal
  header gate at vdd_osc - 0.55 V and slvt inverters, the sensitivity fell to 1.44 at tt and 0.78 to 1.42
  at ss_hot with monotonic bands, but power per slice rose 5 to 15%; footers from 45 kohm gave 1.67 at
  tt, and 38 kohm already cut band 8's fast end at ss_hot to 5.27 GHz. Cause: as attempt 1, and the header
  level was ideal, not a circuit. Fix: not built; the next step is the header bias as a PMOS diode on
  vdd_osc decoupled to it, fed by a ground-referenced sink, with fewer inverter fins to hold power. Run:
  single-band ring decks at tt and ss_hot (quick decks, not the benches).
- **Filter returned to the ring's rail (D4, attempt 4).** Symptom: as attempt 1. Cause: the ring's own
  sensitivity, 2.2 to 2.3, is about +16 GHz/V at 5.0 GHz, while the tuning gain at the lock point is -10 to
  -20 GHz/V, so the two cancel if vctrl moves with the rail. Fix: C1 and C2 return to vdd_osc instead of
  ground. vctrl then carries 0.97 of the ripple at tt, and the oscillator with its filter reads 0.29, -0.44
  and 0.45 (tt, ss_hot, ff_cold), giving 1.88, 2.70 and 2.17 ps. The ring is unchanged, so coverage and
  power per slice stay as they were, and the ring alone still reads 2.25 at tt. Run: jitter at each corner
  on the work tree of commit a24f286, and the clean-clone run of .ci/run at 129c721.

- **A shorter jitter window read low.** Symptom: the jitter bench over 50 cycles, two periods of the
  200 MHz ripple, in place of 100 read period_pp 1.714 against 1.880 ps at tt, 2.428 against 2.697 at ss_hot
  and 2.108 against 2.172 at ff_cold. Cause: the window misses part of the periods' slower movement, which
  the 100 cycles after the 30 settling ones still carry. Fix: none, the bench keeps 100 cycles. Run:
  `signoff sim signoff/isslo.toml jitter` at every corner (build/j_*).

## Divider

- **Ratio 20 divided by 16.** Cause: with the clock PMOS on the supply side of the first-stage pull-up, a
  floating node shared charge with a precharged stack node. Fix: clock PMOS next to the first-stage node and
  clock NMOS next to the output in all twelve flip-flops. Run: divider experiment at tt, 10 GHz.
- **No operating point.** Cause: TSPC dynamic nodes have no DC path. Fix: the bench ramps the divider rail
  from 0 V in 50 ps, which also starts each run from a real power-up state. Run: divider experiment at tt.
- **Counts lost between runs.** Symptom: ratio_20_measured = 0 (failed safe). Cause: a `let` vector lives in
  the plot of one transient. Fix: bench-wide values are kept with `set`. Run: divider at tt.
- **Exact integer comparison.** Symptom: ratio_errors = 1 at ss_hot although every ratio read right (failed
  safe). Cause: a mean times a count is not an exact integer. Fix: the count is rounded before the
  comparison. Run: divider at ss_hot.

- **Power-up takes two divider periods.** Symptom: ratio 20 at tt read 15, 12, then 20 in every later
  period. Fix: the bench reads two periods after four, each ratio from its own power-up, three decks side
  by side. Run: divider experiment at tt.
- **No divider output pin.** Symptom: the analog top isslo had no pin for the control logic's clk_div, so
  the IP could not be integrated. Cause: div fed only the detector inside the top, and a pin added on div
  itself would load the node that the detector samples. Fix: div_out is driven from div through a
  two-stage buffer of its own (div_buffer), which puts 5 fins of gate on div. The divider and loop benches
  load the pin with 50 um of M4 and an INVx1. In the divider bench the detector's input edge went from
  9.7 and 10.1 ps (rise, fall) to 8.5 and 8.8 ps at tt, and from 14.8 and 14.4 ps to 12.8 and 12.6 ps at
  ss_hot, because the buffer's first stage is lighter than the INVx1 the bench had there for the count
  input. Run: divider at tt and ss_hot (build/div_tt, build/div_ss_hot, with build/div_tt_before and
  build/div_ss_hot_before from the commit before), loop at tt (build/loop_tt).

## Detector

- **NOR gating passed no pulse below 20 ps.** Cause: qb fell 6 to 12 ps after q rose, and every picosecond
  of that lag is cut from the output pulse. Fix: AND gating through a NAND and an inverter, with qb driven
  from the set edge by its own path. Run: pfd experiment at tt.
- **A stacked pull-up on q made a 10 ps dead zone.** Fix: q is pulled up by one PMOS on setb, and setb is a
  NAND3 with reset_n so nothing fights during the reset. Run: pfd experiments at tt, ss and ff.
- **Race against dead zone.** Symptom: with a 3-fin pull-up on q, UP and DN rose to 20 to 30 mV together at
  zero error; with 1 fin the dead zone exceeded 10 ps a side. Fix: a 2-fin pull-up, so q and qb cross half
  supply within 1.5 ps at every corner and the outputs stay under 5 mV. Run: pfd experiments at tt, ss, ff.
- **A long step made the charge wrong by more than the signal.** Symptom: +1.4 fC at +10 ps with a 5 ps step
  against about -0.2 fC expected. Cause: trap errors in the pump current during the quiet part of the cycle.
  Fix: the bench keeps a 1 ps step over the whole run. Run: pfd experiment at tt.
- **The pump sets the dead zone.** Symptom: net charge flat from -20 to +10 ps, dead_zone_ps 85 at tt and
  90 at ss_hot with the first pump, 40 ps at tt with the revised one, against a 10 ps budget. Cause: the
  pump's current builds over about 50 ps after UP rises, and since UP and DN must never overlap, a minimum
  on-time is ruled out. Fix: open (the pump's switch turn-on). Run: pfd at tt and ss_hot.

- **No operating point at ss devices and -40 C.** Symptom: the pfd bench at that crossing stopped in its
  first deck with "timestep too small" after gmin and source stepping, every node NaN. Cause: the detector
  has an operating point there, but Newton does not reach it with 1 Tohm shunts within the default 100
  iterations, from the default start or through the stepping. An earlier note read this as no operating
  point at all. Fix: every detector deck is first solved with 10 Gohm shunts, whose node voltages seed the
  unchanged deck as nodesets, and the operating point may take up to 2000 iterations; the devices' internal
  nodes take no nodeset, and with the nodesets alone code 32 still failed. The unchanged decks then converge
  without stepping, and the crossing reads 77.7% of slope (code 0), 0 ps of overlap and the lock point at
  -90.3 ps (code 0). Run: pfd at ss_hot with temp -40 (build/pfd_ss_cold_a failed, build/pfd_ss_cold_b).
- **Charge slope over 100% at ss devices with passives at 0.8.** Symptom: pfd_slope 100.014% (75 to 100) at
  code 16 of the five-bit DAC, with Icp at 27.8 and 27.1 uA (UP, DN) from 17.0 uA, since it follows 1/R. On
  the six-bit DAC code 63 reads 101.94% there (44.5 and 44.1 uA), code 32 91.95% and code 0 78.76%. Cause:
  not isolated. Fix: open (listed). Run: pfd at ss_hot with rscale and cscale 0.8 and temp 125, vdd 0.665
  (the same conditions, build/pfd_ss_plow_a).
- **The detector's slope dipped between the measured codes in the model.** Symptom: with the three tables
  interpolated in code as they stand, the model's slope at code 8 at ss_hot read 73.5% of Icp, against
  80.4% and 82.9% at codes 0 and 32 (model analysis of the ss_hot parameter file). Cause: the turn-on loss
  moves the lock point by 21 ps between those codes, so the mix took the steep part of one table and the
  part of the other that bends into its dead zone. Fix: each table is shifted so that its zero crossing
  lies at the crossing interpolated in code before the two are mixed, in model/analysis.py and
  rnm_parameters.sv alike (the two agree to seven digits on that file); code 8 then reads 81.0%.
  Run: model at ss_hot (the parameter file in tests/cases), analysis and a Verilator check, experiments.

## Pump and bias

- **Start-up latch.** Symptom: Icp 33 uA and the codes had no effect (tt). Cause: the kick device held the
  follower's drain low. Fix: the kick lifts the loop node and a 5 Mohm pull-down keeps it on only until the
  master conducts. Run: pump at tt.
- **Bias mismatch collapsed Icp.** Symptom: seed 1 moved Icp by -44% and mismatch_pct rose to 5.8%. Cause: a
  single-device copy of the Vgs reference. Fix: no single device in the current path, a 4-unit sense group and
  degenerated mirrors; seed 1 gives 3.0%. Run: pump at tt, seed 1.
- **Icp x R did not track.** Symptom: -12% at ss_hot, +7% at ff_cold. Fix: the sense group runs at 1.45 uA a
  fin, where Vgs is flat over the corners; tracking is now within 0.7%. Run: pump at each corner.
- **Precharge levels off by 40 to 70 mV.** Symptom: 20 ps pulses gave up to 25 ps of extra DN charge. Fix:
  4-fin steering devices and no pass gate in the DN path; a 20 ps pulse on UP or DN now delivers charge
  within 5 ps of the other. Run: pump experiment at tt.
- **No operating point at ff_cold.** Symptom: gmin stepping printed "singular matrix" at internal device
  nodes, and a deck starting in power-down did not converge. Fix: the pump bench ramps the supply under
  uic and reads its figures once settled to 0.1%, and the runner no longer treats the stepping warning as
  an error. Run: pump at ff_cold.
- **Mismatch spread over budget.** Symptom: sigma 2.7% over 50 seeds at tt against the 2% budget (seed 1
  passes the row at 3.0%). Cause: the window edges leave 0.2 to 0.25 V, so the groups match like gm/Id 5.4
  to 7, not 5. Fix: open; about 155 units a group would reach 2% at the cost of 220 more instances in every
  transistor job. Run: pump bench with `--seeds 50` at tt.
- **Mismatch at the ff crossing, attempt 1.** Symptom: seed 1 gave 6.08% at ff, 125 C, 0.665 V with
  passives at 1.2, against 5%, and DN ran 1.8% above UP there before any mismatch. The idle-node steering
  that stopped narrow pulses inverting at this crossing (D10) left this part alone. Run: pump at the
  crossing in the clean-clone runs of .ci/run.
- **Mismatch at the ff crossing, attempt 2.** Cause: the feed and the source run 98 mV and 51 mV above
  their diodes' Vds, because pdiode stands 73 mV above out when thresholds are low, and their output
  conductance turns that into DN current. Fix tried: the PMOS diode, source and follower feed at l = 200 nm,
  which gave 5.17% and cut the window current at ss_hot to 90.8% (300 nm: 4.52% and 88.9%). Not kept,
  because the DN high edge at ss_hot has no headroom to spare. Run: pump experiment at the crossing and at
  ss_hot.
- **Mismatch at the ff crossing, attempt 3.** Fix: a five-device transconductor draws from pdiode about
  0.2 Icp per volt of its height above out, up to 2% of Icp. The systematic part is now 0.1 to 0.7% at
  every corner, and seed 1 gives 2.32% at the crossing. The five new devices also move the bias's draws
  under seed 1; with the old devices' draws kept, the change alone gives 3.81%. Over seeds 1 to 20 at the
  crossing the mean moved from -3.25% to -1.47% and the sigma stayed at 3.2%, so the spread over budget
  above still stands. Run: pump at tt, ss_hot, ff_cold and the crossing, seed 1 and without; pfd at tt
  and the crossing; 20 seeds at the crossing from an experiment deck.

- **The six-bit DAC ran out of headroom at code 63.** Symptom: with the DAC widened and its unit resized
  alone, code 63 gave 30.8 uA against the 32.7 uA that 80 units call for at tt, and the window current at
  code 63 read 83.0%. Cause: the groups' degeneration, 0.15 V (NMOS) at 20 uA, grows to 0.245 V at code 63,
  and the pump's input diode carries the same drop, which lifts iref into the DAC's headroom. Fix: the
  group resistors carry 0.09 V (NMOS) and 0.06 V (PMOS) at 20 uA, and each matched group has 200 units (the
  input diode 40) to hold the mismatch. Code 63 then follows 17 + code within 1.2% at tt, and the window
  current at code 63 reads 96.9%, 93.6% and 97.7% (tt, ss_hot, ff_cold). Run: pump at tt (build/pump_tt_a,
  then build/pump_tt_final and the other corners' final runs).
- **The window run did not settle with 200-unit groups.** Symptom: "i(vm_dn32) had not settled at 23 ns" at
  tt. Cause: the level correction settles with a time constant near 3 ns after each window step, now that
  pdiode carries twice the gates. Fix: 16 ns a window step. Run: pump at tt (build/pump_tt_b).
- **Mismatch at ff_cold over 5% with the 200-unit groups.** Symptom: seed 1 gave 5.13% at ff_cold (4.19% at
  tt). Cause: the draws on the matched groups alone give 4.05% and those on the level correction alone
  1.51%, since the offset of its single pair reaches DN through the whole correction range. Fix: each side
  of the pair is four devices; seed 1 then gives 2.79%, 1.16% and 3.28% (tt, ss_hot, ff_cold). Run: pump at
  ff_cold (build/pump_ff_cold_c), the split draws from an experiment deck, then build/mm_ff_cold.
- **Window current under 90% at ss devices with passives at 0.8.** Symptom: pump_compliance 88.22% at code 16
  of the five-bit DAC. Cause: Icp at that code is 27.4 uA there against about 17 uA at ss_hot, which leaves
  less headroom across the window. With the lower degeneration of the six-bit DAC the nominal code 32 reads
  96.1% there, but code 63 (43.9 uA) reads 84.3%, with the sink and source about 120 mV short of Vdsat at
  the window's edges. Fix: open (listed). Run: pump at ss_hot with rscale and cscale 0.8 (build/pump_ss_plow_a).
- **The window run did not settle at two crossings.** Symptom: "i(vm_dn) had not settled at 23 ns" at ss
  devices and -40 C, and the same on i(vm_dn31) at ff devices with passives at 1.2, so pump_compliance was
  not measured there. With the six-bit DAC and 16 ns window steps, the run at several codes stopped on
  i(vm_dn0) at 15 ns instead. Cause: at code 0 the DN current still moves by 0.2% a nanosecond at 15 ns at
  those crossings; the bench is right to stop. Fix: the window run and the run at several codes read their
  first point at 30 ns. The window current then reads 97.3% (ss, -40 C) and 98.4% (ff, passives at 1.2),
  mismatch 2.18% and 3.91%. Run: pump at those crossings (build/pump_ss_cold_final3,
  build/pump_ff_phigh_final3).
- **Headroom at code 63 at ss devices with passives at 0.8.** Symptom: pump_compliance 84.31% with UP at
  87.4% at the window's low edge and DN at 84.3% at its high edge, both at code 63 (43.9 uA). Cause: the
  switches. At mid-rail the 4-fin UP switch drops 122 mV and the 8-fin DN switch 100 mV. At the edges they
  still drop 87 mV (UP) and 62 mV (DN), which leaves the sink units 28 mV and the source units 48 mV of Vds
  against a Vdsat of 148 and 169 mV. The group resistors take 0.155 V (NMOS) and 0.09 to 0.11 V (PMOS).
  That drop is the same at every spread of the passives, since Icp follows 1/R, so the crossing costs
  headroom only through the switches and units, which carry 1.5 times the current of ss_hot at the same
  code. Run: pump at ss_hot with rscale and cscale 0.8 (build/pump_x0).
- **Detector slope over 100% at code 63 at the same crossing.** Symptom: 101.94% at a lock point of
  -50.1 ps. Over the code-63 table the charge falls by 99.3% of Icp every 5 ps from -100 to -60 ps, then by
  101.8, 103.0 and 106.9% between -55 and -40 ps. A 300 ps DN pulse from the pump bench's drivers reaches
  80% of its held current at 50 ps and 90% at 60 ps, so the excess is not the switch current during the
  pulse. It is charge that grows with the pulse width in some other way, set by the DN switch's size
  (below). The cause is otherwise not isolated. Run: the pfd bench's three decks at code 63 at that
  crossing, from a script that calls the bench's own functions (build/exp/base_pfd63), and a pulse deck
  built from the pump bench's stage (build/exp/base_wave).
- **Window and slope at that crossing, attempt 1.** Tried: wider switches and steering devices, each
  inverter that drives them at 4 fins. UP 8 and DN 16 fins gave a window current of 90.74% (UP 93.1% at
  the low edge, DN 90.7% at the high edge). DN at 24 fins gave 92.70%, but a slope at code 63 of 115.78%,
  with the lock point at -58.1 ps and a 63.7 ps dead zone. The DN switch alone at 24 fins, with UP at 4,
  gave 122.83%. The DN switch therefore sets the slope's excess, so DN headroom and slope pull its size in
  opposite ways, while a wider UP switch lowers the slope a little. Not kept. Run: the window run at codes
  32 and 63 and the pfd decks at code 63, at the crossing, from the same script (build/exp/a_win, b_win,
  b_pfd63, d_pfd63).
- **Window and slope at that crossing, attempt 2.** Tried, on the committed pump: the idle capacitor at
  200 fF in place of 100 fF gave a slope of 101.38% at code 63. The group resistors at 3.5 kohm (NMOS) and
  2.2 kohm (PMOS) in place of 4.5 and 3.0 kohm gave 100.44%. Lock points stayed at -50.1 and -50.4 ps.
  Neither meets 100%. Not kept. Run: the pfd decks at code 63, at the crossing (build/exp/v1_pfd63,
  v2_pfd63).
- **Window and slope at that crossing, attempt 3.** Tried: both changes of attempt 2 together. The slope
  at code 63 reads 99.85% (lock point -50.4 ps, dead zone 56.7 ps) and the window current 88.64%. DN reads
  88.6% at the high edge and UP 90.9% at the low edge, since the switches still drop 94 mV (UP) and 66 mV
  (DN) at the edges. Mismatch and the other corners were not run. Not kept. The next step is to keep the
  DN switch at 8 fins, widen the UP switch, and find the DN side's headroom in its units or its
  degeneration, with the mismatch at ff_cold checked. Run: the window run at codes 32 and 63 and the pfd
  decks at code 63, at the crossing (build/exp/c_win, c_pfd63).
- **Mismatch spread with the 200-unit groups.** Symptom: sigma 3.07% (signed) over 50 seeds at tt against
  the 2% budget. The worst seed is 21 at -6.69%, and four seeds lie over 5% (21, 25, 37 and 50), while
  seed 1 gives 2.79% and passes the row. Cause: not isolated. The spread is wider than the 2.7% noted
  above, although the matched groups have since doubled to 200 units. Fix: open. Run: `make seeds`
  (build/seeds).
- **Loop gain followed 1/vdd.** Symptom: at tt, Icp at code 32 read 20.11 uA at 0.665 V and 20.39 uA at
  0.735 V (build/base_tt_v665, build/base_tt_v735), and icp_vdd_tracking_pct on that bias reads 8.28%
  (build/exp/tr_old_tt_25.0_0.7_1.0), while the trim's span register takes Icp / vdd as fixed. Cause: the reference resistor carried the Vgs of the sense group, which has no vdd term. Fix: a
  700 kohm string of the filter's resistor class sets a tap at 0.444 of vdd, and a five-transistor amplifier
  with eight units a side drives the follower until the reference resistor carries the tap voltage. Icp at
  code 32 stays at 20.26 uA at tt, and icp_vdd_tracking_pct reads 0.98% at tt and 1.01% at ss_hot. Run: pump
  at tt before and after (build/base_tt, build/new_tt) and at ss_hot (build/new_ss_hot).
- **Reference loop slow to start with its tail copied from the master.** Symptom: at ss_hot the pump current
  took about 50 ns to settle after power-up with 50 fF on loop_x, and 15 ns with 15 fF. Cause: the kick turns off once the master
  carries about a tenth of its current, and the amplifier's tail, a copy of the master current, then grew
  only as fast as it charged loop_x. Fix: the tail mirror is fed from vdd through its own resistor, so the
  amplifier runs as soon as the supply does, and settles by 10 ns. Run: experiment decks at ss_hot, the
  last with 15 fF (build/exp/t_ss_125_0.665_1.2).
- **Mismatch run not settled at ss_hot.** Symptom: "i(vm_up) had not settled at 15 ns" under seed 1, with
  15 fF on loop_x and a 450 kohm tail feed. Cause: the loop's unity-gain frequency, 129 MHz at ss_hot, gave a
  settling time constant of 1.2 to 1.8 ns. Fix: 6 fF and a 300 kohm feed, which give 356 MHz at ss_hot and a
  phase margin of 70 degrees (ff_cold) to 80 degrees (ss_hot); seed 1 then settles by 11 ns. Run: experiment
  decks at ss_hot (build/exp/mmt_ss_125.0_1_, build/exp/mmt_ss_125.0_1_b) and the loop-gain decks
  (build/exp/lg_*).
- **Bias leakage in power-down.** Symptom: the bias drew 20.4 nA in power-down at tt, against 2.3 nA with the
  Vgs reference. Cause: with the string's switch at its foot, the tap rose to vdd and held the amplifier's
  input pair on, which put the off tail's full leakage on the supply. Fix: the switches sit at the top of the
  string, so the tap falls to vss, and the string and feed switches are rvt. The bias now draws 8.9 nA in
  power-down at tt, and 323 nA against 352 nA before at ff devices, 125 C and 0.665 V. Run: experiment decks
  (build/exp/pd_foot_tt, build/exp/pd_new_tt_25.0, build/exp/pd_old_tt_25.0, build/exp/pd_new_ff_125.0,
  build/exp/pd_old_ff_125.0).
- **Enable deck stopped at 0.665 V.** Symptom: "timestep too small" at 44.99 ns at tt and 0.665 V, at the
  internal drain node of the UP driver as UP falls 30 ns into the gate sequence, so pump_compliance had no
  value there. The new bias passed there but stopped the same way at ff devices, -40 C and 0.665 V. Cause:
  the solver, not isolated further. The same deck passes with reltol 1e-4 or with a 10 ps step at tt, and
  moving the DN edge by 5 ps also lets it pass. A start from an operating point solved with 10 Gohm shunts,
  as the detector bench's decks do, passed at tt but still stopped at ff devices and -40 C, and so did
  reltol 1e-4. Fix: the enable deck takes 10 ps steps, which doubles its run time to about 15 CPU seconds
  and passes in every case above. Run: build/base_tt_v665 and build/new_ff_cold, then experiment decks
  (build/exp/d37_old_0.665, build/exp/ffv, build/exp/en_*).
- **Static phase error over 80 ps at the lock states of ss_hot.** Symptom: with vctrl held at the lock
  voltages of the states that cold starts and steps in band reach, the detector, pump, bias and filter
  locked at -85.9 ps (code 10, 0.370 V), -82.5 ps (code 7, 0.346 V) and -80.7 ps (code 16, 0.374 V) at
  ss_hot, against 80 ps, while the loop bench at N = 20 read 63.5 ps. Cause: the follower held idle 16 to
  23 mV below out (vctrl 0.30 to 0.40 V, code 6), so the DN switch node waited 9 mV above out at 0.30 V but
  5 mV below it at 0.40 V. At turn-on the source current first charged that node, and none reached out
  until it had, which costs C dV / Icp: tens of picoseconds at the low codes of ss_hot. The offset sink
  itself was 0.96 to 0.99% of the DN current. Fix: the follower's feedback device at 14 fins in place of
  16, which holds idle 12 to 19 mV below out, the idle capacitor at 300 fF and the source node's at 10 fF.
  The same four ss_hot states then read 68.5 to 77.4 ps, the slope at code 63 at ff_cold 99.11% and at code
  0 at ss_hot 81.09%. Attempts, each with the four states, the slopes at ff_cold (codes 0, 63) and ss_hot
  (code 0) and the pump bench at ss_hot:
  1. Feedback device at 14 fins, idle capacitor 400 fF: 73.8 ps at ss_hot, 69.8 and 59.8 ps at the supply
     crossings, every other row met, but the pump's mismatch at code 0 at ss_hot (pump_mismatch_systematic)
     rose from 5.02 to 5.54%, over a tenth; left out.
  2. Feedback device at 14 fins alone: 74.1 ps, slope at code 63 at ff_cold 100.20%; left out.
  3. Feedback device at 14 fins, idle capacitor 200 fF, source node 10 fF: every state met at every corner
     and crossing (76.31 ps at ss_hot, 71.63 ps at ss devices with 0.735 V) and mismatch at code 0 at ss_hot
     5.04%, but moved_bandwidth_min at tt fell from 6.04 to 5.997 MHz, since the detector's slope at the
     low codes fell by about a point; left out.
  4. As 3 with the idle capacitor at 300 fF: kept. moved_bandwidth_min at tt 6.056 MHz, mismatch at code 0
     at ss_hot 5.25%. At the ss crossing with passives at 0.8, attempt 3 read the slope at code 63 at
     98.31% (97.24% before).
  Also tried: the DN steering device at 4, 6 and 7 fins (42 to 68 ps, but slopes of 102 to 141% at code 63
  at ff_cold), the source node at 4 fF (80.4 ps, slope at code 0 at ss_hot 72.9%), the feedback device at
  12 or 13 fins (55 to 68 ps, slopes of 100.5 to 102.2%), at 15 fins with a 200 fF idle capacitor (81.0 ps,
  slope at code 0 at ss_hot 74.0%), at 14 fins with the source node at 10 fF and the idle capacitor at
  100 fF (slope at code 0 at ss_hot 74.8%) and with the idle capacitor at 200 fF and the source node at
  8 fF (slope at code 63 at ff_cold 99.93%, no margin). Run: experiment decks through the pfd bench's
  lock-state functions on copies of the tree (exp/base, exp/A to exp/U), the pump, pfd and model benches at
  every corner and model_crossing at both supply crossings for attempt 3 (build/v_tt, build/v_ss_hot,
  build/v_ff_cold, build/vx_ss, build/vx_ff), and the model bench at tt and the pump bench at ss_hot for
  attempt 4 (exp/U).
- **Lock-state decks read the same state 1.6 ps apart.** Symptom: code 6 at 0.330 V at ss_hot read -67.4 ps
  from two decks of 20 ps steps with one settling cycle and -69.1 ps from one deck of 10 ps steps. Cause:
  the idle node carries a pulse into the next cycles, so a deck's first cycles read about 0.01 fC off and a
  cycle after a pulse 10 ps longer about 0.004 fC low. Fix: every deck settles three cycles at its first
  error and runs its errors upward, which reads -69.35 ps, about 0.5 ps beyond the -68.6 ps of cycles
  repeated at their own error. Run: experiment decks (exp/runs/S/hist, spe1, spe2).

## Filter and buffer

- **Tap steps too slow.** Symptom: 30 to 40 ns to settle to 2 mV at tt, against 20 ns. Cause: the R current
  between taps loaded the string, and C1 on the closing tap moved every tap. Fix: R opens during preset and
  C1 has its own hold string; C2 now settles to 1 mV in 11 ns (tt), 17 ns (ss_hot) and 22 ns (ss, -40 C).
  Run: filter at each corner.
- **String leakage into vctrl.** Symptom: 28 nA at ss_hot with the string off, 5.6 ps of static phase error.
  Fix: header and footer with matched leakage, later always-on keepers (below); the worst is now 4.8 nA.
  Run: filter at ss_hot and at ff, 125 C.
- **C1 kicked at release.** Symptom: vctrl 1.2 to 1.5 mV above the chosen tap 20 ns after release at tt.
  Cause: the footers opened with preset_en while the switches were still on, so each string pulled its
  taps and C1 towards vdd. Fix: the strings turn off three and four gate delays after preset_en falls;
  0.03 to 0.07 mV at tt. Run: filter at tt.
- **Hold string leakage.** Symptom: 14.5 nA into vctrl at ss_hot and 18 nA at ff, 125 C, 0.665 V with the
  hold string at a sixth of the impedance; a wider footer moved the imbalance to the other corner. Cause:
  a floating string settles where header and footer leakage balance and drives the difference through the
  open switches. Fix: always-on 30 kohm keepers, rvt switches, lvt header and footer; 2.9 nA at ss_hot,
  4.8 nA at the ff crossing. Run: filter at ss_hot and at ff, 125 C, 0.665 V.
- **Fast tap below the window.** Symptom: 243 mV at ss_hot, under the 0.25 V low end. Cause: the tap
  fractions moved with the header and footer drops. Fix: resistor-defined taps at 0.380, 0.537 and 0.695
  of vdd; 2.4 mV of margin at ss_hot, 1.7 mV at the ff crossing. Run: filter at ss_hot.
- **Filter bench power-up stall.** Symptom: "timestep too small" in the bias start-up while the supply
  ramped. Fix: the ramp is a 60-point PWL over 30 ns, each point a breakpoint. Run: filter at tt and
  ff_cold.
- **Period jitter over 8 ps.** Symptom: period_pp misses 8 ps at every corner run so far. Cause: the tap
  itself carries it; the ring's supply sensitivity (df/f)/(dV/V) is 2.2 to 2.3 against 1.5, while the
  buffer adds under 0.1 ps. Fix: open; a light starving bias on the header is the first remedy. Run: jitter
  at tt and ss_hot.
- **The jitter bench overran 30 minutes.** Cause: a no-ripple reference run as well as the ripple run.
  Fix: the ripple run alone, with shorter oscillator runs. Run: jitter at tt.

## Control logic

- **Trim from the chord of the end counts.** Symptom: loop gain x1.1 to x1.62 over the ratios on the first
  tt table. Cause: the tuning curve is near square law, so the chord underestimates |Kvco| at lock. Fix:
  the gain is taken from a square-law fit through the two end counts (TAPS.curve); x0.94 to x1.19 after.
  Run: logic bench on the tt table.
- **Pump code taken as proportional to current.** Symptom: loop gain x1.02 to x1.53 on the fitted tt table.
  Cause: the bias keeps 17 DAC units on, so Icp follows code + 17. Fix: PUMP.base in the trim; x0.85 to
  x1.15 after. Run: logic bench on the tt table.
- **Margin comparison truncated.** Symptom: the neighbour-margin comparison was wrong in 23,815 of 50,000
  random cases. Cause: 8-bit products sized to 8 bits inside a comparison. Fix: 16-bit casts. Run: Icarus
  reference check of isslo_band_search.
- **Band change while the output was still enabled.** Symptom: on a lost reference, band, ratio and presets
  changed in the same time step as clk_en fell (case reference_gap_10us). Cause: an asynchronous reset of
  the whole sequencer. Fix: a restart only gates pump_en, clk_en and lock, and the search changes the rest
  after the output has stopped. Run: logic bench on the tt table.
- **A loop off frequency kept its lock flag.** Symptom: with the supply at 0.604 V, band 7 no longer reached
  5.0 GHz, the ring ran at 4.857 GHz and no search started (case supply_drop_out_of_band). Cause: counts
  of 15 and 16 by turns never miss twice in a row. Fix: the edges gained or lost since lock are summed,
  and two of either is a loss of lock. Run: logic bench on the measured tt table.
- **The farther tap picked at ss_hot.** Symptom: at N = 20 the logic picked the fast-end tap, 61 mV below
  band 8's lock point, while the closing tap lies 43 mV above it; the settling run slipped cycles until
  cycle 62. Cause: the square-law estimate of the lock point from the two end counts is off near the fast
  end. Fix: open; a finer closing tap would also cover it. The parabola through three counts (below) does
  not mend it: on the ss_hot table it puts band 8's lock point for N = 20 at 0.22 of the span, where the
  table has it at 0.29, and the logic still presets the fast-end tap. Run: loop at ss_hot in the
  clean-clone sign-off run; logic sweep on tests/cases/params_ss_hot.txt (model).
- **The model's pick depended on the run before it.** Symptom: a cold start of the model at tt picked
  icp_code 6 where the calibration's sweep picked 7 (band 7, tap 2); codes 5 against 7 move the ratio-step
  figure by 9.3%. Cause: the divider model has no reset, so the count that the last run left sets the phase
  of the first divider edges and the quantised search counts. Fix: the step cases try divider start counts
  0 to 19 until the logic lands on the given pick, and print the start used. Run: logic bench, ratio_step
  case on the tt table.
- **An in-band write retrims the pump.** Symptom: after an in-band write of ratio 19 the model held code 8,
  where the transistor deck keeps the code of ratio 20 (6 on that start). Cause: every in-band write restarts the trim for the
  new ratio. Fix: the ratio step moves the divider input from the bench, 20 to 19 and back, with the logic
  left at ratio 20. Run: logic bench, ratio_step case on the tt table.
- **The overspeed check fired in the ratio step at ff_cold.** Symptom: the ratio_step case ended with
  "clk_out_within_rate: ring at 5.104 GHz with clk_en high". Cause: the bench forces the divider, so the
  logic cannot hold clk_en low through the rise as it does on its own in-band step. Fix: the check is left
  out while the bench forces the ratio; it still holds in every self-checking case. Run: loop at ff_cold.
- **Stale counts set fail on a good part.** Symptom: locked at N = 15 with the supply at 0.735 V, the supply
  fell to 0.665 V and a write of 20 set fail instead of locking on the tt table (band 5 kept), and the same
  on the ss_hot table (band 6); from 12 to 16 as well on the tt table. Cause: 2N still lay inside the
  counts taken at 0.735 V, so the logic stepped in band, the band no longer reached the target and the
  acquisition timeout set fail with no way back to the search. Fix: an acquisition after an in-band step
  that does not lock within the timeout starts a search, and only a search's acquisition can set fail. All
  four cases then lock after a search in bands 7, 8, 6 and 8 with fail clear. On the ss_hot table from 12
  to 16 the railed loop, 1% slow, shows lock for 0.64 us before its slips end it, which the lock detector's
  1.6% bound allows, so the cases judge lock 8 us after the write. Run: logic bench, cases
  stale_counts_15_to_20 and stale_counts_12_to_16 on the tt and ss_hot tables (model).
- **Two glitches far apart stopped the clock.** Symptom: one divider edge hidden from the logic, then
  another 20 us later, ended the lock and started a search. Cause: the sum of edges gained or lost since
  lock never decayed. Fix: 256 good windows in a row (16.4 us) clear the sum; two slips 2 us apart still end
  the lock. Run: logic bench, cases slips_far_apart and slips_close_together on the tt table.
- **Steps in band left the loop outside its bandwidth.** Symptom: with the square law through the two end
  counts, the states that the logic reaches by a step in band had bandwidths of 5.13 to 9.98 MHz on the tt
  table and 3.48 to 12.37 MHz on the ss_hot table (both converted to the six-bit DAC), and the code picked
  implied |Kvco| 14% under to 79% over the table's at the lock point (tt), 31% under to 165% over (ss_hot).
  Cause: the tuning curve is S-shaped, flat near the fast-end tap and steepest between it and the closing
  tap, so a square law through the end counts is far off away from the taps, and worst towards the fast
  end. Fix: a third count at the closing tap and the parabola through the three counts, for the gain and
  the tap, and a step in band only when the target lies an eighth of the counted range inside either end
  count. After: 7.07 to 12.25 MHz and at least 61.3 degrees (tt), 7.25 to 13.56 MHz and at least 58.4
  degrees (ss_hot), over 63 and 78 states. The estimate still reads |Kvco| 30% under to 24% over (tt) and
  38% under to 19% over (ss_hot), outside the 10% of the gain-fit budget, because no parabola through
  three counts follows the slope's peak between the fast-end and closing taps; open. Run: logic sweep and
  model/states.py on tests/cases/params_tt.txt and params_ss_hot.txt, before and after (model).
- **The first three-count trim did not synthesise.** Symptom: yosys synth of isslo_ctrl ran for over 12
  minutes in ABC and was stopped, against 6.5 s before. Cause: a closing tap at any position made the
  parabola's terms 28 to 56 bits wide, with products of that width in the trim and in both tap choices.
  Fix: the closing tap is taken at mid-span, where the filter's string places it (0.500 of the span on the
  tt and ss_hot tables), which leaves 11-bit terms; synthesis takes 8 s. Run: yosys step of make rtl-check,
  by hand.
- **The closing-tap estimate missed setup in layout.** Symptom: the stock OpenROAD flow closed with -0.856
  ns of setup slack at the slow corner (-1.04 ns after detailed placement), on the clk_ref path from the
  sequencer's step register to hold_sel. Cause: the estimated tap chained the band search's products, the
  multiplexer they steer and the parabola's cut points in one cycle. Fix: the estimate for the count just
  taken and the one from stored counts are formed side by side, the band search only picks between them,
  and both use the square law's cut points directly (16 fast - 7 d - 3 r and 16 slow + d - 3 r, with
  d = fast - slow and r = d mod 4). These give exactly the parabola's choice for a closing-tap count of
  slow + d / 4, which a script checked by hand over every input, and the logic bench's cases and sweep on
  the tt and ss_hot tables print the same lines as before. After: setup slack 0.285 ns (slow, on the clk_div
  counter, with 0.541 ns on clk_ref) and 0.560 ns (fast), hold 0.050 and 0.021 ns, no route violations,
  16538 cells and 1723.9 um2 against 17287 and 1782.4 um2. Run: flow bench, 912 s on four cores (layout).
- **The trimmed loop gain ran high on the measured ss_hot table.** Symptom: with the parameter files measured
  on the six-bit DAC, the logic bench's loop_gain_trimmed check failed at ss_hot ratio 12 (band 6, code 11,
  x1.65 of the loop's nominal gain against its x1.6 tolerance); the cold starts read x0.89 to x1.42 at tt
  and x1.17 to x1.65 at ss_hot. Cause: the parabola through the three counts reads |Kvco| low at most lock
  points, so the trim sets the current high, and the five-bit DAC's clamp at code 0 had hidden this at
  ss_hot. Fix: the trim's nominal gain resets to 11.4 GHz/V, 5% under the 12 GHz/V at which the loop was
  sized, which centres the spread. After: x0.84 to x1.32 (tt) and x1.14 to x1.54 (ss_hot), every case
  passing. Run: signoff sim signoff/isslo.toml logic (model, tt and ss_hot tables).
- **The closing tap from each half's own fall.** Symptom: at ss_hot the logic preset the fast-end tap for
  N = 20, 59.8 mV from band 8's lock point, where the closing tap lies 43.9 mV from it (the open note on
  the farther tap above). Cause: the tap was chosen at the parabola's values at a quarter and three
  quarters of the span, and the curve's steep part between the fast-end and closing taps puts the
  parabola's quarter point too far down the band. Fix: each half of the span is cut at a fixed share of
  its own fall. The fast-end tap is kept when the target lies within 13/32 of the way from the fast-end
  count down to the closing count, and the slow-end tap when it lies beyond 19/32 of the way from the
  closing count down to the slow-end count. The shares come from the curves of bands 3 to 8 on the tt
  and ss_hot tables (0.37 to 0.56 and 0.58 to 0.63), and the rule needs no product wider than 13 bits.
  Every cold start on both tables now presets the tap nearest its lock point, and a new check of the
  logic bench (nearest_tap, with a 5 mV allowance) fails the old logic on ss_hot_ratio_20, 15.9 mV
  farther than the nearest tap. The relock from 10 to 20 on the ss_hot table falls from 0.968 to 0.840
  us. The early estimate of isslo_square_tap is unchanged, so where it differs the close still waits the
  hold time. In the loop bench at ss_hot the settling run now starts from the closing tap and slips only
  in reference cycles 3 and 29, where it slipped for about 100 cycles from the fast-end tap. It settles
  from cycle 238 of 250 at -63.4 ps (spread 0.67 ps), still moving about 0.07 ps a cycle towards the
  detector table's -73.95 ps at code 16, so the closing tap's 43.9 mV (about 0.9 GHz on band 8) still
  leaves a slow R C1 tail. Run: logic bench, build/logic1, the logic sweep with model/states.py on both
  tables (model), and loop at ss_hot, build/loop_ss1 (settling run).
- **Gain from the bracketing chord and a shape factor (trim_gain_estimate, attempt 1).** The slope at the
  target was taken as the chord of the two counts that bracket it, 2 (upper - lower) counts per span,
  times a factor read from a table of five values a half (in 1/64, linear between) at the target's
  place between those counts. The factors were fitted by least squares to the curves of the tt and
  ss_hot tables, with no square root left in the trim. The estimate read |Kvco| 21.7% under to 20.1%
  over the table at tt and 21.0% under to 14.7% over at ss_hot, against 29.0% under to 19.0% over and
  36.2% under to 20.8% over with the parabola. Five states at ss_hot picked code 0, so the trim's
  headroom fell to 0 there (bandwidth 6.43 to 9.44 MHz, margin 61.7 degrees). Not kept. Run: logic sweep
  with model/states.py on tests/cases/params_tt.txt and params_ss_hot.txt (model).
- **The same with the nominal gain at 13.0 GHz/V (attempt 2).** Symptom: as attempt 1. Cause: an
  estimate that no longer reads low leaves no code under the steepest lock points at ss_hot. With the
  table's |Kvco| read exactly, the trim would need codes down to -2.3 at 11.4 GHz/V and -1.5 at 12 GHz/V
  (10 and 6 of the 78 states under code 2), so the DAC's floor at ss_hot (6.32 uA at code 0) sits above
  what an accurate trim needs, and the parabola's low reading has been hiding it. At 13.0 GHz/V the
  estimate read 21.5% under to 21.3% over (tt) and 21.2% under to 15.9% over (ss_hot), with codes 10
  to 34 and 2 to 26, bandwidth 7.23 to 10.98 MHz and 7.22 to 10.71 MHz, and margin at least 61.5 and
  60.8 degrees. On the ff_cold table that the model bench fitted, the same arithmetic on the kept counts of a
  logic sweep (as in attempt 3) reads 16.1% under to 45.4% over, against 16.8% under to 42.0% over with
  the parabola, with codes up to 62, one from the top of the DAC (attempt 1 there: 15.8% under to 48.1%
  over, bandwidth down to 6.11 MHz). The factors fitted at tt and ss_hot do not hold at ff_cold. Not kept: the over-reading at tt grows from 19.0% to 21.3% and
  at ff_cold from 42.0% to 45.4%, and the headroom falls to the row's 2 codes at ss_hot and to 1 at
  ff_cold. Run: as attempt 1, and for ff_cold build/model_ff1 and its table (model).
- **A profile over the whole span, and blends (attempt 3).** A shape factor read along the whole span,
  on the chord of the end counts (nine values), read 23.5% under to 24.8% over (tt) and 23.8% under to
  12.7% over (ss_hot) at 13.0 GHz/V; three parts of attempt 1 to one of it read 21.5% under to 21.3%
  over and 19.2% under to 13.5% over. Cause of the limit: the three counts lie at 0, 1/2 and 1 of the
  span and cannot see the width of the slope's peak. With the tables' exact counts, before rounding to
  whole counts, attempt 1's estimate still reads 22.8% under to 9.4% over (tt) and 17.4% under to 11.5%
  over (ss_hot), and the parabola 25.5% under to 10.5% over and 36.1% under to 26.6% over. A count
  is off by up to one count of 125 MHz, against 7 to 14 counts of fall in a half span, which moves a
  half's chord by 7 to 14%. The 10% budget needs more than these three 64 ns counts (a count at a quarter of the span,
  or longer counts), and an accurate estimate needs the DAC's floor lowered at ss_hot first. Open. Run:
  a model in Python of the trim's integer arithmetic, run on the kept counts that the logic sweep printed
  through a temporary line of the testbench; on attempt 1 it gave the logic's code in all 141 states.
- **The logic kept band 3 at N = 10 on the ff_cold table.** Symptom: the model bench at ff_cold printed
  band_n10 = 3 against coverage_band_n10 = 2 (bands_agree = 0), with every model row met. Over the control
  window band 2 holds 2.5 GHz with 14.52% of margin and band 3 with 6.08%, and at the end taps with 8.37%
  and 2.45%. Cause: the counts were 78 for band 8, 32 and 19 for band 3 and 21 and 13 for band 2, where the
  table gives 21.67 at band 2's fast end and 19.51 at band 3's slow end. One count is 5% at N = 10, and the
  logic compares margins as min(fast / target, target / slow), which read 21/20 = 1.050 for band 2 and
  20/19 = 1.053 for band 3. That ratio favours a band limited at its slow end, whereas the coverage analysis
  and the vco bench take the distance to the nearer end as a share of the frequency. From divider start
  counts 0 to 7 the logic keeps band 3 from two and band 2 from six, and the sweep hit one of the two. The
  taps' span is not the cause, since band 2 leads at the taps as over the window. Fixed by attempt 4.
  - Attempt 1: the band search took min(fast - target, target - slow) in counts for the prediction from
    band 8, the step to a neighbour and the comparison, the lower band winning a tie as in the analysis,
    and the logic bench's most_margin check took the same measure with its 1/N tolerance. At ff_cold the
    counts above tie at one count each and band 2 was kept from all eight start counts (bands_agree = 1,
    bandwidth 7.78 to 10.42 MHz, 57.3 degrees, relock 0.724 and 0.952 us). Over ratios 10 to 20 from eight
    start counts on the tt, ss_hot and ff_cold tables the band kept matched the coverage analysis in 247 of
    264 starts against 222 before; the rest were ties within one count (tt at N = 14 and 17, ss_hot at
    N = 10 from one start). The logic, reset, rtl-check and bring-up benches passed and the flow met timing
    (setup 0.273 ns, hold 0.026 ns, 15334 cells). It was withdrawn because at ss_hot the logic now keeps
    band 6 at N = 14, and the step in band from 14 to 17 locks at 0.288 V near band 6's fast end, where the
    trim reads |Kvco| 36% high: icp_code 7, 5.50 MHz against the 6 MHz limit (bandwidth_min missed). The
    stale-counts case from 15 to 20 on the tt table also lost its in-band step, since at 0.735 V N = 15
    lies within one count of the tie between bands 4 and 5. Run: model bench at ff_cold before and after
    (build/model_ff1, build/model_ff2, the same fitted table), model bench at ss_hot (build/model_ss1),
    logic bench (build/logic1), flow bench (build/flow1).
  - Attempt 2: the comparison of the two measured bands keeps its ratios but calls a tie where they differ
    by less than one count's share, 1/2N, and the lower band then wins, as in the coverage analysis. The
    prediction and the step to a neighbour are unchanged. At ff_cold the margins 1.053 and 1.050 tie, and
    band 2 is kept at N = 10 (coverage band 2) and band 5 at N = 20 (coverage band 5), with bandwidth 7.78
    to 10.42 MHz, 57.3 degrees, code headroom 16 and relock 0.724 and 0.952 us, against band 3, 6.40 MHz
    and 53.8 degrees before. The tt and ss_hot tables give the same states as before: bands 3 and 7 (tt)
    and 5 and 8 (ss_hot) at N = 10 and 20, as in the coverage analysis, bandwidth 6.50 to 10.64 MHz and
    6.14 to 11.53 MHz, margin 60.6 and 60.2 degrees, headroom 11 and 5, relock 0.724 and 0.852 us (tt) and
    0.840 and 0.888 us (ss_hot). From divider start counts 0 to 7 at every ratio from 10 to 20 on the three
    tables, the band kept matched the coverage analysis in 224 of 264 starts against 222 before, and in all
    88 at ff_cold. The rest are at tt N = 14 and 17 and ss_hot N = 12, 14 and 16, unchanged. The logic bench
    gave 0 failures, rtl-check, reset and the bring-up bench passed, and the five fault patches apply.
    The flow missed setup by 0.333 ns (hold 0.026 ns, 17738 cells against 15334), on a path from the
    window count through the margin products, the tie test's two products and other_better into kept_fast
    in one reference cycle. It was withdrawn. The next step is to register the tie test and decide a cycle
    later, which was not tried. Run: sweep case of the logic testbench and model/states.py on each table
    (build/eval/a2), start counts from a copy of the testbench with one added case, not in the tree
    (build/starts), logic bench (build/logic2), bring-up bench (build/bringup2), flow bench (build/flow2).
  - Attempt 3: attempt 1's band search, the margin min(fast - target, target - slow) in counts with the lower
    band winning a tie, with the step in band also needing the target a quarter of the counted range inside
    the fast-end count (an eighth before), where the trim's gain estimate reads highest. The testbench was
    left as it is. On the fitted tables the band at N = 10 and 20 matched the coverage analysis on all three
    (2 and 5 at ff_cold), and every figure was met: bandwidth 6.79 to 10.48 MHz (tt), 6.23 to 11.13 MHz
    (ss_hot) and 7.78 to 10.42 MHz (ff_cold), margin 61.0, 60.5 and 57.3 degrees, headroom 14, 5 and 16,
    relock as in attempt 2. The starts matched the coverage analysis in 247 of 264. The logic bench's cases,
    run on a separate build of this RTL, gave 8 failures. At ss_hot the most_margin check, which ranks by
    the ratios with a 1/N tolerance, failed at ratios 12, 14 and 16 and in write_during_search (at 12, band 5
    kept with 31.8% where band 6 has 45.7%), and stale_counts_15_to_20 lost its in-band step on both tables,
    as did stale_counts_12_to_16 at ss_hot. The flow was not run. It was not adopted. Run: build/eval/a3,
    build/a3 (cases_tt.log, cases_ss_hot.log), build/starts.
  - Attempt 4, kept: attempt 2's tie within one count, but with no products of its own. The comparison
    of the two measured bands keeps its ratios, and before the cross-multiplied test the lower band's
    limiting count is moved one count toward more margin (its fast-end count plus one when it is
    limited at its fast end, its slow-end count minus one when at its slow end); the lower band also
    wins an exact tie. The band search now takes the neighbour's band number from the sequencer. The
    numerators grow to 9 bits and the two products to 17; the prediction from band 8 and the step to
    a neighbour are unchanged. At ff_cold band 2 is kept at N = 10 and band 5 at N = 20, as in the
    coverage analysis (bands_agree = 1), over 51 states with bandwidth 7.78 to 10.42 MHz, 57.3 degrees,
    codes 22 to 47 (headroom 16) and relock 0.724 and 0.952 us. The tt and ss_hot tables give the same
    states as before the change (bandwidth 6.50 to 10.64 MHz and 6.14 to 11.53 MHz, margin 60.6 and
    60.2 degrees, headroom 11 and 5). The logic bench gave 0 failures, the bring-up bench locked 11
    ratios and recovered from reference loss, rtl-check and the 620 unit tests passed, the five fault
    patches apply, and the flow met timing (0 route violations, setup 0.277 ns, hold 0.027 ns, 16347
    cells against 16357 before). The sweep over divider start counts 0 to 7 was not rerun for this
    attempt. Run: sweep case of the logic testbench and model/states.py on the tt and
    ss_hot tables (build/eval/b1), model bench at ff_cold (build/model_ff0), logic and bring-up benches
    (build/lb1), flow bench (build/flow_b1, four threads).

- **The span register held each corner's own tap span.** Symptom: the benches wrote the span of each
  corner's table into the taps register (220.6 mV at tt, 207.4 mV at ss_hot, 232.6 mV at ff_cold), while a
  part in the field gets one value and the register reset to 250 mV. With the reset value the trim set Icp
  13% high at tt and 21% high at ss_hot. Cause: the trim divides the end-tap counts by the span field to
  read |Kvco|, and the real span is 0.315 of vdd. Fix: the field resets to 221 mV, the span at 0.70 V and
  the datasheet's tt span, and neither the testbench, the model bench nor the driver writes another value.
  The trim then holds (code + base) |Kvco| vdd / N, so the loop gain follows the DAC unit current over vdd.
  The loop_gain_trimmed check and the model's gain estimate scale by the real span over the field's, with
  the check's bounds of x0.67 to x1.6 unchanged. Note that the plain loop gain of the ss_hot cold start at
  N = 12 reads x1.65 of nominal, over 1.6, where the held product reads x1.55 (x1.54 before) and the model
  gives 11.17 MHz, so the bandwidth rows, not this check, judge the loop gain itself. At
  tt the states are unchanged (bandwidth 6.50 to 10.64 MHz, 60.6 degrees, headroom 11). At ss_hot the
  codes rise by one or two (bandwidth 6.14 to 11.53 MHz before, 6.57 to 12.34 MHz after, margin 60.2 and
  59.5 degrees, headroom 5 and 6, relock 0.828 and 0.888 us). At ff_cold the codes fall (bandwidth 7.78
  to 10.42 MHz before, 7.39 to 9.99 MHz after, margin 57.3 and 56.5 degrees, headroom 16 and 19, relock
  0.724 and 0.952 us). The logic bench gave 0 failures, and the bring-up bench locked 11 ratios and
  recovered, with a log identical to the one before. Run: sweep case of the logic testbench and
  model/states.py on the tt and ss_hot tables (build/after), `signoff sim signoff/isslo.toml model --corner
  ff_cold --out build/model_ff`, `bash tb/logic_bench.sh`, `signoff sim signoff/isslo.toml bringup --corner
  tt --out build/bringup_d29`.

- **A step in band on stale counts locked short or waited for the timeout.** Symptom: locked at 0.735 V,
  the supply then falling to 0.665 V at 1 mV/us, a write of 12 from 10 on the tt table stayed in band 3,
  whose fast end now lay 1.2% under 3.0 GHz. Four windows still counted 16, so lock rose on a loop that could
  not reach the target, fell two slips later, and the search relocked 2.02 us after the write (ss_hot, 12 to
  16: 2.46 us, lock rose twice). Where the band fell 3 to 7% short (15 to 20 on both tables, 12 to 16 at tt)
  no window counted 16 and the acquisition waited the whole 4 us timeout before it searched, so relock took
  4.65 to 4.84 us. Cause: the step trusted counts taken before the drift, and its only way back to the
  search was the lock timeout. Fix: a write in band first stops the output and counts the end of the band
  that the step approaches again (the fast-end tap for a higher ratio, the slow-end tap otherwise). The new
  count replaces the kept one, and the step goes ahead only if the target still lies an eighth of the
  counted range inside both ends, otherwise the logic searches at once. The step then closes from the tap
  chosen with the new count, as a search does. An acquisition after a step that counts seven windows behind
  it (short of 16 when the ratio rose, over 16 when it fell) searches without waiting for the timeout. Cold
  starts and steps from the closing tap count at most four such windows on the two tables. After: all six
  cases lock once, with fail clear, 0.816 to 0.980 us after the write at tt and 0.664 to 0.904 us at ss_hot
  (ss_hot 10 to 12 steps in band 4, the others search after the count). With the new count's check taken
  out, the 3 to 7% cases fall back after seven windows and relock in 1.45 to 1.83 us, while the 1.2% cases
  still lock short, so the count is the part that mends those. Steps in band now take 0.47 to 0.54 us
  against 0.23 us and stop the output also on a lower ratio. The testbench tells a search from this count by
  a second band or tap counted with the divider at 8, and the stale-counts cases now check that the write
  counted the band in use before any search. On the logic sweep the model gives 6.79 to 10.48 MHz,
  61.0 degrees and headroom 11 over 63 states (tt) and 6.14 to 11.56 MHz, 60.2 degrees and headroom 5 over
  82 states (ss_hot), with relock 0.724 and 0.852 us (tt) and 0.840 and 0.888 us (ss_hot). Run: logic
  bench, cases drifted_step_15_to_20, drifted_step_12_to_16 and drifted_step_10_to_12 on the tt and ss_hot
  tables (build/logic), the sweep case with model/states.py on both tables (build/sweep_tt.log,
  build/sweep_ss_hot.log), bring-up at tt (build/bringup_d31).
- **A step in band after a supply drift trimmed on stale counts.** Symptom: locked at 0.665 V on the tt table,
  the supply then rising to 0.735 V at 1 mV/us, a write of 14 from 13 closed in band 5 with the plain loop
  gain, Icp x |Kvco| / N against nominal, at x0.65. The same move gave x0.57 from 15 to 16 and x0.60 from 18
  to 19, and the fall from 0.735 to 0.665 V gave x1.62 from 15 to 16 and x1.76 from 18 to 19, against the
  loop's x0.67 to x1.6. The ss_hot table stayed inside (x0.71 to x1.24). Cause: the count before the step
  replaced only the end that the step approaches, while the trim and the tap choice also read the closing-tap
  count and the far end, both left from the last search. No case saw it, since every drifted-step case
  searched after its count and the gain check judged the trim's product with the span register. Attempt 1: a
  step whose fresh count lay more than one count from the kept one counted the closing tap and then the far
  end again before it closed. The six cases came to x0.82 to x1.25 (tt) and x0.84 to x1.12 (ss_hot) with
  relock in 0.65 to 0.90 us, but on the ss_hot table a write of 12 from 10 after a fall from 0.735 V stayed in
  band 4 with the target near its fast end, where the three new counts read |Kvco| 67% high. That left code 2
  and 4.88 MHz in the model, where a search keeps band 6 at code 11. Fix: such a step searches at once, so
  after a drift the loop ends where a cold start at the new supply ends. The six cases, run each way, lock
  once with fail clear at x0.84 to x1.29 (tt) and x0.89 to x1.43 (ss_hot), 0.82 to 1.14 us after the write.
  Steps at a steady supply print the same sweep lines as before, and synthesis gives 16,630 cells against
  16,525. The logic sweep now also writes every pair of ratios after a move over the whole supply range, each
  way, at 20 mV/us (held=0 marks a move that lost lock because the band no longer held the ratio). The model
  judges those states on the table scaled to the new supply as the oscillator model scales it, and the sweep
  takes about 70 s instead of 15. With the tables' pump currents, the states give 5.95 to 12.79 MHz, 59.7
  degrees and headroom 7 at tt, 6.56 to 12.55 MHz and headroom 0 at ss_hot, and 6.88 to 12.08 MHz and headroom
  13 on a CI run's ff_cold table. The tt minimum is a search for 12 at 0.735 V, and the ss_hot headroom comes
  from four searches for 10 and 11 at 0.735 V that pick code 0, so both belong to the trim's estimate and its
  1/vdd, not to the step. The model bench at tt read 5.958 to 12.8 MHz, 59.71 degrees, relock 0.724 and 0.852
  us and headroom 7 over 283 states, so its bandwidth row missed on those searches. The bench now prints the
  states after a supply move apart, as moved_* figures, and its rows judge the corner's own 63 states as
  before (6.796 to 10.48 MHz, 61 degrees and headroom 11 at tt); the moved figures stay in signoff/pending
  until the trim's estimate and its 1/vdd are repaired, and only the model bench's sweep runs the moves
  (+moves), since the other benches read their picks at the corner's supply. Run: logic bench, cases drifted_gain_13_to_14, drifted_gain_15_to_16 and drifted_gain_18_to_19 with
  supply_up and supply_down on the tt and ss_hot tables (build/lb), the sweep case with model/states.py on the
  tt and ss_hot tables before the fix, with attempt 1 and after, and on the ff_cold table after
  (build/sweep_*.log), bring-up at tt (build/bringup_d32), `signoff sim signoff/isslo.toml model --corner tt
  --out build/model_tt`.

- **The bandwidth fell under 6 MHz at ss devices and 0.735 V (D34).** Symptom: the model bench at ss_hot
  with vdd 0.735 V read 5.249 to 11.84 MHz, with the gain estimate 42.8% under to 31.8% over the table
  (build/base/mc_ss735). The narrow states were steps in band whose targets lay near an end of the counted
  range. Cause: near the ends the parabola through the three counts reads |Kvco| up to 74% high on the
  steep ss_hot curves (make gain-study, rows of the logic's estimate), and the loop gain also went as 1/vdd
  (D33). Attempt 1: a write stepped in band only with its target a quarter of the range inside either end.
  On the ss_hot table that raised the narrowest state from 6.565 to 8.767 MHz and cut the estimate's excess
  from 19.8% to 4.1%, but the logic bench's stale_counts_15_to_20 and stale_counts_12_to_16 then searched
  at once instead of counting the band in use again (build/sw/qall_ss_hot.log). Fix: a write still steps
  when its target lies an eighth inside, and after the fresh count it closes only with the target in the
  middle half of the range, or else searches. With the bias of D33 the crossing reads 6.596 to 11.87 MHz,
  59.9 degrees and relock 0.712 and 0.976 us, and ff devices at 0.665 V read 7.531 to 9.698 MHz (build/r2).
  Run: the logic sweep with model/states.py on the tt and ss_hot tables (build/sw), logic bench, and
  `signoff sim signoff/isslo.toml model_crossing` at both crossings (build/r1, build/r2).
- **The gain estimate over budget: other measurements (model study).** The trim's budget is 10%, and the
  three attempts above on the same three counts came no nearer than about 21%. Three other measurements
  were studied on the fitted tt and ss_hot tables, each against the table's slope at the lock point over
  every band and ratio with 20 random window phases (make gain-study, doc/sweeps/gain_study.md). Attempt 1,
  a fourth tap at a quarter of the span on the spare preset code, read 22.4% under to 102.2% over with a
  cubic through the four counts and 26.3% under to 38.9% over with the parabola through the three nearest,
  at 256 ns and worst over both tables. Attempt 2, five taps with the nearest three at 256 ns, read 20.1% under to 25.6% over (tt) and
  26.3% under to 14.8% over (ss_hot). Attempt 3, nine taps with the nearest three at 512 ns, read 13.7%
  under to 14.4% over and 9.1% under to 6.9% over, and 10.6% under to 9.8% over at tt even with exact
  counts. Cause: on the ss_hot table the slope of band 7 runs from 6 to 22 GHz/V and back to 4 within the
  window, and the table's own slope, a monotone cubic through nine points 31 mV apart, differs from a
  spline through the same points by up to 13%. None was built. A measurement of the loop's own gain in
  lock was not tried. Run: make gain-study (model).
- **Project bandwidth target of 7 MHz.** Symptom: with the middle-half rule and the bias of D33, tt read
  6.965 to 10.48 MHz and ss devices at 0.735 V 6.596 to 12.37 MHz, under the project's 7 to 13 MHz; every
  other corner and crossing met it (build/r1). Attempt 1 was that run, with the trim's nominal gain at 11.4
  GHz/V. Attempt 2 set it to 11.1 GHz/V, which lowers every code, since the code scales with the nominal
  gain. The narrow states kept their codes (tt 6.965 MHz, a cold start at N = 11 at code 17, and 6.596 MHz
  at 0.735 V), while the widest fell to 10.17 and 11.87 MHz (build/r2). Attempt 3 set it to 11.7 GHz/V, and
  the logic bench's cold start at N = 12 on the ss_hot table closed at 1.70 times the nominal loop gain,
  against the bench's 1.6, because the estimate reads 29% low there (build/r3/lb). Kept: 11.1 GHz/V, where
  that case reads x1.59. The floor at 0.735 V needs 6% more loop gain than the ss_hot cold start allows, so
  the target waits on the estimate. Run: model at every corner and model_crossing at both crossings
  (build/r1, build/r2, build/r3), logic bench (build/r2/lb, build/r3/lb).

## Noise

- **The detector's edge-noise deck has no operating point.** Symptom: to estimate the detector's edge
  noise, a .noise deck held every node of the detector, pump and bias at its voltage from a restarted
  transient. ngspice stopped with "Transient op failed, timestep too small" and spent 6.5 CPU minutes
  doing so. The divider's deck, built the same way, ran and read 0.20 ps rms for its output edge at tt.
  Cause: not isolated. The pump's and bias's mirrors, with both ends of their devices held, are the likely
  cause. Holding the wiring inside kit cells also put about 1e-20 A^2/Hz onto a node, so that wiring is
  left to solve. Fix: none yet. The next attempt leaves the pump and bias out of the detector's deck,
  since up and dn are held anyway. The edge noise of the detector and divider is listed in signoff/pending.
  Run: kick and snapshot runs at tt, experiments.
- **An output that never pulses stopped the noise bench.** Symptom: the noise bench's first run stopped at "UP pulsed 0 times".
  Cause: the detector has no overlap, so at the lock point only DN pulses and UP never passes half the
  supply. Fix: a signal that stays low has width 0, and only one of the two must pulse. A test covers both
  orders and the case where neither pulses. Run: pulse deck at tt, code 23, -64 ps.
- **The detector's noise deck found an operating point once the pump and bias were left out.** Symptom:
  the deck that held every node of the detector, pump and bias failed every stepping method again and
  ended in "Transient op started". Cause: not isolated further. The pump and bias are not needed there,
  since up and dn are held anyway. Fix: the noise deck holds the detector and its wire loads alone, and
  its operating point is found at once. The kick runs keep the pump as the load of up and dn. Run: kick
  and snapshot runs at tt, code 23, experiments.
- **A noise point read the wrong plot.** Symptom: after switching to "setplot previous", every noise point
  failed with 'RHS "onoise_spectrum" invalid'. Cause: a .noise run at one frequency makes a single plot,
  with no integrated-noise plot after it, so the previous plot belongs to the point before. Fix: each point
  reads onoise_spectrum from the plot the run has just made and then destroys it. Run: detector noise deck
  at tt, experiment.
- **Kick windows cut short the sensitivity.** Symptom: in the first kick runs (6 kicks from 9 ps ahead of
  a node's crossing to 6 ps after it) the edge still moved by 80% of its peak shift at the first kick of
  several detector nodes, and by 60% at the last. Cause: the inputs' edges and the three-high stacks are
  slow, so a node's charge moves the edge from well before its own crossing until the measured edge has
  passed. Fix: each window runs from 24 ps ahead of the anchor crossing to 21 ps after it, or to the
  measured edge, every 4 ps. The detector's DN pulse read 0.367 ps before and 0.375 ps after. Run: kick
  and snapshot runs at tt, experiments.
- **The divider's stack node was kicked at the wrong edge.** Symptom: with the shorter windows the
  first stage's mod_bn gave 0.11 fs, against 91 fs from the longer windows before. Cause: its anchor was
  its own last fall, which comes at the precharge about 100 ps ahead, while it matters only while the
  clock edge discharges mod0_b. Fix: mod_bn is anchored on the fall of mod0_b. Run: kick and snapshot runs
  at tt, experiments.
- **The tuners' noise was counted whole at the stage nodes.** Symptom: the free ring read -89.11 dBc/Hz
  at 1 MHz and took 20% of the random jitter at tt. Cause: a tuner's channel sits between a stage node and
  its tuning node, so most of its current circulates through its own capacitor and moves the phase only by
  the difference of the two nodes' ISFs. Fix: c1 to c3 are kicked as well, and each tuner's noise is
  weighted by (h_n - h_c)^2. The free ring now reads -93.48 dBc/Hz and 8.3% of the variance. Taking the
  part near DC per device instead of per node moved the same runs by only 0.05 dB. Run: noise at tt
  (build/noise_tt).
- **The figure of merit used a part of the power.** Symptom: FoM -227.6 dB on 3.899 mW, the ring run's
  ring, buffer and divider alone. Cause: the detector, pump, bias and filter were not simulated for power.
  Fix: the lock run gives the detector, pump and bias their own supplies, and the filter's operating point
  gives its draw, for 4.00 mW in all at tt and -228.1 dB. Run: noise at tt (build/noise_tt).
- **The ring's flicker corner lay below the noise grid.** Symptom: with the per-device sum the phase noise
  stayed within 3 dB of its white part down to 100 kHz, so no corner was found. Cause: the corner is near
  50 kHz at tt. Fix: a corner below the grid is extrapolated from the lowest offset on a 1/f ratio of
  flicker to white noise. Run: noise at tt (build/noise_tt), reread from its files.
- **The divider's edge was missing from its restart window at ss_hot.** Symptom: the noise bench stopped
  at "measure edge0 out of interval" in the divider's edge-noise baseline. Cause: the snapshot was fixed
  95 clock periods after power-up, ahead of the fifth divider edge at tt, but the divider's count after
  power-up differs by corner, and at ss_hot no edge fell in that cycle. Fix: a power-up run finds the
  first divider edge after 90 periods, and the snapshot is placed 10 ps ahead of the clock rise before
  it, which gives the same cycle at tt. Run: noise at ss_hot (build/noise_ss_hot, build/noise_ss_hot_2).
- **The ring's first run has no operating point at ff_cold.** Symptom: the period run stopped with
  "Transient op failed, timestep too small, initial timepoint: trouble with node xdrv_band_en0.n_m0_d"
  after the calibration and the pump's runs had passed, with the edge runs still going. Cause: not
  isolated. Every ring run uses the same deck, which starts from an operating point with .ic on n1 and
  n2, and the bench had not been run at ff_cold before. Attempt 1: the same deck run by hand finds its
  operating point with ngspice's default tolerances and with reltol 1e-4, but not with reltol 1e-5, so the
  ring's transient decks now run at reltol 1e-4 (vntol and abstol kept). The tt and ss_hot figures came out
  identical (1.971 and 3.329 ps), and at ff_cold the kick runs now finish, but the snapshot .noise deck,
  with every stage and tuning node held, then finds no operating point either. Fix: none yet, so the
  noise bench has no figures at ff_cold. Run: noise at ff_cold (build/noise_ff_cold), the period deck by
  hand at four tolerance settings, then noise at tt, ss_hot and ff_cold (build/n2_tt, build/n2_ss_hot,
  build/n2_ff_cold).
- **The snapshot noise deck at ff_cold lost its operating point at some snapshots.** Symptom: with the kick
  runs mended, analyses of the noise deck from snapshot 13 on failed with "Transient op failed, timestep
  too small" after every stepping method, each failure costing about a minute of CPU, and the bench stopped
  on the first of them. Cause:
  ngspice reported a singular matrix at the devices' thermal nodes (nh3#t, nm1#t) and at an internal drain
  node, and whether a snapshot solved depended on where the previous analysis had left the solution: at
  snapshot 13, run alone, the operating point failed for the n1, n3 and c2 probes and solved for the other
  three with the same held voltages. Tuning options did not help (itl1 = 1000, 50 gmin and source steps).
  Fix (attempt 2): the noise deck's shunt from every node to ground goes from 1 Tohm to 1 Gohm, and all 144
  analyses then solve, in 150 s of CPU. The shunt is no noise source: where both decks solved, every noise
  column agreed within 1e-10. gmin = 1e-15 also solved them, but left a ring load's node 1.3 mV above the
  supply, so it was not taken. The transient decks keep 1 Tohm. Run: the ff_cold noise deck by hand, alone
  and at snapshot 13 with five option sets (build/opt), then noise at tt and ff_cold (build/nt1,
  build/nf1).
- **The divider's power-up run stopped at ff_cold.** Symptom: with the ring's decks mended, the noise bench
  at ff_cold stopped in the edge estimate at "Timestep too small; time = 5.458e-09 ... trouble with node
  xclk_drive.n_m0_d", in the run that finds the divider edge to snapshot. Cause: a numerical one at the
  4 ps step. Run by hand with other options it stopped at 3.058, 9.458 and 21.458 ns, always 258 ps into a
  400 ps cycle of the divided clock, and a shunt from every node helped at 1e11 and 1e12 ohm but not at
  1e9 or 1e13, so no shunt was trusted. Fix: the divider's power-up runs take 2 ps, at which the run
  finishes with no shunt (1 ps too), for about 40 s of CPU in place of 7. Run: the search deck by hand with
  thirteen settings (build/opt2), then noise at tt and ff_cold (build/nt2, build/nf2).
