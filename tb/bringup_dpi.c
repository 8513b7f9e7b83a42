#include <errno.h>
#include <pthread.h>
#include <semaphore.h>
#include <stdint.h>

#include "bringup_bench.h"

// The bring-up program runs on its own thread, because a DPI call cannot wait for simulated time. Each
// bench call hands one request to the simulation and sleeps until the answer comes back, so exactly one
// side runs at a time and a run is as repeatable as the simulation itself.
enum request_kind {
    REQUEST_READ = 1,
    REQUEST_WRITE = 2,
    REQUEST_REFERENCE_GAP = 3,
    REQUEST_RING_KHZ = 4,
    REQUEST_DONE = 5
};

static struct {
    int kind;
    uint32_t first;
    uint32_t second;
    uint32_t answer;
} exchange;

static sem_t request_ready;
static sem_t answer_ready;
static pthread_t program;

static void wait_for(sem_t *semaphore)
{
    while (sem_wait(semaphore) != 0 && errno == EINTR)
        ;
}

static uint32_t call_bench(int kind, uint32_t first, uint32_t second)
{
    exchange.kind = kind;
    exchange.first = first;
    exchange.second = second;
    sem_post(&request_ready);
    wait_for(&answer_ready);
    return exchange.answer;
}

// BENCH CALLS
uint32_t bench_read(void *bus, uint32_t offset)
{
    (void)bus;
    return call_bench(REQUEST_READ, offset, 0);
}

void bench_write(void *bus, uint32_t offset, uint32_t value)
{
    (void)bus;
    call_bench(REQUEST_WRITE, offset, value);
}

int bench_reference_gap(unsigned cycles)
{
    return (int)call_bench(REQUEST_REFERENCE_GAP, cycles, 0);
}

uint32_t bench_ring_khz(unsigned settle_cycles, unsigned measure_cycles)
{
    return call_bench(REQUEST_RING_KHZ, settle_cycles, measure_cycles);
}

static void *run_program(void *unused)
{
    int code;

    (void)unused;
    code = bringup_main();
    exchange.kind = REQUEST_DONE;
    exchange.first = (uint32_t)code;
    exchange.second = 0;
    sem_post(&request_ready);
    return NULL;
}

// DPI
int bringup_start(void)
{
    if (sem_init(&request_ready, 0, 0) != 0 || sem_init(&answer_ready, 0, 0) != 0)
        return 1;
    if (pthread_create(&program, NULL, run_program, NULL) != 0)
        return 1;
    return 0;
}

int bringup_request(int *first, int *second)
{
    wait_for(&request_ready);
    *first = (int)exchange.first;
    *second = (int)exchange.second;
    if (exchange.kind == REQUEST_DONE)
        pthread_join(program, NULL);
    return exchange.kind;
}

void bringup_answer(int value)
{
    exchange.answer = (uint32_t)value;
    sem_post(&answer_ready);
}
