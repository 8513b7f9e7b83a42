Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and worked from the
specification and the plan alone. Findings R1 to R9 came from the first reading and S1 to S5 from a
second one. Each row keeps the failing case, its severity, the fix or the reason for none, and the test or
run that covers it. Where that test belongs to a part that is not built yet, the row says so and the part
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
     - The filter and bias carry these values. model.bw_* and the known-answer test of the bandwidth
       function come with the model (pending).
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
     - The filter carries the three taps (its experiment figures are in doc/failures.md). The fail rules
       and logic.low_supply_fail_bit come with the logic (pending).
   * - R6
     - A fixed per-band code cannot hold the gain, because |Kvco|/f moves by the tuning ratio across a band
       and the tuner onset moves with the corner.
     - serious
     - The trim is a measurement: the chosen band is counted at both end taps and icp_code holds
       Icp x |Kvco| / N constant.
     - Logic and model benches (pending). The loop bench prints the fitted gain at lock at each corner.
   * - R7
     - 32-cycle counts and a nearest-band search break the 2 us relock, and the count was compared with N.
     - serious
     - 16 reference cycles with the divider at 8 (target 2N), band 8 counted once to predict the band.
     - Relock rows and the logic bench (pending).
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
     - doc/runtime.md; the loop bench prints its time per point. The planted model fault (gain 30% off)
       comes with the model (pending).
   * - S1
     - During a band search the ring can run at up to 10 GHz, and the buffer had no enable, so the core
       would see twice its maximum clock for at least one count.
     - serious
     - The buffer has a glitch-free gate (en latched while the clock is low). The logic must stop clk_out
       before it changes band or preset and restart it after lock.
     - The gate is in spice/buffer.sp. The logic-bench assertion is pending with the logic.
   * - S2
     - A supply that drifts within its range after lock takes the loop out of its band, and only a ratio
       write or a loss of reference restarts the search.
     - serious
     - Loss of lock must restart the search, with the fail timer running again.
     - Logic bench case moving the supply from 0.735 to 0.665 V after lock (pending with the logic).
   * - S3
     - With band 8's top at 4.97 GHz and N = 20, the count reads 40, fail stays clear and four matching
       windows set lock on an unlocked loop.
     - serious
     - Fail is set when band 8's fast-end count is 2N or less (42 counts at N = 20 for a good part).
     - Logic bench with band 8 at 4.97 GHz (pending with the logic).
   * - S4
     - A 10 ps dead zone lets the ring's phase wander over +-10 ps inside the noise band, 5.8 ps rms against
       5 ps, while the linear estimate assumes full detector gain.
     - serious
     - Use the measured charge against phase error, averaged over the jitter at the lock point, as the
       detector gain in the noise and bandwidth figures.
     - The pfd deck prints the charge at every phase error. The noise and bandwidth figures that must use
       it are pending.
   * - S5
     - pump_en reached no circuit, so the pump moved the preset vctrl during every count.
     - serious
     - The pump has a pump_en port that holds both switches off.
     - The pump bench prints the output current with pump_en low and DN or UP high, and its release.
