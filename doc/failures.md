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
- **ss_hot does not settle in 80 reference cycles.** Symptom: phase error 420 ps with 111 ps of spread over
  the last ten cycles. Cause: the closing tap sits 44 mV from band 8's lock point at ss_hot (16% in
  frequency), and after the cycle slips the error decays with the zero's time constant (R C1, about 140 ns
  at ss_hot), so it needs about 800 ns. Fix: open. A longer run costs about 30 minutes a corner; the
  closing tap should move towards the lock point of the chosen band, which the calibration can set. Run:
  loop at ss_hot.

BLOCK_NOTES
