# Isslo

Isslo is an integer-N clock generator IP for a processor core on ASAP7. It multiplies a 250 MHz reference
by N = 10 to 20 to give 2.5 to 5.0 GHz in 250 MHz steps, from a 0.7 V supply (+-5%) over -40 to 125 C.
Its oscillator is a range-programmable ring: eight three-stage slices share their three stage nodes, and
the number of enabled slices (the band) sets the frequency range, so ring power follows the slice count
and the generator sheds power when the core slows down. This is a pre-layout design on predictive models.

```
 ref ──►┌─────┐ up ┌──────┐ vctrl ┌──────────┐ tap ┌────────┐
        │ pfd │───►│ pump │──┬───►│   vco    │────►│ buffer │──► clk_out (20 um M6, 50 fF)
 div ──►│     │ dn │      │  │    │ 8 slices │  │  │ en gate│
  ▲     └─────┘───►└──────┘  │    └──────────┘  │  └────────┘
  │          bias ─►┘  filter (R, C1, C2, taps) │
  └──────────────── divider (TSPC, 8 to 31) ◄───┘
 isslo_ctrl (SystemVerilog, APB registers): band search, gain trim, tap choice, lock and fail
   ──► band_en, ratio, icp_code, pump_en, preset_en, preset_sel, hold_sel, pd, clk_en; lock, fail
```

The loop calibrates itself. After a ratio write the control logic counts divider edges over 16 reference
cycles with the divider at 8, first in band 8 and then in the predicted band at both end taps of the
control window. It keeps the band whose range holds N x 250 MHz with the most margin, sets the pump code so
that Icp x |Kvco| / N stays constant, presets vctrl and C1 to the tap nearest the lock point, and releases
the loop. A constant offset current of 1% of Icp places the lock point about 55 ps from zero, where the
detector's charge follows the phase error.

## Results

Every figure is from the schematic with transistors, except where the column says model; no block is laid
out on this kit. Every figure comes from the last whole `.ci/run`s on clean clones (SIGNOFF OPEN, 68.5 and
80.9 minutes, the same figures in both), named by bench and corner. The model figures come from the model bench, which measures the
transistor blocks at that corner, fits the real-number models and runs the control logic on them.

| Figure | Limit | tt | ss_hot | ff_cold | Run, source |
|---|---|---|---|---|---|
| locked (settling run and whole deck) | 1 | 1 | 1 | 1 | loop, transistors with fitted oscillator and divider, then transistors alone; band, code and tap from the control logic |
| static phase error, ten settled reference cycles | 80 ps | 61.4 ps | 67.8 ps | 56.0 ps | the same settling runs, settled after 120, 280 and 120 cycles |
| correction of the in-lock runs after ten cycles, lead less lag | negative | -72.4 ps | -65.4 ps | -68.4 ps | loop, whole transistor deck |
| band coverage margin | 5% | 23.17% | 16.95% | 9.79% | vco, transistors |
| band used at 5.0 GHz, Kvco there | | 7, -14.86 GHz/V | 8, -21.48 GHz/V | 5, -10.21 GHz/V | vco, transistors |
| ring power at 5.0 GHz | | 3.67 mW | 2.52 mW | 4.55 mW | vco, transistors |
| pump mismatch, seed 1 | 5% | 3.54% | 4.27% | 3.62% | pump, transistors |
| pump current over the window | 90% | 96.2% | 93.0% | 97.6% | pump, transistors |
| UP and DN overlap | 0 ps | 0 ps | 0 ps | 0 ps | pfd, transistors |
| lock point (reference lagging) | | -55.8 ps | -58.9 ps | -51.2 ps | pfd, transistors |
| detector slope at the lock point, share of Icp | 75 to 100% | 94.6% | 89.6% | 98.8% | pfd, transistors |
| vctrl against the chosen tap 20 ns after release | 2 mV | 0.07 mV | 0.14 mV | 0.11 mV | filter, transistors |
| divider ratios 10 to 20 dividing wrongly at the fastest clock | 0 | 0 | 0 | 0 | divider, transistors (7.92, 5.90, 10.04 GHz) |
| period jitter, 7 mV at 200 MHz on the ring supply | 8 ps | 9.57 ps | 10.45 ps | 7.34 ps | jitter, transistors |
| closed-loop bandwidth over every ratio | 6 to 15 MHz | 7.05 to 9.93 MHz | 7.87 to 12.23 MHz | 7.28 to 9.35 MHz | model |
| least phase margin | 50 deg | 61.3 deg | 59.6 deg | 56.2 deg | model |
| relock 2.5 to 5.0 GHz, 5.0 to 2.5 GHz | 2 us | 0.66, 0.86 us | 0.90, 0.76 us | 0.66, 0.82 us | model (search 0.25 to 0.49 us of it) |
| logic bench failures, fail bit at low supply, unknown outputs after reset | 0, 1, 0 | 0, 1, 0 | | | logic, RTL on the models fitted at tt |

At ff_cold the band that the logic keeps at N = 10 is not the one with the most margin in the
coverage analysis of the same table (model bench, ff_cold); the loop still meets every model row there.

At the crossing of ff devices with 125 C, 0.665 V and passives at 1.2, the detector's overlap is 0 ps,
its slope 92.2% and the pump's window current 96.5%, but the pump's mismatch at seed 1 is 6.08% against
5% (pfd and pump at that crossing). The detector and pump no longer invert narrow pulses there.

The whole loop from preset codes would take over 30 minutes a corner (doc/runtime.md), so lock is shown by
two runs, as the specification allows. The settling run keeps the detector, pump, bias and filter as
transistors around an oscillator and divider fitted to the transistor oscillator at the same corner, and
starts from the band, code and tap that the control logic picks on the models fitted at that corner, with
vctrl and C1 preset to that tap. It is settled at the first ten consecutive reference cycles that each
hold one divider edge, whose phase errors lie within 10 ps, whose mean lies within 2.5 ps of the ten
cycles before them, whose straight-line trend moves by at most 5 ps across them, and over which the
per-cycle mean of vctrl moves no more than would shift the phase by 10 ps over ten more cycles (84 uV at
tt); the run stops there or at 350 cycles. The second pair of runs
starts the whole transistor deck at the lock point, once with the reference leading by 40 ps and once
lagging, and shows one divider edge in every reference cycle, N ring edges in every divider period, and the
leading run pulled earlier with a lower vctrl over its last cycle. `locked` is 1 only if both pass.

The earlier rule, ten cycles within 10 ps alone, read the loop while it was still moving: at tt at the
turning point of the phase error (15.9 ps) and at ss_hot on the R C1 tail (97.6 ps), against a lock
point near -59 ps from the detector and pump alone (doc/failures.md). The trend was added when the mean
alone let a turning point through at ff_cold (21.6 ps, on the way to about -51 ps). The ss_hot run takes about 260
cycles, because the tap that the logic picks there lies 61 mV from band 8's lock point.

Rows not yet met, and every part of the specification not built yet, are listed with their reason in
signoff/pending, which CI prints.

## Run time

`signoff run` starts every bench at every corner at once (`-j 24` on 8 cores), because it reaches the
loop bench late in the limits file and the loop at ss_hot is the longest job. The model and loop benches
share one block calibration a corner, and the calibration reads the pfd bench's detector decks, so each
is simulated once a corner; the other benches run under nice. Two whole `.ci/run`s on clean clones, of
commits that differ only in the settling run's cap, which neither reached, took 68.5 minutes (492 CPU
minutes: 2 of tests and builds, 61.7 of rows, 4.8 of faults) and 80.9 minutes (576 CPU minutes: 72.4 of
rows, 6.7 of faults) with the same figures. Both are over the 60 minutes aimed at and under the
120-minute limit. The rows are bound by CPU rather than by the loop: 492 CPU minutes on 8 cores take
61.5 minutes however they are ordered.

Wall minutes from the first of those runs, start to end of each job with every job sharing the 8 cores:

| Bench | tt | ss_hot | ff_cold | Note |
|---|---|---|---|---|
| loop | 47.6 | 61.7 | 58.7 | calibration shared with model; settling 34.6, 48.9, 37.8 min (ff_cold at 5 ps) |
| model | 12.8 | 12.8 | 20.5 | measured the blocks for both benches |
| vco | 52.2 | 56.4 | 53.5 | under nice |
| jitter | 58.0 | 58.8 | 58.2 | under nice |
| divider | 51.4 | 51.1 | 51.8 | under nice |
| pump | 53.7 | 53.4 | 54.1 | under nice; seed 1 5.3, 5.2, 5.8; crossing 44.9 and seed 1 there 3.8 |
| pfd | 9.4 | 9.4 | 9.6 | decks shared with the calibration; crossing 7.4 |
| filter | 36.7 | 36.8 | 36.0 | under nice |
| logic | 2.4 | | | no corner |

## Set-up

Two commands do all the set-up on a fresh machine:

```
make          # Python venv, the logic build, then the typical-corner characterisation, ending with the results table
make test     # what CI runs: the project's tests, the logic build and checks, then signoff run signoff/isslo.toml
```

The project needs these tools on the PATH: ngspice with OSDI (45 or later), the ASAP7 kit under
$PDK_ROOT, Verilator 5 with timing support, Icarus Verilog, Yosys with read_slang, python3 with venv, and
`signoff`, the sign-off command of this machine. `signoff run` is the project's sign-off: its last line is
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
ss_hot). None of these tables has been made yet.

## Layout

| Folder | Content |
|---|---|
| spice/ | one block a file (vco, buffer, divider, pfd, pump, bias, filter), the top isslo.sp, and common.sp with the junction rule and the control window |
| benches/ | the block benches, command benches driving short ngspice decks (vco, divider, pfd, pump, filter, jitter), and the full divider deck |
| rdl/ | the register map and the register block's generator |
| rtl/ | isslo_ctrl, one module a file |
| model/ | the loop script (loop.py, benches model and loop), calibration and loop analysis, the transistor loop runs, the oscillator measurement, the measurement code and the ngspice runner; rnm/ holds the real-number models |
| tb/ | the Verilator logic bench, the open-loop model checks and the Icarus reset test |
| sw/ | the generated C register header |
| signoff/ | isslo.toml, the locked isslo.limits.toml and the pending list |
| tests/ | tests of the measurement code, the analysis and the loop's decisions; cases/ holds their inputs and the logic bench's parameter files, faults/ the planted faults |
| doc/ | design review table, design failure notes, register table, run time of the transistor jobs |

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

The blocks went from ideal to transistors in one step rather than one at a time, because the ideal
detector never ran (doc/failures.md).
