Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and worked from the
specification and the plan alone. Findings R1 to R9 came from the first reading and S1 to S5 from a
second one. D1 to D10 came from a reading of the first transistor loop and from one crossing run on its
blocks, and D11 to D17 from the layout step (doubled wire loads, the crossings and the loop's own
figures). F1 to F4 came from a review of the loop filter returned to the ring's rail (D4), which ends the
plan's rule that vdd_osc feeds the ring alone. D18 to D25 came from a reading of the loop at every corner
(the logic, the model and the corners, from one clean-clone CI run). D26 to D31 came from a reading of the
noise estimate, the datasheet and the logic after the calibration repairs, and each is repaired; the
noise bench that covers D26 to D28 runs at every corner. D32 to D37 came from a review of those repairs and
of one clean-clone CI run; D32, D33, D36 and D37 are repaired, D34 is repaired for the specification's rows
with the gain estimate and the project's bandwidth target still in signoff/pending, and D35 stands there.
D38 came from lock points measured at the states the logic reaches, and is repaired. Each row
keeps the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where that test belongs to a part that is not built yet, the row says so and the part
stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The loop was sized on its open-loop crossover, while the row judges closed-loop bandwidth. The old
       values give 13.7 MHz closed loop with 1.6 dB peaking, so a 10% gain error breaks 15 MHz.
     - blocker
     - Bandwidth is the -3 dB point of theta_out / (N theta_ref). Nominal loop Icp 20 uA, R 3.3 kohm,
       C1 30 pF, C2 1.9 pF at about -12 GHz/V (crossover 6.0 MHz, closed loop 9.1 MHz, 62 deg).
     - The filter and bias carry these values. model.bw_min_mhz, bw_max_mhz and pm_min_deg at every
       corner; known-answer tests of the bandwidth and margin functions in tests/test_analysis.py.
   * - R2
     - A control window to 0.15 V from each rail starves the pump at ss_hot (65 to 85% of its current) and
       tunes nothing below the tuner's threshold.
     - blocker
     - Window from the tuner onset (0.25 V) to vdd - 0.2 V, one constant in spice/common.sp for the pump
       and oscillator benches.
     - pump.window_current_min_pct at every corner; the vco bench prints the tuner onset.
   * - R3
     - The mismatch budget counted one pair, but UP against DN collects four independent groups, so a
       single seed breaks 5% with odds of 5 to 16%.
     - serious
     - About 100 unit instances in each of the four groups; the 5-bit code scales the reference, so the
       matched groups stay fixed.
     - pump.mismatch_pct at seed 1 in CI. The 50-seed sweep is a make target (``make seeds``).
   * - R4
     - XNOR-and-AND gating races: UP and DN are both high for one gate delay at every lagging edge, and
       the detector's gain inverts around zero.
     - serious
     - UP = Qup and QBdn, DN = Qdn and QBup, taken inside the flip-flops.
     - pfd deck with the pump as load at 0, +-1, +-2, +-5, +-10, +-20 and +-50 ps at every corner. The
       XNOR form is the planted fault tests/faults/pfd_xnor_gating.patch, which must fail pfd_overlap.
   * - R5
     - With a negative gain and only a mid-window preset, fail is set for every high ratio, a supply where
       band 8 just misses hands band 8 to the loop, and a stuck divider counts zero and still gets a band.
     - blocker
     - Preset taps at the fast end, the slow end and the closing point. Fail rules on the fast-end count,
       a zero count and a 4 us timer.
     - The filter carries the three taps. Logic bench cases low_supply, band8_fast_end_4g7 and
       divider_stuck_low; logic.low_supply_fail_bit.
   * - R6
     - A fixed per-band code cannot hold the gain, because \|Kvco\|/f moves by the tuning ratio across a band
       and the tuner onset moves with the corner.
     - serious
     - The trim is a measurement: the chosen band is counted at both end taps and icp_code holds
       Icp x \|Kvco\| / N constant.
     - The model bench prints the band, code, Kvco and bandwidth of every ratio at every corner; logic
       bench case ss_hot_ratio_11.
   * - R7
     - 32-cycle counts and a nearest-band search break the 2 us relock, and the count was compared with N.
     - serious
     - 16 reference cycles with the divider at 8 (target 2N), band 8 counted once to predict the band.
     - relock_up and relock_down, with the search time printed apart; the logic bench checks the band
       against the table's most-margin band at every ratio.
   * - R8
     - Frequency follows slice count, so adjacent bands overlap with 5% margin only if the tuning ratio
       exceeds 1.1025 (k+1)/k for the lowest band used; a fast corner puts 2.5 GHz in band 2.
     - serious
     - Band 8's top between 5.6 GHz (ss_hot) and 10 GHz (ff_cold), ratio 1.6, or 1.66 where band 2 is used.
     - vco bench: lowest band used and the margin at every band junction, at every corner.
   * - R9
     - Whole-transistor step responses at every corner may not fit the CPU time, and a run started from
       a behavioural state carries the fit error.
     - serious
     - Milliseconds per time point measured first. Runs started in lock take vctrl from a fine fit of the
       oscillator in the whole deck itself, and the correction is read as the difference of two runs.
     - doc/runtime.md; the loop bench prints its time per point. The planted circuit fault
       tests/faults/bias_code_reversed.patch must move bandwidth_max. The agreement rows come later
       (pending).
   * - S1
     - During a band search the ring can run at up to 10 GHz, and the buffer had no enable, so the core
       would see twice its maximum clock for at least one count.
     - serious
     - The buffer has a glitch-free gate (en latched while the clock is low). The logic must stop clk_out
       before it changes band or preset and restart it after lock.
     - The gate is in spice/buffer.sp. Logic bench assertion clk_en_low_across_changes in every case.
   * - S2
     - A supply that drifts within its range after lock takes the loop out of its band, and only a ratio
       write or a loss of reference restarts the search.
     - serious
     - Loss of lock must restart the search, with the fail timer running again.
     - Logic bench cases supply_drift (0.735 to 0.665 V after lock) and supply_drop_out_of_band.
   * - S3
     - With band 8's top at 4.97 GHz and N = 20, the count reads 40, fail stays clear and four matching
       windows set lock on an unlocked loop.
     - serious
     - Fail is set when band 8's fast-end count is 2N or less (42 counts at N = 20 for a good part).
     - Logic bench case band8_top_4g97.
   * - S4
     - A 10 ps dead zone lets the ring's phase wander over +-10 ps inside the noise band, 5.8 ps rms against
       5 ps, while the linear estimate assumes full detector gain.
     - serious
     - Use the measured charge against phase error, averaged over the jitter at the lock point, as the
       detector gain in the noise and bandwidth figures.
     - The pfd bench prints the charge at every phase error and the slope at the lock point, which the
       bandwidth figures use. The noise figure that must use it is pending.
   * - S5
     - pump_en reached no circuit, so the pump moved the preset vctrl during every count.
     - serious
     - The pump has a pump_en port that holds both switches off.
     - The pump bench prints the output current with pump_en low and DN or UP high, and its release.
       Logic bench assertion pump_en_low_during_counts in every case.
   * - D1
     - The detector and pump passed under half of Icp x error within 20 ps of zero on either side (40, 53
       and 40 ps of dead zone at tt, ss_hot and ff_cold), and the settling run locked at 15.5 ps, inside
       that zone, so the loop had almost no gain at its lock point.
     - blocker
     - One matched sink unit (1% of Icp, scaled by the code, off with pump_en) stands in the pump, so the
       loop locks on a DN pulse of about 55 ps, where the charge follows the pulse width. Gating stays.
     - pfd bench: lock_point_ps and slope_pct (row pfd_slope, 75 to 100% of Icp) at every corner and at the
       crossing; static_phase_error at every corner; the model bench takes the detector gain from the
       measured slope.
   * - D2
     - At ss_hot the fixed closing tap lay 16% in frequency from band 8's lock point, and the settling run
       stopped after a fixed 80 reference cycles, unsettled at 420 ps.
     - serious
     - The logic picks the tap nearest its estimate of the lock point. The settling run starts from the
       band, icp_code and tap that the RTL picks on the model fitted at that corner, and runs until ten
       consecutive reference cycles are settled, with a cap of 350 cycles: within 10 ps, within 2.5 ps of
       each of the two tens of cycles before, no more than 5 ps of straight-line trend across them, and
       vctrl still to within the change that would move the phase 10 ps over ten more cycles. The spread
       alone had read the loop at a turning point (tt) and on the R C1 tail (ss_hot), the mean against one
       ten alone at a turning point (ff_cold, twice).
     - lock_corners and static_phase_error at tt, ss_hot and ff_cold; tests replay the tt and ff_cold
       turns, the fitted ss_hot tail and the second ff_cold turn. The logic now cuts each half of the tap
       span at a fixed share of its own fall, so every cold start on the tt and ss_hot tables presets the
       tap nearest its lock point (the logic bench's nearest_tap check, which the parabola's cut points
       failed at ss_hot N = 20). At ss_hot that is the closing tap, still about 44 mV from band 8's lock
       point, so the settled window there lies on the R C1 tail (doc/failures.md, Control logic).
   * - D3
     - A clean-clone run of .ci/run took 98 minutes on 8 cores, of which the vco bench took 39 to 66 minutes
       a corner and the one fault reran the 1 ps pfd deck at every corner.
     - serious
     - Bands that cannot hold the range are swept at their ends, oscillator points settle early when
       they agree, the divider reads every ratio in three short decks, the detector's sweep runs as
       three short decks, and the full sweeps are make targets writing to doc/sweeps/.
     - Each bench's wall time per corner in the README's run table, from the clean-clone run. The model
       and loop benches share one block calibration a corner and the pfd bench's decks, every other
       bench runs under nice, and decks without mismatch merge the pump's and bias's parallel units into
       devices of multiplicity m (tests/test_spice.py checks the kit's model scales exactly). The last
       clean-clone `.ci/run` took 51.9 minutes at wire_scale 2.
   * - D4
     - The ring's supply sensitivity is 2.2 to 2.3, so 7 mV of 200 MHz ripple gives 9.6 and 10.5 ps of
       period jitter at tt and ss_hot.
     - serious
     - C1 and C2 return to vdd_osc instead of ground, so vctrl carries the rail's ripple and the
       negative tuning gain (-10 to -20 GHz/V at the lock point) takes back what the rail adds to the
       ring's speed (about +16 GHz/V). The ring is unchanged. Three starving attempts came first
       (doc/failures.md): footers starved from band_en through a diode gave 1.83 and 8.66 ps at tt but
       reversed the tuning at ss_hot, and headers at an ideal fixed drop gave 1.44 at a 5 to 15% cost in
       power per slice.
     - jitter bench at every corner: supply_sensitivity (0.29, -0.44 and 0.45 with the filter),
       vctrl_follow and ring_supply_sensitivity beside period_pp_ps (1.88, 2.70 and 2.17 ps at
       wire_scale 2); make study at 3.5, 7 and 14 mV.
   * - D5
     - Count windows bounded by the rising edge of clk_ref meet each divider edge within about 40 ps at
       lock, so skew or drift reads 17 and 15, restarts the search and can set fail on a good part.
     - serious
     - Windows open and close on the falling edge of clk_ref, 2 ns from every divider edge at lock.
     - isslo_window counts on the falling edge of clk_ref; logic bench case divider_edge_sweep (the edge
       swept +-100 ps across the reference edge at lock) and the planted fault
       tests/faults/logic_rising_edge_window.patch.
   * - D6
     - C1 held the fixed closing tap while only C2 stepped between taps, so at release vctrl returned to
       within 6% of the closing tap whatever tap was chosen.
     - serious
     - C1 is charged to the chosen tap during the last count on its own string and switch (hold_sel).
     - filter bench: release_error_max_mv at every corner (row filter_release, 2 mV); the settling run
       starts from the RTL's tap on both capacitors.
   * - D7
     - The nominal loop gives 6.0 MHz crossover and 9.1 MHz bandwidth only with a detector slope of 1; a
       slope of 0.7 gives 5 to 5.7 MHz.
     - serious
     - Slope bounded to 75 to 100% of Icp, and the loop analysis takes the measured slope.
     - pfd_slope at every corner; bandwidth_min and bandwidth_max from the measured slope and the
       measured Icp at each picked code.
   * - D8
     - A ratio write always restarted the search, so a ratio step of one showed a search, not a loop
       response.
     - serious
     - A ratio change inside the current band's counted range writes the divider with the loop closed.
     - Logic bench case in_band_step (15 to 16 and back, no search); rows agree_phase_step and
       agree_ratio_step at every corner.
   * - D9
     - A PMOS header biased from a fixed ground-referenced level keeps the whole ripple in its Vsg, so the
       supply sensitivity rises instead of falling.
     - serious
     - Starve the NMOS footers from a ground-referenced bias, or bias the headers from a diode on vdd_osc
       decoupled to vdd_osc.
     - D4's quick ring decks confirm it with lvt inverters (footers at a fixed 0.35 V gave 1.98). No
       starving bias was built, because D4's filter on the ring's rail meets the row with the ring's
       full-on headers and footers.
   * - D10
     - At ff, 125 C and 0.665 V with passives at 1.2, the pump and detector inverted for narrow pulses (a
       20 ps pulse gave charge of the wrong sign) and the pump's mismatch at seed 1 was 5.2%.
     - blocker
     - While a switch is off its current is steered from an idle node that a follower holds near the
       output, so a narrow pulse starts from the output's level. A five-device transconductor takes the
       diode's height above the output out of the DN current, which left DN 1.8% above UP at this
       crossing (doc/failures.md, three attempts).
     - Rows pfd_overlap_crossing, pfd_slope_crossing, pump_mismatch_crossing and
       pump_compliance_crossing on the ff_cold corner at 125 C, 0.665 V and passives at 1.2.
   * - D11
     - The whole transistor deck is not still when the pump is enabled: vctrl relaxes from the kick that
       the ring's start gives it through the tuners, so every run drifts by about -74 ps (tt) to -135 ps
       (ss_hot) over ten cycles. Read against a constant lock point, the whole-deck phase step differed
       from the model by 114% at tt and the ratio step by 19.4% at ss_hot.
     - serious
     - Every whole-deck run starts C1 and the zero node at the lock level and vctrl one kick below it,
       the kick being read from the charge on C1 and C2 at the end of the run that finds the lock level.
       The runs no longer drift. The phase step is still read as half the difference of the lead and lag
       runs, and the ratio step against the lock point.
     - Rows agree_phase_step and agree_ratio_step; the loop bench prints whole_drift_ps and
       whole_start_kick_mv; tests of the drift, the kick and the start voltages in tests/test_loop.py and
       tests/test_lock_figures.py.
   * - D12
     - The whole deck placed its reference without the delay of the reference's two inverters, so the
       lead and lag runs started about 24 ps short of their 40 ps offsets.
     - minor
     - The reference's lag is measured in the free run and taken off; the lead run now starts within
       1 ps of its offset.
     - tests/test_loop.py (reference lag); the loop bench logs each run's first phase error.
   * - D13
     - The model's pick at ratio 20 depended on the count that the divider model was left at, which has
       no reset: codes 5 to 7 at tt from different starts, moving the ratio-step figure by up to 9.3%.
     - serious
     - The step cases try divider start counts 0 to 19 until the logic lands on the pick that the
       calibration made, and print the start used.
     - tests/test_agreement.py runs both step cases on the committed tt table.
   * - D14
     - An in-band write of ratio 19 retrims the pump (code 8 against the code of ratio 20 at tt), while
       the transistor decks keep the codes of ratio 20, so the model and the transistors would differ by
       a gain step, not by their models.
     - serious
     - The ratio step moves the divider's input from the bench, 20 to 19 and back, with the logic at
       ratio 20. The overspeed assertion is left out while the bench forces the ratio, since the logic
       does not hold the rate then (at ff_cold the step's overshoot reached 5.104 GHz).
     - agree_ratio_step at every corner; in_band_step still covers the logic's own step.
   * - D15
     - Doubled wire loads take the detector's slope at ff_cold from 99.49 to 99.93%, 0.07% inside its
       bound of 100%.
     - minor
     - None yet; the slope moved by up to 1.3 points at ss_hot, the other rows by less (doc/supply_ripple_study.md).
     - pfd_slope at ff_cold in CI.
   * - D16
     - At the crossings the pfd deck finds no operating point at ss and -40 C (1 Tohm shunts), the slope
       reads 100.014% and the pump's window current 88.2% at ss with passives at 0.8 (Icp 27.4 uA), and
       the pump's window run does not settle at ss and -40 C and at ff with passives at 1.2. Period jitter
       read 13.3, 8.4 and 9.5 ps at ss and -40 C, ss with passives at 0.8 and ff with passives at 1.2.
     - serious
     - Open. The crossings are listed under corner_crossings until each is mended and kept as a row. The
       jitter crossings were mended with D4 and read 1.50, 1.49, 0.66 and 1.62 ps. Three attempts at the
       pump and detector at ss with passives at 0.8 found no switch and group sizing that meets both the
       window current and the slope at code 63 (doc/failures.md, Pump and bias).
     - make crossings (doc/crossings.md).
   * - D17
     - The reference spur is read while D11's drift is still being pulled in, so its pump pulses are
       larger than in a settled lock.
     - minor
     - The output's phase is read against a quadratic grid over the last eight cycles, and the spur from
       vctrl's ripple times Kvco is printed beside it. With D11 mended the spur run starts without the
       drift, and the figure no longer errs high.
     - ref_spur at ss_hot; tests with a known sideband in tests/test_lock_figures.py.
   * - F1
     - The ratio-step settling deck had no source on vdd_osc once the filter's capacitors returned to it,
       so C1 and C2 sat in series on a floating node and vctrl saw a few fF to ground.
     - blocker
     - The source on vdd_osc is part of the settling decks' transistor blocks, which both decks share.
     - tests/test_loop.py checks both settling decks; agree_ratio_step at every corner.
   * - F2
     - The whole transistor deck starts with uic, which puts 0 V on every node without an .ic, vdd_osc
       included. C1 and C2 then started at vctrl rather than vctrl less vdd, and the first step lifted
       vctrl by about 0.7 V (1.08 V at tt for 0.381 V asked), beyond the fine fit's reach. The filter
       bench's uic decks had the same start.
     - blocker
     - The whole deck and every filter bench deck put vdd_osc at vdd in their .ic.
     - tests/test_loop.py and tests/test_filter.py; the loop bench's free runs at every corner.
   * - F3
     - The real-number filter returned its capacitors to ground while the oscillator model applies
       the ring's own supply sensitivity, so a supply move at lock shifted the model's frequency 5 to 8
       times as far as the transistors'. By arithmetic, not simulation, the logic bench's 70 mV ramp left
       a lag of 0.30 to 0.48 ns in the model against 0.04 to 0.09 ns on transistors.
     - minor
     - The real-number filter returns C1 and C2 to its supply input, which the benches drive with the
       ring's supply, so a supply step moves vctrl and C1 with it. The logic bench still reads 0 failures,
       with supply_drift and supply_drop passing (logic bench on the models fitted at tt).
     - Model check of a 35 mV supply drop on vctrl and C1 in tb/tb_models.sv; logic bench cases
       supply_drift and supply_drop.
   * - F4
     - The cancellation depends on the tuning gain at the lock point. An in-band step can lock 5.0 GHz at
       a lower gain than the jitter bench's point (band 7 at ss_hot from N = 14, band 5 at tt from
       N = 16, -8.8 to -12.5 GHz/V), where the estimate is 0.51 to 1.05 and 2.8 to 5.3 ps.
     - minor
     - None needed: the estimate stays within the 1.5 of the budget and within 8 ps. In the vco bench's
       tables every band that can hold 5.0 GHz has 7.5 to 23 GHz/V there, and the sensitivity stays
       within 1.5 from about 5.3 to 24 GHz/V at all three corners.
     - jitter bench at the band the logic picks at N = 20; not run at the in-band points.
   * - D18
     - A good part reported fail. Locked at N = 15 at 0.735 V on the tt table, with the supply then down to
       0.665 V, a write of 20 lay inside the stale counts, so no search ran; band 5 no longer reached 5.0 GHz
       and the acquisition timeout set fail. The same held at ss_hot and from 12 to 16.
     - blocker
     - An in-band acquisition that does not lock within the 4 us timeout falls back to a full search, so fail
       is set only when a search fails.
     - Logic bench cases stale_counts_15_to_20 and stale_counts_12_to_16, run on both the tt and the ss_hot
       tables (tb/logic_bench.sh runs every case on both).
   * - D19
     - In-band steps left the loop under its bandwidth. The retrim read the gain from a square law through
       the two end counts, about 2x off the measured slope away from the taps (x0.66 of nominal loop gain from
       14 to 20 at tt), and the model bench judged cold starts only.
     - serious
     - A third count at the closing tap, halfway along the tap string, and the parabola through the three
       counts set both the pump code and the closing tap. The model bench judges every state the logic
       reaches: each ratio from a cold start and each step between ratios that the logic takes in band.
       The parabola still reads \|Kvco\| 19 to 38% off the table at some lock points (the curve is S-shaped), so
       the trim's nominal gain sits 5% under the loop's design point. Three further estimates from the
       same three counts (a bracketing chord with a fitted shape factor, the same at a higher nominal gain,
       a profile over the whole span) came no nearer than about 21% (doc/failures.md, Control logic), so
       the estimate's rows, gain_estimate_low and gain_estimate_high, stay in signoff/pending (D34).
     - bandwidth_min, bandwidth_max and phase_margin over cold starts and in-band steps at every corner
       (model.states_judged printed beside them); the logic bench's loop_gain_trimmed check on both tables.
   * - D20
     - The pump trim clamped: every ratio at ss_hot picked code 0 and N = 10 at ff_cold code 31, because the
       DAC spanned 0.53 to 1.42 of its code-16 current while the lock points need 0.45 to 1.17 of it.
     - serious
     - A six-bit DAC with 17 units always on: code 32 carries the former code-16 current, code 0 is 0.35 of it
       and code 63 1.63, in steps of 5.9% or less. Matched groups of 200 units at lower degeneration keep
       the current following 17 + code up to code 63 at every corner.
     - Project row trim_headroom (model.code_headroom, at least two codes from either end at every corner);
       the model bench prints the lowest and highest code picked and the clamped picks.
   * - D21
     - The detector was judged at code 16, which the trim never picked; at code 0 at ss_hot the lock point lay
       outside the pfd bench's grid, and at code 31 at ff_cold the slope was 100.96%.
     - serious
     - The pfd bench measures lock point, slope, dead zone and overlap at codes 0, 32 and 63 on a grid from
       -100 ps, and the rows take the worst code. The pump bench reads its window current at the same codes.
       The model and the loop analysis take the detector table at the picked code, interpolated in code
       between the three measured tables after aligning their zero crossings.
     - pfd_slope and pfd_overlap at three codes at every corner and at the crossing rows;
       window_current_min_pct at three codes; tests of the interpolation in tests/test_analysis.py and a
       model check in tb/tb_models.sv.
   * - D22
     - Benches shared results: the model and loop benches read one block calibration a corner and the pfd
       bench's detector decks through a pickled result under a lock.
     - serious
     - The sharing is removed. The model and loop benches each measure the blocks in their own folders, and
       the calibration runs its own detector decks, without the held cycles and the points inside +-10 ps.
     - No bench reads a file that another wrote; CI time in the README's run table.
   * - D23
     - The agreement figure could not see a gain error: a model gain of x0.7 or x1.3 read only 18.0% and 13.7%
       against the 20% limit.
     - minor
     - The loop bench prints beside each agreement figure the loop gain that best fits the transistor
       response, as a ratio to the model's (loop.phase_step_gain_ratio, loop.ratio_step_gain_ratio).
     - Known-answer tests in tests/test_agreement.py: the fit returns 0.7 and 1.3 within 0.02 on third-order
       step responses at those gains.
   * - D24
     - The lock detector's count of edges gained or lost never decayed, so two isolated slips however far
       apart dropped lock and stopped clk_out for a search.
     - minor
     - The count forgets an isolated slip after 256 good windows.
     - Logic bench cases slips_far_apart (lock kept) and slips_close_together (lock dropped).
   * - D25
     - The pfd deck found no operating point at ss and -40 C, and a failure note said the detector had none.
     - minor
     - Every pfd deck starts from the solution of the same deck with 10 Gohm shunts, given as .nodeset lines;
       the failure note is corrected.
     - pfd at ss and -40 C in make crossings (doc/crossings.md).
   * - D26
     - The ring's part near DC takes each stage node's total noise as one source, so the flicker of a stage's
       PMOS and NMOS, each noisy where the node's impulse sensitivity has the other sign, cancels where
       independent devices add. On this ring it moves the 1 MHz figure by under 1 dB.
     - minor
     - The .noise runs report every ring device at each stage node, and the part near DC is the sum over
       devices of mean(h x sqrt(S_device))^2; the white part is unchanged. On this ring it moved the tt
       figure by 0.05 dB.
     - Known-answer test in tests/test_ring_noise.py (two devices of opposite ISF sign give the sum of their
       squares); the noise bench prints the ring's flicker corner at every corner.
   * - D27
     - The 24 kicks sit on the nominal period, so a ring running off it leaves unchecked gaps in the impulse
       sensitivity (at tt the largest gap is 0.046 of a cycle against a spacing of 0.042).
     - minor
     - A short run measures the ring's period first, the kicks are placed on it, and the bench fails when
       the largest circular gap between kick phases exceeds two kick spacings.
     - Unit test of the gap check (fails on a thinned set of phases and on kicks placed 1% off); the noise
       bench prints the measured frequency and the largest gap.
   * - D28
     - The tuners' channel noise is counted wholly into the stage nodes; most of it circulates through the
       tuner's own capacitor, so the ring's term is pessimistic by several dB.
     - serious
     - The tuning nodes c1 to c3 are kicked too, and each tuner's noise is weighted by (h_n - h_c)^2. At tt
       the free ring moved from -89.1 to -93.5 dBc/Hz at 1 MHz and the ring's share of the variance from
       20.0% to 8.3%.
     - Unit tests of the weighting (equal ISFs give nothing, h_c = 0 gives h_n^2 S); the noise bench prints
       the ring's share by device group at every corner (random_jitter_corners).
   * - D29
     - The benches write each corner's own tap span into the span register, which firmware cannot know, and
       the register resets to 250 mV; firmware's one value sets Icp 5% low to 21% high.
     - serious
     - The span field resets to 221 mV, the span between the end taps at 0.70 V, and neither the benches nor
       the driver write another value. The trim then holds (code + base) x |Kvco| x vdd / N, so the loop
       gain follows the DAC unit current over vdd, as the register description states.
     - Model bench at every corner with the span field at its reset value, which equals the datasheet's
       tt tap span (487 - 266 mV). The logic bench's loop_gain_trimmed check judges the same product.
   * - D30
     - The analog top has no divider output for the control logic.
     - serious
     - div_out is driven from div through a two-stage buffer of its own (div_buffer) with 5 fins of gate on
       div, loaded in the benches by 50 um of M4 and an INVx1 for the logic's clock input.
     - Divider bench (ratios, and the edges at the detector's input and at the logic) and the loop bench's
       whole deck with the pin loaded; divider_ratios, lock and static phase error at every corner.
   * - D31
     - After a supply fall from 0.735 to 0.665 V an in-band step on stale counts can raise lock on a band
       that cannot reach the target, or wait the 4 us lock timeout before it searches (relock up to 4.98 us).
     - blocker
     - A write in band first counts the band again at the end the step approaches and steps only if the
       target still lies an eighth of the counted range inside; otherwise it searches. An acquisition after
       a step that counts seven windows on the wrong side of the target searches without waiting for the
       timeout.
     - Logic bench cases drifted_step_15_to_20, drifted_step_12_to_16 and drifted_step_10_to_12 on the tt and
       ss_hot tables: lock rises once, fail clear, relock 0.66 to 0.98 us after the write.
   * - D32
     - After a supply move a step in band trimmed on one fresh count and two stale ones (the closing tap and
       the far end): on the tt table the plain loop gain came to x0.65 (13 to 14 after 0.665 to 0.735 V),
       x0.60 (18 to 19) and x1.62 (15 to 16 after 0.735 to 0.665 V), against x0.67 to x1.6.
     - serious
     - A step whose fresh count at the end it approaches lies more than one count from the kept one searches
       at once, so after a move the loop ends where a cold start at the new supply ends. Counting the closing
       tap and the far end again was tried first and left ss_hot at 4.88 MHz (doc/failures.md).
     - Logic bench cases drifted_gain_13_to_14, drifted_gain_15_to_16 and drifted_gain_18_to_19, each with
       the supply up and down at 1 mV/us, on the tt and ss_hot tables, judged on Icp x Kvco / N against
       nominal: x0.84 to x1.29 (tt) and x0.89 to x1.43 (ss_hot), relock 0.82 to 1.14 us, fail clear. The
       model bench's sweep holds every write after a move over the whole supply range both ways, printed
       as moved_* figures beside the corner's own, which rows judge since D34.
   * - D33
     - The pump's master current has no vdd term, so the loop gain goes as 1/vdd (x0.95 at 0.735 V and
       x1.05 at 0.665 V), which the three corners never pair with the slow process.
     - serious
     - The bias takes 0.444 of vdd from a string of the filter's resistor class and a five-transistor
       amplifier forces it across the reference resistor, so Icp follows vdd as the taps do and Icp x R
       still tracks the filter resistor. Icp at code 32 stays 20.26 uA at tt. The logic bench's models
       scale the pump with vdd, and its gain checks judge the plain loop gain.
     - pump.icp_vdd_tracking_pct (row pump_vdd_tracking, at most 2%) at every corner, from the bench's own
       decks at 0.665 and 0.735 V: 0.98% at tt, 1.01% at ss_hot and 1.09% at ff_cold, against 8.28% with
       the old bias. Logic bench gain checks, plain loop gain x0.86 to x1.39 in the drifted-gain cases.
   * - D34
     - The bandwidth falls under 6 MHz inside the operating range: ss devices at 125 C and 0.735 V read
       5.25 MHz on in-band steps, from the trim's gain estimate and D33's supply factor.
     - blocker
     - With D33, the loop gain no longer moves with vdd. A step in band closes only with its target in the
       middle half of the counted range, where the parabola holds, or else searches; the bandwidth floor at
       0.735 V rose from 5.25 to 6.60 MHz. The gain estimate itself stays over its budget (42% under to 26%
       over): three other measurements studied on the fitted tables came no nearer than 14%, and none was
       built (make gain-study).
     - The model_crossing bench at ss_hot with 0.735 V and at ff_cold with 0.665 V: bandwidth 6 to 15 MHz,
       margin 50 degrees and relock 2 us each way (rows *_ss_high_supply and *_ff_low_supply). Rows
       moved_bandwidth_min, moved_bandwidth_max and moved_phase_margin judge the writes after a supply move
       at every corner. The project's 7 to 13 MHz and 55 degrees at every corner and crossing, and the gain
       estimate within 10%, are rows too; those not met stand in signoff/pending with their attempts.
   * - D35
     - The pump's mismatch spread is sigma 3.07% over seeds 1 to 50 at tt against the 2% budget, with four
       seeds over 5%.
     - serious
     - Not yet repaired.
     - pump_mismatch_seeds in signoff/pending (make seeds).
   * - D36
     - CI over its budget: the review's clean-clone run of the integration repairs took 84.9 minutes and 621
       CPU minutes on 8 cores (ours at 15e31cb 66.2 minutes and 490), against 60 minutes and 400 CPU minutes.
     - serious
     - Faults aimed at their shortest runs (the flow stops after floorplan on a hopeless slack, the reversed
       bias is caught by the pump's DAC-law row, the detector's fault by the one crossing run), the noise
       bench and the loop bench at ss_hot and ff_cold measuring only the bands their picks at 5.0 GHz read,
       edge kicks every 7.5 ps and ring kicks at 16 phases, the detector's codes and the logic bench's
       tables side by side, and a failing bench that kills its live runs. Two cuts that moved figures were
       dropped (doc/runtime.md).
     - The clean-clone run at 9ec24d4: 46.0 minutes and 340 CPU minutes, each bench's wall and CPU minutes
       by corner in doc/runtime.md, with what 240 CPU minutes would take.
   * - D37
     - The pump bench's enable deck stops with "timestep too small" at tt with vdd 0.665 V, so
       pump_compliance has no value there.
     - minor
     - A start from a solved operating point passed at tt but the deck then stopped the same way at ff
       devices, -40 C and 0.665 V, and so did reltol 1e-4. The deck now takes 10 ps steps, which pass at
       every point run; the cause inside the solver is not isolated (doc/failures.md).
     - Row pump_compliance_supply_ends: the pump bench at tt with vdd 0.665 and 0.735 V, 97.59% and 96.12%
       of the mid-rail current.
   * - D38
     - At ss_hot, lock states from cold starts and steps in band read up to 85.9 ps of static phase error.
     - serious
     - Idle held nearer out; idle 300 fF, source node 10 fF.
     - static_phase_error_states rows at every corner and supply crossing.
