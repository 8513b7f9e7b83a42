# Run time of the transistor jobs

The cost of a time point was measured on the two transistor decks of the loop bench at tt, with the
pump's full count of unit instances (about 100 in each of its four groups). The figures come from
ngspice's own statistics (`rusage`) in the loop bench run `signoff sim signoff/isslo.toml loop --corner tt`
(schematic, every block as transistors), printed as `settling_ms_per_point`, `whole_ms_per_point` and the
points per nanosecond beside them. The machine was running five other single-thread jobs at the time, so
the figures are about 1.5 times those of an idle machine.

| Deck | Devices evaluated | Points per ns | ms per point | CPU per simulated ns |
|---|---|---|---|---|
| settling run: transistor PFD, pump, bias and filter, fitted oscillator and divider | about 600 | 103 | 15.8 | 1.6 s |
| whole deck: every block as transistors, ring at 5.0 GHz | about 1000 | 254 | 38.9 | 9.9 s |

Matrix loading takes over 90% of the time, so the KLU solver gave nothing (43 s against 35 s for the same
4 ns of the whole deck). The settling run's step is capped at 10 ps and the whole deck's at 4 ps. The
detector stalls ngspice with "timestep too small" at a 20 ps cap, and the ring needs 50 steps a cycle.

## Extrapolated jobs

| Job | Simulated time | CPU at the rates above | Fits 30 min a corner |
|---|---|---|---|
| whole transistor loop from preset codes with a phase error | about 400 ns (the settling run locks after 192 ns at tt) | 66 min | no |
| settling run with fitted oscillator and divider | 340 ns | 9 min | yes |
| whole deck started in lock, free run and ten reference cycles, twice | 24 ns + 2 x 62 ns | 4 + 2 x 10 min | yes, with the two runs side by side |
| phase-step response on the whole deck, 60 reference cycles after the step | about 260 ns | 43 min | no |
| ratio-step response on the whole deck, 60 reference cycles after the step | about 260 ns | 43 min | no |

The whole loop from preset would take over 30 minutes a corner, so lock is shown by the two runs that the
specification allows in its place. The loop bench runs the settling run beside the whole-deck runs, three
single-thread ngspice jobs at most, and took 20.6 minutes of wall time at tt. The two step responses will
need the same treatment when the model lands: their window shrinks to the 60 reference cycles after the
step on the fitted settling deck, with the whole deck kept for the ten cycles after the step.

## Loop bench with calibration

The loop bench now calibrates first, as the model bench does (blocks measured, the logic's sweep on the
fitted models), and then runs the settling run from the band, code and tap that the logic picked, beside
the two whole-deck runs. The settling run pauses every five reference cycles from the 40th after release
and goes on only until ten consecutive cycles lie within 10 ps, with a cap of 250 cycles. The figures
below come from loop runs at each corner with the picks made in the loop script itself, before the
calibration was joined to it, on a machine running 10 to 13 other single-thread jobs.

| Corner | Settling run | Points per ns | ms per point | Cycles to settle | Wall time |
|---|---|---|---|---|---|
| tt | transistor detector, pump, bias and filter, fitted oscillator and divider | 104 | 41 | 59 | 20.8 min |
| ss_hot | the same | 104 | 40 | 151 | 47.7 min |
| ff_cold | the same, at a 5 ps step after a stall at 10 ps | 204 | 29 | 65 | 30.5 min |

The whole deck costs 86 ms a point (254 points a ns) on the same machine. At ss_hot the settling run is
over the 30 minutes that the specification allows a transistor run, because the nearest tap lies 43 mV
from band 8's lock point there (doc/failures.md).


## Sign-off run with shared calibration (since removed)

A whole `.ci/run` on a clean clone took 68.5 minutes on 8 cores and 492 CPU minutes, and a second one, of
a commit that differs only in the settling run's cap, 80.9 minutes and 576 CPU minutes with the same
figures, so the machine's speed varied by about 15% between them. The table is from the first. The model
and loop benches now share one block calibration a corner, which also reads the pfd bench's decks
instead of running them again; every bench but those two and the pfd bench runs under nice. With every
job started at once, the settling runs shared the cores with the rest, at 40, 24.7 and 22.6 ms a point
(tt, ss_hot, and ff_cold at a 5 ps step), against 16 ms on an idle machine.

| Corner | Cycles to settle | Static phase error | Settling run | Loop bench, wall |
|---|---|---|---|---|
| tt | 120 | 61.4 ps | 34.6 min | 47.6 min |
| ss_hot | 280 | 67.8 ps | 48.9 min | 61.7 min |
| ff_cold | 120, at 5 ps | 56.0 ps | 37.8 min | 58.7 min |

The settled rule asks for the window's mean to lie within 2.5 ps of the ten cycles before it (now of each
of the two tens before it) and for
vctrl to be still (README), so the runs are longer than the ten-cycle spread alone allowed: ss_hot runs
280 cycles (the cap was 300 in that run and is now 350), because the fast-end tap that the logic picks there lies 61 mV from the lock
point and the R C1 tail takes about 30 cycles to fall by e.

## Merged parallel units

The pump and bias match their groups with unit devices, up to 100 of them on the same four nets, so that
the mismatch rows draw an offset for every unit. A deck without mismatch gains nothing from them, so
every deck now includes the signed-off netlist with each such group merged into its first device, with m
set to the count (model/spice.py). The kit's BSIM-CMG model scales exactly by m: four units and one unit of
m = 4 draw the same current through a transient to one part in a million (tests/test_spice.py), and the
pfd bench at tt gives the same charges within 0.02 aF and the same lock point within 0.001 ps either way.
The loop's netlist falls from 984 devices to 455 and the settling deck from about 760 to 230. The pump
bench's mismatch runs build their own cells from the signed-off netlist, with an offset on each unit, so
they are never merged. The loop bench also leaves the model figures, and the pump runs at the picked
codes that they need, to the model bench.

Runs of the loop, model and pfd benches together, `signoff sim signoff/isslo.toml loop model pfd --corner C
-j 3`, with four to eight other single-thread jobs on the machine, and the pump as it was before its level
correction:

| Corner | Netlist | CPU minutes | Wall minutes | Settling run | Static phase error |
|---|---|---|---|---|---|
| tt | units | 117 | 43.7 | 33.5 min | 61.38 ps |
| tt | merged | 48 | 21.5 | 7.5 min | 61.36 ps |
| ss_hot | merged | 52 | 22.1 | 16.1 min | 67.83 ps |
| ff_cold | merged | 61 | 25.8 | 13.9 min, at 5 ps | 56.03 ps |

The last whole `.ci/run` on a clean clone, with the merge and the pump's level correction, took 46.6
minutes and 328 CPU minutes, against 68.5 minutes and 492 CPU minutes in the first run of the section
above. Its loop bench ran 26.4, 27.4 and 27.9 minutes (tt, ss_hot, ff_cold), and the jitter bench, under
nice, was the last job to finish at 42.6 minutes.

Two other cuts were tried and dropped. The divider's ratio decks at 25 steps a cycle stalled with
"timestep too small" in the first ratio. Scaling the slow bands' slow ends from band 8 in the vco bench
saved 3.4 of 25.6 CPU minutes at ss_hot and put band 2's slow end at 0.80 GHz against 0.60 GHz measured.

## Doubled wire loads and the loop's own figures

From the layout step on, every bench runs at wire_scale 2, and the loop bench adds the runs of the
reference spur (ss_hot), the power at 5.0 and 2.5 GHz (tt) and the phase and ratio steps (every corner).
The phase step on the settling deck continues the settling session for 60 cycles, the ratio step runs a
second settling deck from N = 19, and the whole deck adds a free run and a ten-cycle run at N = 19, one at
the lock point at ss_hot and a free and a locked run at N = 10 at tt, never more than three ngspice runs at
a time. In the clean-clone run of that commit these runs took 33.5, 28.5 and 30.1 CPU minutes (tt, ss_hot,
ff_cold), the loop bench 34.3, 35.7 and 40.5 minutes of wall time, and the whole `.ci/run` 51.9 minutes and
370 CPU minutes, with the jitter bench, under nice, last at 47.8 minutes.

## Benches without shared steps

Every bench now simulates all that it prints in its own folder. The model and loop benches each run the
whole calibration, detector decks included, and no bench reads a file that another wrote, so the sharing
of the section above is gone and the model and pfd benches run under nice like the rest. Two cuts win
back part of the time without moving a figure:

- The calibration's detector decks leave out the pfd bench's held cycles and its points inside +-10 ps,
  where the charge is flat (-0.809 fC at every point from -10 to 10 ps at tt). The three decks simulate
  26.3 ns in place of 42.8 ns at the fixed 1 ps step, but each still solves its operating point, so they
  cost 60.5 s of CPU in place of 77.7 s at tt (the decks of both runs below, run again one at a time on a
  machine with five other jobs).
- The whole deck's ring fit at N = 10 starts from the control offset that the fit at N = 20 found, as the
  ratio step's fit at N = 19 already did. At tt the two offsets are -2.5 mV (band 7) and -2.6 mV (band 3),
  so the first free run at N = 10 lands within 1058 ppm and the second free run (6085 points, about 1.3
  CPU minutes) is saved.

Each bench alone at tt, schematic, `signoff sim signoff/isslo.toml BENCH --corner tt`, with 5 to 10 other
single-thread jobs on the 8 cores. CPU is that of every process that the bench started (`/usr/bin/time`),
so it includes the calibration.

| Bench | Commit | Wall minutes | CPU minutes | Note |
|---|---|---|---|---|
| model | 627669e, shared steps in place | 1.7 | 4.7 | measured its own blocks, since it ran alone |
| model | 3542031 | 2.7 | 4.9 | under nice |
| loop | 627669e, shared steps in place | 12.3 | 26.2 | five whole-deck free runs; loop_cpu_min 21.3 |
| loop | 3542031 | 11.6 | 27.0 | four whole-deck free runs; loop_cpu_min 22.4 |
| model, bias_code_reversed fault | 3542031 with the patch | 2.0 | 4.6 | bandwidth_max 17.49 MHz, missed |
| model | d6064b9 | 2.0 | 4.9 | under nice |
| loop | d6064b9 | 11.8 | 27.9 | with the gain fit; loop_cpu_min 22.8 |

The figures of the loop runs agree to the last digit printed. CPU time per point rose by up to 13% between
them with the machine's load (whole deck 13.1 against 14.8 ms per point in the same free run), which hides
the cuts in the totals. The loop bench's own cost is dominated by runs that the cuts do not touch: the
settling run and its phase step (3.3 min), the lead and lag runs (about 3.3 min each), the ratio steps on
both decks (1.9 and 3.1 min) and the run locked at N = 10 (1.6 min). None of them is shortened, since the
specification sets the ten cycles of the whole-deck runs and the settled rule sets the settling run's
length.

The gain fit beside the agreement figures runs the logic bench's step case about 25 times a response, four
responses a corner, at about 0.35 s each, so it adds under a minute of CPU a corner.

### Projected sign-off run

The last clean-clone run with shared steps (commit 129c721, README) took 26.8 minutes and 191 CPU minutes,
with one calibration a corner for both benches. The changes add, by estimate from the runs above:

| Change | CPU minutes |
|---|---|
| the loop bench's own calibration, three corners (ff_cold took 1.7 times as long as tt in the last run) | +18 |
| the bias_code_reversed fault, the model bench at three corners | +18 |
| the detector at codes 0, 32 and 63: two more codes in each of the nine calibrations and in the pfd bench's four runs | +28 |
| the calibration's shorter detector decks, three codes in nine calibrations | -8 |
| one free run fewer at N = 10, tt | -1 |

That is about 246 CPU minutes, or about 35 minutes of wall time for the spec rows at the last run's rate.
The fault's three model benches run after the rows, 2 to 6 minutes each, so the whole run should take 37
to 53 minutes on 8 cores, under the 60 minutes aimed at. This is an estimate: no whole run was made.

## Clean-clone run with the noise bench at every corner

Each bench now writes its wall, user and system seconds to run_time.txt in its run folder
(`/usr/bin/time` around its command in signoff/isslo.toml), so a sign-off run gives the cost of every job.
The table is from the clean-clone `.ci/run` at commit 15e31cb, read from those files: wall minutes, then
CPU minutes (user and system), with every job sharing the 8 cores.

| Bench | tt | ss_hot | ff_cold | CPU, all corners |
|---|---|---|---|---|
| loop | 32.9, 34.9 | 38.7, 40.7 | 39.6, 41.0 | 116.6 |
| noise | 32.3, 28.5 | 27.8, 28.0 | 17.4, 28.9 | 85.4 |
| flow (no corner, eight threads) | 29.9, 45.1 | | | 45.1 |
| model | 45.1, 9.5 | 45.5, 10.3 | 46.9, 11.2 | 31.0 |
| vco | 45.3, 8.1 | 47.4, 12.2 | 45.9, 8.8 | 29.1 |
| pfd, with the crossing (7.8, 5.7) | 41.6, 5.5 | 42.2, 5.7 | 41.3, 5.5 | 22.4 |
| divider | 43.1, 6.9 | 42.6, 6.4 | 43.4, 7.1 | 20.4 |
| jitter | 48.0, 6.7 | 48.3, 6.6 | 47.8, 6.6 | 19.9 |
| pump, with seed 1 and the crossing | 38.6, 1.9 | 38.5, 1.9 | 39.0, 1.9 | 9.0 |
| filter | 5.3, 0.6 | 5.1, 0.6 | 4.4, 0.6 | 1.8 |
| logic, bringup (no corner) | 9.6, 0.5; 2.6, 0.2 | | | 0.7 |
| rows, 50.3 minutes of wall | | | | 381.2 |
| faults: flow | 14.3, 48.6 | | | 48.6 |
| faults: model (bias_code_reversed) | 13.2, 10.7 | 13.3, 11.4 | 14.3, 12.1 | 34.2 |
| faults: pfd (pfd_xnor_gating) | 10.8, 6.8 | 10.9, 6.9 | 10.8, 6.8 | 20.5 |
| faults: logic, bringup | 6.6, 2.4; 0.4, 0.2 | | | 2.6 |
| faults, 14.4 minutes of wall | | | | 105.8 |
| whole `.ci/run`, 66.2 minutes of wall | | | | 490.2 |

That run was over the 60 minutes aimed at and the 400 CPU minutes of the budget. The rows are bound by CPU
(381 CPU minutes over 50.3 minutes is 7.6 cores), so their wall time follows their CPU time, and the niced
benches, which need 2 to 12 CPU minutes each, finish last because they wait for the loop, noise and flow
benches. The run of commit 8244ac4, which differs only in the flow's OpenMP waiting, took 64.6 minutes
and 477 CPU minutes with the same figures: the flow's rows run fell from 52.8 to 45.1 CPU minutes and its
fault run rose from 43.7 to 48.6, so the machine's speed hides the 7 CPU minutes that three flows side by
side showed (global placement 86 against 505 s). The three calibrations a corner (loop, model and noise
benches) and the loop bench's whole-deck runs are the largest costs. A total of 240 CPU minutes, what a
2-core machine runs within CI's 120 minutes, would need about half of every bench's cost taken out: the
loop and noise benches alone are 202 CPU minutes, and the flow and its fault 94.

## Flow stopped after floorplan

The flow now runs in two parts. `flow/run.sh` makes the floorplan target first, and `flow/figures.py
--floorplan` then reads the worst setup slack of the floorplan report (2_floorplan_final.rpt), the clock
periods of the SDC that the flow wrote after floorplan (2_floorplan.sdc) and the timer's time unit from the
stage's metrics. A slack below minus twice the period of the fastest clock means that the slowest path takes
over three periods. That is a constraint or logic error that no placement or routing recovers, so the run
stops there. Otherwise make goes on from placement with the same targets as before.

- On a stop the script prints a comment line and the floorplan's slack as setup_slack_ns, and exits with 0.
  A non-zero exit would make the sign-off count the bench as unable to run, and the fault that is aimed at
  flow_setup_slack would then not count as caught. With the figure printed, the row is missed and the flow's
  other rows are not measured, so a stopped flow never passes.
- A missing or unparsed report, SDC or metrics file ends the run with an error.
- The flow_period_in_ns fault reads -494.48 ps at floorplan against a 0.8 ps clk_div and stops. It took 1.9
  minutes and 1.8 CPU minutes by hand on 4 cores, against 14.3 minutes and 48.6 CPU minutes for the whole
  flow in the clean-clone run above. `signoff sim signoff/isslo.toml flow` on the patched copy reports
  flow_setup_slack missed at -0.49448 ns.
- The design reads +304.71 ps at floorplan against 800 ps for clk_div and goes on. Its run on 4 cores gave
  the figures of the clean-clone run to the last digit (setup slack 0.2782 ns, hold slack 0.0196 ns, no
  routing violation, 16566 cells, 1728.88 um2) in 20.0 minutes and 40.2 CPU minutes, with
  a load average of 8 to 29 on the machine.

## Sign-off run within its budget

The clean-clone `.ci/run` now takes 46.0 minutes and 340 CPU minutes on 8 cores (commit 9ec24d4), against
66.2 minutes and 490 CPU minutes at 15e31cb. No row or fault was dropped and no limit changed. The cuts
were each measured by one bench at one corner before the run:

- Faults aimed at short runs. The flow's fault stops after floorplan (section above). The reversed-bias
  fault is caught by the pump bench's DAC-law row, pump_dac_law (Icp at the measured codes against Icp at
  code 32 scaled by 17 + code, within 10%), which reads 327.8% with the patch at tt, in three pump runs of
  about 1.6 CPU minutes where it took three model benches (34.2). The detector's fault is judged by
  pfd_overlap_crossing, one pfd run at the crossing (36.2 ps of overlap with the patch), in place of
  pfd_overlap at three corners (20.5).
- Fewer bands. The noise bench, and the loop bench at ss_hot and ff_cold, read the loop at 5.0 GHz alone,
  so their calibration measures band 8, the band that holds 5.0 GHz and that band's neighbours, and scales
  the rest from band 8. The logic's pick at 20 is then the whole table's at every corner (band 7, code 23
  at tt; band 8, code 18 at ss_hot; band 5, code 35 at ff_cold; vctrl the same to 0.1 mV), and the loop
  bench at ss_hot and ff_cold printed the figures of the 15e31cb run to the last digit.
- Shorter noise runs. The edge estimate kicks every 7.5 ps in place of 4 ps (3.9 in place of 7.1 CPU
  minutes at tt; the two edges 1.4 and 2.2% higher; random jitter unchanged), and the ring's kicks and
  snapshots fall from 24 to 16 phases a cycle (6.7 in place of 9.4 CPU minutes; the free-running ring at
  -93.64 in place of -93.48 dBc/Hz at 1 MHz, random jitter 1.968 in place of 1.971 ps at tt, 3.323 in
  place of 3.329 at ss_hot and 1.131 in place of 1.132 at ff_cold).
- Only the model bench runs the logic sweep's writes after a supply move (about 55 s more of the logic
  bench), since the other benches read their picks at the corner's supply.
- Wall time alone: the detector's three codes run side by side in the pfd bench and in each calibration,
  and the logic bench runs its two tables side by side.
- A failure that leaves a bench's pool kills that bench's live ngspice runs and refuses new ones
  (model/spice.py), so that no run goes on only for its bench to fail once it ends.

Two cuts moved figures and were dropped:

- The calibration's detector table every 10 ps in the lock region, in place of 5 ps, would have saved
  about 10 CPU minutes over the nine calibrations, but the model bench's bandwidth moved from 6.567 to
  12.48 MHz to 6.266 to 11.81 MHz at ss_hot (6.796 to 10.48 against 6.752 to 10.37 MHz at tt).
- The jitter bench over 50 cycles, two periods of the ripple, in place of 100 read period_pp 9 to 10%
  lower (1.714 against 1.880 ps at tt, 2.428 against 2.697 at ss_hot), so the shorter window misses part
  of the slow movement.

The table is from the clean-clone `.ci/run` at commit 9ec24d4, read from the run_time.txt files: wall
minutes, then CPU minutes (user and system), with every job sharing the 8 cores. The run of 0843297 before
it, whose code differs only in the testbench's and the benches' shared helpers, printed the same values
and took 44.8 minutes and 332 CPU minutes.

| Bench | tt | ss_hot | ff_cold | CPU, all corners |
|---|---|---|---|---|
| loop | 30.8, 31.4 | 35.6, 33.9 | 35.2, 34.4 | 99.6 |
| noise | 21.2, 18.1 | 20.2, 17.5 | 21.2, 19.4 | 55.1 |
| flow (no corner, eight threads) | 26.1, 43.0 | | | 43.0 |
| model | 40.1, 10.2 | 40.2, 10.7 | 41.4, 11.9 | 32.8 |
| vco | 38.8, 7.3 | 40.3, 10.6 | 39.2, 7.9 | 25.7 |
| pfd, with the crossing (8.5, 5.0) | 14.6, 5.2 | 15.4, 5.3 | 14.5, 5.1 | 20.7 |
| divider | 37.8, 6.1 | 37.4, 5.7 | 37.8, 6.2 | 18.0 |
| jitter | 40.6, 5.6 | 40.9, 5.5 | 40.5, 5.5 | 16.6 |
| pump, with seed 1 and the crossing | 35.8, 1.7 | 35.7, 1.7 | 36.0, 1.7 | 7.8 |
| filter | 12.9, 0.5 | 12.3, 0.5 | 8.9, 0.5 | 1.6 |
| logic, bringup (no corner) | 12.0, 1.0; 3.2, 0.2 | | | 1.2 |
| rows, 41.4 minutes of wall | | | | 322.1 |
| faults: pump (bias_code_reversed) | 1.9, 1.4 | 1.9, 1.4 | 2.0, 1.4 | 4.3 |
| faults: pfd at the crossing (pfd_xnor_gating) | | | 1.2, 5.3 | 5.3 |
| faults: logic, bringup | 2.3, 2.6; 0.3, 0.2 | | | 2.8 |
| faults: flow, stopped after floorplan | 1.8, 1.9 | | | 1.9 |
| faults, 2.4 minutes of wall | | | | 14.3 |
| whole `.ci/run`, 46.0 minutes of wall | | | | 339.8 |

The rows are still bound by CPU (322.1 CPU minutes over 41.4 minutes is 7.8 cores). The loop bench at tt,
whose decks did not change, took 31.4 against 34.9 CPU minutes at 15e31cb with the same figures to the last
digit, so the machine's speed moves a bench's cost by about 10% from one run to the next. The rest of the total, 3.4
CPU minutes, is the packages, the unit tests and the logic build.

Toward 240 CPU minutes, what 2 cores run within CI's 120 minutes, the run needs about 100 CPU minutes
less. We know of no set of cuts that gets there without moving a figure. The candidates, with what each
would take:

- The loop bench's whole-deck runs (about two thirds of its 99 CPU minutes). Each locked run repeats the
  free run's first 18 ns, about a third of its length. ngspice keeps no transient state to restart from,
  and an .ic restart drops the devices' internal nodes, so the saving, about 15 to 20 CPU minutes, needs a
  restart shown to give the same lead, lag and step figures.
- The detector decks of the nine calibrations (about 3.5 CPU minutes each). The picks at 20 that the loop
  and noise benches read do not depend on the detector's tables, so those six calibrations could measure
  the table at the picked code alone, after a sweep on a stated linear detector, for about 14 CPU minutes.
- The flow (42 CPU minutes, 29 of them in detailed routing). A control logic of fewer than its 16,774
  cells (602 of them tie cells) would route in less; no smaller logic has been tried.
- The vco bench's bands 1 and 2 at the window's ends and middle alone, about 2 CPU minutes.

Together these come to about 300 CPU minutes. The rest would have to come from the calibrations that the
model, loop and noise benches each run (about 55 CPU minutes over nine), which the rule that benches share
no results keeps.

## Sign-off run with the supply crossings

The clean-clone `.ci/run` at commit b447509 took 67.3 minutes and 503 CPU minutes on 8 cores (29,882 s user
and 286 s system), over the 60 minutes and 400 CPU minutes of the budget. It adds the model bench at the
two supply crossings (model_crossing, 23.4 CPU minutes) and the pump bench at tt with vdd 0.665 and 0.735 V
(5.1), and the pump bench's own decks grew from 1.7 to 2.7 CPU minutes a corner with the Icp-over-vdd
figure and the enable deck's 10 ps steps. No cut pays for these yet.

The machine ran slower on the day of this run. Run alone after it, the vco bench at tt took 497.8 s of CPU
and the jitter bench at tt 380.7 s, against 399.6 and 295.9 s for the same decks in the last session's
runs of five benches at once (build/mv_vco, build/mv_jitter), so identical work cost 25 to 29% more. The
benches that did not change read 24 to 38% above the 9ec24d4 table (vco 34.5 against 25.7, divider 24.9
against 18.0, jitter 21.9 against 16.6, flow 55.2 against 43.0). Scaled by 1.27, this run would have taken
about 396 CPU minutes and 53 minutes of wall. The loop and noise benches rose by 45 and 49%, more than that
factor, and we have not found why: the pfd deck at code 32 with its operating-point hints removed ran in
49 s with the new bias against 90 s with the old one (experiment decks, run side by side).

| Bench | tt | ss_hot | ff_cold | CPU, all corners |
|---|---|---|---|---|
| loop | 46.4, 46.2 | 50.9, 49.4 | 51.0, 49.2 | 144.9 |
| noise | 33.6, 27.5 | 29.1, 26.1 | 30.2, 28.3 | 81.9 |
| flow (no corner, eight threads) | 36.3, 55.2 | | | 55.2 |
| model | 59.5, 13.4 | 60.2, 14.2 | 61.1, 15.2 | 42.8 |
| model_crossing, ss_hot at 0.735 V and ff_cold at 0.665 V | | 13.5, 11.4 | 12.2, 11.9 | 23.4 |
| vco | 58.0, 9.9 | 60.2, 14.0 | 58.6, 10.6 | 34.5 |
| pfd, with the crossing (5.5, 6.7) | 21.0, 7.2 | 22.6, 7.4 | 21.1, 7.2 | 28.4 |
| divider | 55.6, 8.5 | 54.8, 7.9 | 55.7, 8.5 | 24.9 |
| jitter | 60.5, 7.4 | 60.9, 7.1 | 60.5, 7.4 | 21.9 |
| pump, with seed 1, the crossing and tt at 0.665 and 0.735 V (2.6, 2.5) | 53.4, 2.7 | 53.8, 2.7 | 54.1, 2.8 | 16.9 |
| filter | 19.7, 0.7 | 19.9, 0.8 | 11.0, 0.7 | 2.2 |
| logic, bringup (no corner) | 15.1, 1.4; 4.5, 0.3 | | | 1.7 |
| rows, 61.1 minutes of wall | | | | 478.5 |
| faults | | | | 19.3 |
| whole `.ci/run`, 67.3 minutes of wall | | | | 502.8 |

The cuts listed above toward 240 CPU minutes still stand. The detector decks of the loop's and the noise
bench's calibrations measured at the picked code alone would pay for the two crossing runs at about the
last session's speed.

The run at 8183921, whose code differs from b447509 only in netlist comments and the gain study's helper,
printed the same values in 58.5 minutes and 439 CPU minutes (26,078 s user and 255 s system), so the
machine's speed alone moved the total by 64 CPU minutes between the two. The wall time is within the 60
minutes, and the CPU time is 39 minutes over the 400. Its table, in the same form:

| Bench | tt | ss_hot | ff_cold | CPU, all corners |
|---|---|---|---|---|
| loop | 39.1, 39.7 | 42.3, 41.6 | 42.8, 41.8 | 123.2 |
| noise | 26.8, 22.0 | 23.5, 20.6 | 24.7, 22.7 | 65.3 |
| flow (no corner, eight threads) | 29.9, 47.7 | | | 47.7 |
| model | 51.4, 12.3 | 51.9, 13.1 | 53.1, 14.3 | 39.6 |
| model_crossing, ss_hot at 0.735 V and ff_cold at 0.665 V | | 12.7, 10.7 | 11.0, 11.6 | 22.4 |
| vco | 49.7, 8.8 | 52.1, 12.6 | 50.4, 9.4 | 30.8 |
| pfd, with the crossing (5.5, 6.6) | 18.7, 6.6 | 19.7, 6.7 | 18.6, 6.5 | 26.4 |
| divider | 47.5, 7.3 | 47.1, 6.9 | 47.9, 7.6 | 21.8 |
| jitter | 52.4, 6.7 | 52.8, 6.7 | 52.3, 6.7 | 20.1 |
| pump, with seed 1, the crossing and tt at 0.665 and 0.735 V (2.5, 2.3) | 46.6, 2.5 | 46.3, 2.4 | 46.5, 2.5 | 16.0 |
| filter | 16.2, 0.6 | 15.8, 0.6 | 9.7, 0.6 | 1.9 |
| logic, bringup (no corner) | 13.3, 1.2; 3.9, 0.2 | | | 1.4 |
| rows, 53.1 minutes of wall | | | | 416.6 |
| faults | | | | 18.0 |
| whole `.ci/run`, 58.5 minutes of wall | | | | 438.9 |

## Sign-off run with the lock-state decks

The clean-clone `.ci/run` at commit 4f4511f took 67.3 minutes and 506 CPU minutes on 8 cores (30,061 s
user and 281 s system), over both the 60 minutes and the 400 CPU minutes of the budget. It adds the
lock-state decks of static_phase_error_states to the model bench at every corner and to model_crossing at
both supply crossings: 187, 226 and 189 CPU seconds at tt, ss_hot and ff_cold (5, 6 and 5 states) and 224
and 266 at the crossings (6 and 7 states), 18.2 CPU minutes in all. Each state costs one deck of seven
cycles at a 1 ps step, three of them settling cycles, and a second deck only where the first grid misses
the crossing. The benches that did not change ran 4% (vco) to 18% (noise) above their CPU time in the run
at 8183921, and the loop bench 15% above, so the machine's speed moved the total by about 50 CPU minutes
again. No shorter deck pays for the new decks yet. The table is in the same form as above.

| Bench | tt | ss_hot | ff_cold | CPU, all corners |
|---|---|---|---|---|
| loop | 45.1, 45.5 | 49.2, 48.0 | 49.1, 48.5 | 142.0 |
| noise | 32.1, 25.8 | 27.0, 24.0 | 28.3, 26.7 | 76.5 |
| model, with its lock-state decks | 59.4, 16.6 | 59.9, 18.1 | 61.0, 18.4 | 53.1 |
| vco | 55.8, 9.3 | 57.9, 13.1 | 56.2, 9.9 | 32.3 |
| pfd, with the crossing (5.5, 6.4) | 21.5, 7.4 | 22.4, 7.6 | 21.2, 7.4 | 28.8 |
| divider | 53.6, 8.0 | 53.0, 7.6 | 53.8, 8.1 | 23.7 |
| jitter | 58.6, 6.8 | 59.5, 6.8 | 58.5, 6.9 | 20.5 |
| pump, with seed 1, the crossing and tt at 0.665 and 0.735 V | 52.4, 2.7 | 52.0, 2.6 | 52.5, 2.7 | 16.4 |
| filter | 18.8, 0.7 | 18.2, 0.7 | 9.8, 0.7 | 2.1 |
| model_crossing, ss_hot at 0.735 V and ff_cold at 0.665 V | | 15.2, 15.2 | 13.1, 14.9 | 30.1 |
| flow (no corner, eight threads) | 34.1, 53.5 | | | 53.5 |
| logic, bringup (no corner) | 15.2, 1.3; 4.2, 0.3 | | | 1.5 |
| rows, 61.0 minutes of wall | | | | 480.6 |
| faults | | | | 20.1 |
| whole `.ci/run`, 67.3 minutes of wall | | | | 505.7 |

## Sign-off runs at 9aea80d and e9d6961

The clean-clone `.ci/run` at commit 9aea80d, which differs from 4f4511f only in documents and comments,
printed the same figures to the last digit in 53.3 minutes and 401.3 CPU minutes on 8 cores (23,841 s
user and 240 s system), and the run at e9d6961, which differs from 9aea80d only in documents, printed
them again in 51.0 minutes and 386.0 CPU minutes (22,937 s user and 224 s system): 46.7 minutes of wall
on the rows and 2.3 on the faults. The same decks cost 120 CPU minutes less than at 4f4511f (the loop
bench 102.8 against 142.0, the noise bench 57.6 against 76.5, the flow 42.0 against 53.5), so the
machine's speed alone moves the total, and a run near 400 CPU minutes does not show that the budget
holds. The table, from the run at e9d6961, is in the same form as
above.

| Bench | tt | ss_hot | ff_cold | CPU, all corners |
|---|---|---|---|---|
| loop | 32.6, 32.4 | 36.3, 34.9 | 36.3, 35.4 | 102.8 |
| noise | 23.0, 19.4 | 20.5, 18.1 | 21.4, 20.1 | 57.6 |
| model, with its lock-state decks | 45.2, 13.0 | 45.7, 14.4 | 46.7, 14.7 | 42.1 |
| vco | 41.9, 7.2 | 43.9, 10.3 | 42.3, 7.7 | 25.3 |
| pfd, with the crossing (4.3, 5.2) | 15.1, 5.3 | 15.5, 5.3 | 14.9, 5.2 | 21.1 |
| divider | 39.9, 6.1 | 39.6, 5.8 | 40.3, 6.3 | 18.2 |
| jitter | 44.2, 5.5 | 45.2, 5.6 | 44.4, 5.6 | 16.7 |
| pump, with seed 1, the crossing and tt at 0.665 and 0.735 V | 39.2, 2.1 | 39.1, 2.1 | 39.5, 2.1 | 13.2 |
| filter | 14.2, 0.6 | 13.4, 0.6 | 8.5, 0.5 | 1.6 |
| model_crossing, ss_hot at 0.735 V and ff_cold at 0.665 V | | 13.7, 13.0 | 10.8, 13.0 | 26.1 |
| flow (no corner, eight threads) | 26.7, 42.0 | | | 42.0 |
| logic, bringup (no corner) | 12.3, 1.1; 3.4, 0.2 | | | 1.3 |
| rows, 46.7 minutes of wall | | | | 367.9 |
| faults | | | | 14.8 |
| whole `.ci/run`, 51.0 minutes of wall | | | | 386.0 |

In the pump row, seed 1 takes about 5.7, 0.3 a corner, the crossing 6.6, 2.0 and seed 1 there 2.0, 0.2,
and tt at 0.665 and 0.735 V 12.5, 2.0 and 11.0, 2.0.

## Sign-off runs from cafbbd2 to c90f0f9

The clean-clone `.ci/run` at commits cafbbd2, 2b36436 and a78270a, each differing from e9d6961 only in
documents, printed the same figures to the last digit, every time over the budget's 60 minutes and 400
CPU minutes. Every bench took more CPU than at e9d6961 on the same decks, so the machine's speed, not one
deck, moved the totals. The Python tests, which run no simulator, took 101 s at cafbbd2, 202 s at 2b36436
and 151 s at a78270a: they show that the speed changes, but not by how much during the benches.

The run at c90f0f9, documents only again, was slower still, and the flow bench, which took 53.8 minutes
of wall at a78270a, passed its 60-minute time-out in the final report after a detailed route of 29.7
minutes (24.6 at a78270a). Its three rows and the flow's planted fault then had no value, and the run
ended SIGNOFF FAIL with the other figures unchanged. The killed flow wrote no run_time.txt, so its column
below leaves out the flow.

| Run | Wall, minutes | CPU, minutes (user, system s) | Rows, wall | Faults, wall |
|---|---|---|---|---|
| e9d6961 | 51.0 | 386.0 (22,937, 224) | 46.7 | 2.3 |
| cafbbd2 | 69.3 | 525.6 (31,241, 293) | 63.5 | 3.4 |
| 2b36436 | 80.2 | 597.9 (35,560, 318) | 72.2 | 3.8 |
| a78270a | 96.6 | 731.6 (43,554, 341) | 88.7 | 4.2 |
| c90f0f9, the flow timed out | 109.4 | 734.3 (43,842, 219) | 101.3 | 4.4 |

CPU minutes by bench, all corners, user and system, from the run folders' run_time.txt:

| Bench | e9d6961 | cafbbd2 | 2b36436 | a78270a | c90f0f9 |
|---|---|---|---|---|---|
| loop | 102.8 | 133.0 | 161.8 | 198.3 | 220.9 |
| noise | 57.6 | 76.7 | 87.8 | 108.2 | 128.4 |
| model, with its lock-state decks | 42.1 | 58.1 | 65.9 | 78.1 | 88.4 |
| flow | 42.0 | 52.7 | 58.5 | 86.0 | timed out |
| model_crossing | 26.1 | 40.0 | 41.2 | 47.7 | 54.2 |
| vco | 25.3 | 38.1 | 39.9 | 48.2 | 56.7 |
| pfd, with the crossing | 21.1 | 27.2 | 32.6 | 40.3 | 45.2 |
| jitter | 16.7 | 26.0 | 27.9 | 31.1 | 35.9 |
| divider | 18.2 | 25.3 | 28.1 | 33.1 | 38.7 |
| pump | 13.2 | 19.3 | 20.5 | 21.9 | 24.8 |
| filter | 1.6 | 2.2 | 2.5 | 2.8 | 3.2 |
| logic, bringup | 1.3 | 1.4 | 1.7 | 2.1 | 2.3 |
| faults | 14.8 | | | 27.4 | 28.7 |
| whole `.ci/run` | 386.0 | 525.6 | 597.9 | 731.6 | 734.3 |

Wall and CPU minutes of each bench by corner in the run at a78270a, with every job sharing the 8 cores:

| Bench | tt | ss_hot | ff_cold | Other points |
|---|---|---|---|---|
| loop | 60.8, 62.3 | 69.4, 66.5 | 69.1, 69.5 | |
| noise | 46.9, 37.1 | 39.8, 33.2 | 41.1, 37.9 | |
| model, with its lock-state decks | 86.0, 24.4 | 87.0, 26.6 | 88.7, 27.1 | |
| model_crossing | | 26.5, 23.8 at 0.735 V | 18.8, 23.9 at 0.665 V | |
| vco | 79.9, 13.6 | 84.1, 20.0 | 80.7, 14.6 | |
| jitter | 84.6, 10.3 | 85.9, 10.4 | 84.2, 10.3 | |
| divider | 76.1, 11.1 | 75.3, 10.6 | 76.3, 11.4 | |
| pfd | 30.4, 10.2 | 32.5, 10.5 | 29.8, 10.1 | the crossing 7.4, 9.4 |
| pump | 72.7, 3.5 | 72.3, 3.4 | 72.9, 3.5 | seed 1 9.5, 0.4 at tt and ss_hot and 9.7, 0.4 at ff_cold; the crossing 11.7, 3.3 and seed 1 there 3.4, 0.4; tt at 0.665 and 0.735 V 23.4, 3.2 and 22.6, 3.2 |
| filter | 25.3, 0.9 | 24.8, 0.9 | 14.8, 0.9 | |
| logic | 19.6, 1.8 | | | no corner |
| bringup | 5.5, 0.3 | | | no corner |
| flow | 53.8, 86.0 | | | no corner; eight threads |

## Sign-off run with priorities by time limit

The clean-clone `.ci/run` at f893daa, whose decks are those of e9d6961, ended SIGNOFF OPEN with exit 0 in
109.0 minutes and 809.6 CPU minutes on 8 cores (48,201 s user and 373 s system): spec 63 of 70, the seven
open values the same as in every run since 4f4511f, faults 5 of 5, lock PASS. The rows took 98.9 minutes,
the faults 4.7 and the Python tests 4.3. The run is over the budget's 60 minutes and 400 CPU minutes, and
within CI's 120 minutes by 11.

Only the priorities changed (README, Run time; the table below gives each bench's). Every bench ended
within its time limit: the flow in 42.2 minutes against its 60, with the figures of its run alone (no
routing violation, setup slack 0.2828 ns, hold slack 0.0217 ns), the noise bench in 59.2 to 66.8 against
its 90, the divider and pump benches in 58.6 to 62.9 and 53.6 to 55.0 against their 90, the loop bench in
81.1 to 85.8 against its 150, and the benches with 120 minutes in 89.4 to 98.9. At c90f0f9, with the loop
and noise benches and the flow at the normal priority and the rest under nice 10, the flow had passed its
60 minutes and the divider and pump benches had ended at 87.6 and 82.8.

A first scheme, at db19b45, put the loop and noise benches under nice 10 with the pfd, divider and pump
benches. In its clean-clone run the flow took 35.4 minutes and the pfd, divider and pump benches 17.8 to
18.0, 45.3 to 48.6 and 42.2 minutes, but 68 minutes after its start the noise bench at tt was still in its
ring runs, and the loop bench was in its settling runs, so that run was stopped (doc/failures.md, Loop).

The run's CPU is 75 minutes above that at c90f0f9, whose flow was killed at its time-out, and the benches
that ran whole in both took about the same (the loop bench 213.8 against 220.9 CPU minutes, the noise bench
121.5 against 128.4). At this machine speed the rows and faults need about 800 CPU minutes, 100 minutes of
the 8 cores, so priorities decide which bench ends last but not when the run ends. CPU minutes by bench, all
corners, user and system, from the run folders' run_time.txt:

| Bench | e9d6961 | a78270a | f893daa |
|---|---|---|---|
| loop | 102.8 | 198.3 | 213.8 |
| noise | 57.6 | 108.2 | 121.5 |
| flow | 42.0 | 86.0 | 102.5 |
| model, with its lock-state decks | 42.1 | 78.1 | 86.0 |
| model_crossing | 26.1 | 47.7 | 51.7 |
| vco | 25.3 | 48.2 | 50.2 |
| pfd, with the crossing | 21.1 | 40.3 | 45.3 |
| divider | 18.2 | 33.1 | 37.9 |
| jitter | 16.7 | 31.1 | 32.1 |
| pump | 13.2 | 21.9 | 25.3 |
| filter | 1.6 | 2.8 | 3.5 |
| logic, bringup | 1.3 | 2.1 | 2.4 |
| faults | 14.8 | 27.4 | 28.8 |
| whole `.ci/run` | 386.0 | 731.6 | 809.6 |

Wall and CPU minutes of each bench by corner in the run at f893daa. A job's wall time counts from its own
start: signoff runs up to 24 of the 37 jobs at once, so the flow and noise jobs started 7 to 20 minutes
after the first jobs and the model_crossing jobs 50 and 54 minutes after.

| Bench | Priority | tt | ss_hot | ff_cold | Other points |
|---|---|---|---|---|---|
| flow | normal | 42.2, 102.5 | | | no corner; eight threads |
| logic | normal | 2.0, 2.0 | | | no corner |
| bringup | normal | 0.5, 0.4 | | | no corner |
| filter | normal | 2.2, 1.1 | 3.0, 1.2 | 2.7, 1.2 | |
| loop | nice 5 | 81.1, 67.9 | 85.8, 72.3 | 85.7, 73.7 | |
| noise | nice 5 | 66.8, 39.9 | 64.5, 38.0 | 59.2, 43.6 | |
| pfd | nice 10 | 20.3, 11.5 | 21.3, 11.9 | 20.1, 11.5 | the crossing 12.4, 10.5 |
| divider | nice 10 | 60.1, 12.6 | 58.6, 12.1 | 62.9, 13.1 | |
| pump | nice 10 | 53.6, 4.0 | 53.7, 4.0 | 55.0, 4.1 | seed 1 7.5, 0.5 at tt, 7.3, 0.5 at ss_hot and 7.6, 0.5 at ff_cold; the crossing 21.0, 3.7 and seed 1 there 3.9, 0.4; tt at 0.665 and 0.735 V 43.5, 3.8 and 43.1, 3.8 |
| model, with its lock-state decks | nice 15 | 95.8, 26.2 | 97.1, 29.5 | 98.9, 30.3 | |
| model_crossing | nice 15 | | 46.0, 26.0 at 0.735 V | 42.4, 25.7 at 0.665 V | |
| vco | nice 15 | 89.4, 14.3 | 93.7, 20.6 | 90.1, 15.3 | |
| jitter | nice 15 | 94.9, 10.6 | 96.1, 10.9 | 94.5, 10.6 | |
