#ifndef BRINGUP_BENCH_H
#define BRINGUP_BENCH_H

#include <stdint.h>

// Bus hooks for the driver, served by the bench's APB master
uint32_t bench_read(void *bus, uint32_t offset);
void bench_write(void *bus, uint32_t offset, uint32_t value);

// Stops the reference for a number of its cycles, then lets it run again. Returns 1 if the lock output
// fell while it was stopped.
int bench_reference_gap(unsigned cycles);

// Ring frequency in kHz over measure_cycles reference cycles, after settle_cycles of waiting
uint32_t bench_ring_khz(unsigned settle_cycles, unsigned measure_cycles);

// The bring-up program, run by the bench once the logic is out of reset
int bringup_main(void);

#endif
