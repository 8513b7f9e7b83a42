# Bring-up code

The driver in sw/isslo.c brings the clock generator up from a processor. It reaches the registers only
through two hooks that the caller supplies, one to read and one to write a 32-bit register at a byte offset
from the block's base, and it takes every offset, mask and shift from the generated header
sw/include/isslo_regs.h. It needs nothing else but a C11 compiler that accepts the header's GCC attribute.

## Driver

| Function | Does |
|---|---|
| `isslo_init` | takes the hooks and the poll limit, leaves the generator disabled and writes the span field's reset value back into the taps register |
| `isslo_set_ratio` | checks N against 10 to 20, writes enable and N to ctrl, and waits until the lock of the previous setting has cleared |
| `isslo_wait_lock` | reads status until lock or fail, at most the configured number of reads |
| `isslo_read_status` | lock, fail, sequencer state, band, pump code, last window count and the fail cause |
| `isslo_recover` | after the reference has returned: waits for the logic's own relock, and writes the ratio again if that search fails or times out |
| `isslo_power_down` | clears enable |

Every function returns 0 on success or a negative code:

| Code | Name | Meaning |
|---|---|---|
| -1 | `ISSLO_ERROR_ARGUMENT` | a null pointer or a zero poll limit |
| -2 | `ISSLO_ERROR_RATIO` | N outside 10 to 20; nothing was written |
| -3 | `ISSLO_ERROR_FAIL` | the logic set fail; `isslo_read_status` gives the cause (slow, zero, timeout, range) |
| -4 | `ISSLO_ERROR_TIMEOUT` | no lock within the poll limit |
| -5 | `ISSLO_ERROR_NO_RESPONSE` | lock did not clear after a ctrl write, or the taps register did not read back |

The lock wait is bounded by a count of status reads, not by time, so the limit must be set for the bus in
use. It should cover a full search and the logic's own lock timeout (the timing register, 1000 reference
cycles after reset), so that a loop that cannot lock is reported as a fail with its cause rather than as a
timeout. The bus stops with the reference, since pclk is clk_ref, so `isslo_recover` is called only once
the reference runs again.

## Bench

The bringup bench (benches/bringup.py, no corner) builds the driver and the program sw/bringup_main.c with
gcc at -O2 and links them into a Verilator build of tb/tb_bringup.sv, which closes isslo_ctrl around the
real-number models with the committed tt parameter file. The program runs on its own thread. Each register
access or bench action becomes one request to the simulation (tb/bringup_dpi.c), and the program waits
for the answer, so the two sides never run at once. Every calibration constant keeps its reset value, as
on any part in the field. The span field's one value serves every supply, because the trim holds
(code + base) x |Kvco| x vdd / N (Isslo control registers, taps register).

The program locks N = 10, steps up by one to 20 and back down to 10 (21 steps), and after each step reads
status and fail cause and asks the bench for the ring frequency averaged over 1 us, after 1 us of
settling. A step passes when the driver returns 0, status shows lock without fail or cause, and the ring
runs within 0.05% of N x 250 MHz. `ratios_locked` counts the ratios whose every visit passed. The program
then stops the reference for 10 us and calls `isslo_recover`, and `ref_loss_recovered` is 1 when lock fell
during the gap and the same checks pass afterwards. Simulated time is capped at 2 ms.

| Figure | Limit | Value | Run |
|---|---|---|---|
| ratios_locked | 11 | 11 | bringup, model (RTL on the models fitted at tt), `signoff sim signoff/isslo.toml bringup --out build/bringup_run` |
| ref_loss_recovered | 1 | 1 | the same run |

The run simulates 69.7 us. Cold starts lock within 71 status reads (0.85 us), steps that stay in their band within
60, and the restart after the gap within 79. The planted fault tests/faults/bringup_ratio_off_by_one.patch writes
N + 1 and leaves `ratios_locked` at 0: from 10 to 19 the logic locks and reports lock at the wrong rate,
which only the bench's count of the ring shows, and at 20 it sets fail with the range cause.

The bench relies on these names: the registers ctrl, status, fail_cause and taps with the fields used
above, the ports of isslo_ctrl, and `rnm_parameters::Codes`, which sets the width of the bench's pump code.
