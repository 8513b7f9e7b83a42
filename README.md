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
out on this kit. Every figure comes from the last whole `.ci/run` on a clean clone (SIGNOFF OPEN, 46.6
minutes), named by bench and corner. The model figures come from the model bench, which measures the
transistor blocks at that corner, fits the real-number models and runs the control logic on them.

| Figure | Limit | tt | ss_hot | ff_cold | Run, source |
|---|---|---|---|---|---|
| locked (settling run and whole deck) | 1 | 1 | 1 | 1 | loop, transistors with fitted oscillator and divider, then transistors alone; band, code and tap from the control logic |
| static phase error, ten settled reference cycles | 80 ps | 62.7 ps | 77.4 ps | 55.0 ps | the same settling runs, settled after 120, 260 and 120 cycles |
| correction of the in-lock runs after ten cycles, lead less lag | negative | -72.4 ps | -64.0 ps | -69.5 ps | loop, whole transistor deck |
| band coverage margin | 5% | 23.17% | 16.95% | 9.79% | vco, transistors |
| band used at 5.0 GHz, Kvco there | | 7, -14.86 GHz/V | 8, -21.48 GHz/V | 5, -10.21 GHz/V | vco, transistors |
| ring power at 5.0 GHz | | 3.67 mW | 2.52 mW | 4.55 mW | vco, transistors |
| pump mismatch, seed 1 | 5% | 2.66% | 2.07% | 3.63% | pump, transistors |
| pump current over the window | 90% | 97.7% | 95.1% | 97.6% | pump, transistors |
| UP and DN overlap | 0 ps | 0 ps | 0 ps | 0 ps | pfd, transistors |
| lock point (reference lagging) | | -55.6 ps | -59.9 ps | -50.5 ps | pfd, transistors |
| detector slope at the lock point, share of Icp | 75 to 100% | 94.7% | 88.8% | 99.5% | pfd, transistors |
| vctrl against the chosen tap 20 ns after release | 2 mV | 0.07 mV | 0.14 mV | 0.11 mV | filter, transistors |
| divider ratios 10 to 20 dividing wrongly at the fastest clock | 0 | 0 | 0 | 0 | divider, transistors (7.92, 5.90, 10.04 GHz) |
| period jitter, 7 mV at 200 MHz on the ring supply | 8 ps | 9.57 ps | 10.45 ps | 7.34 ps | jitter, transistors |
| closed-loop bandwidth over every ratio | 6 to 15 MHz | 7.01 to 9.87 MHz | 7.73 to 12.02 MHz | 7.32 to 9.48 MHz | model |
| least phase margin | 50 deg | 61.3 deg | 59.8 deg | 56.3 deg | model |
| relock 2.5 to 5.0 GHz, 5.0 to 2.5 GHz | 2 us | 0.66, 0.86 us | 0.90, 0.76 us | 0.66, 0.82 us | model (search 0.25 to 0.49 us of it) |
| logic bench failures, fail bit at low supply, unknown outputs after reset | 0, 1, 0 | 0, 1, 0 | | | logic, RTL on the models fitted at tt |

At ff_cold the band that the logic keeps at N = 10 is not the one with the most margin in the
coverage analysis of the same table (model bench, ff_cold); the loop still meets every model row there.

At the crossing of ff devices with 125 C, 0.665 V and passives at 1.2, the detector's overlap is 0 ps,
its slope 90.5% and the pump's window current 98.2%, and the pump's mismatch at seed 1 is 2.32% (pfd and
pump at that crossing). The detector and pump no longer invert narrow pulses there, and a five-device
transconductor in the pump takes out the DN excess that the low thresholds cause at that crossing.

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
alone let a turning point through at ff_cold (21.6 ps, on the way to about -51 ps). The ss_hot run takes
about 260 cycles, and its settled window (77.4 ps) still lies on the R C1 tail above the detector's lock
point of -59.9 ps, because the tap that the logic picks there lies 61 mV from band 8's lock point (listed
in signoff/pending as tap_choice_ss_hot).

Rows not yet met, and every part of the specification not built yet, are listed with their reason in
signoff/pending, which CI prints.

## Run time

`signoff run` starts every bench at every corner at once (`-j 24` on 8 cores), because it reaches the
loop bench late in the limits file. The model and loop benches share one block calibration a corner, and
the calibration reads the pfd bench's detector decks, so each is simulated once a corner; every other
bench runs under nice. Decks without mismatch merge the pump's and bias's unit devices that share their
four nets into one device of multiplicity m, which the kit's model scales exactly (doc/runtime.md); this
cut the loop, model and pfd benches at tt from 117 to 48 CPU minutes. The last whole `.ci/run` on a clean
clone took 46.6 minutes and 328 CPU minutes (spec rows 42.6 minutes, faults 2.1), against 60 minutes
aimed at and a 120-minute limit.

Wall minutes of each job in that run, start to end, with every job sharing the 8 cores:

| Bench | tt | ss_hot | ff_cold | Note |
|---|---|---|---|---|
| loop | 26.4 | 27.4 | 27.9 | calibration shared with model; settling 15.3 (at 5 ps), 18.9, 16.4 (at 5 ps) |
| model | 8.0 | 8.6 | 11.6 | measured the blocks for both benches |
| vco | 36.4 | 40.0 | 37.1 | under nice |
| jitter | 41.8 | 42.6 | 41.3 | under nice |
| divider | 35.8 | 35.6 | 35.9 | under nice |
| pump | 14.8 | 14.7 | 15.5 | under nice; seed 1 3.4, 3.8, 3.6; crossing 14.6 and seed 1 there 4.0 |
| pfd | 2.4 | 2.4 | 2.4 | decks shared with the calibration; crossing 2.7 |
| filter | 12.9 | 12.9 | 13.6 | under nice |
| logic | 1.6 | | | no corner |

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
