#include <stdbool.h>
#include <stdio.h>

#include "bringup_bench.h"
#include "isslo.h"

// A status read takes three reference cycles on the bench's bus, so 2000 polls allow 24 us, against a
// search of about 1 us and the logic's own lock timeout of 4 us after the pump is enabled.
#define LOCK_POLLS 2000u

#define SETTLE_CYCLES 250u          // 1 us after lock before the ring is measured
#define MEASURE_CYCLES 250u
#define REFERENCE_GAP_CYCLES 2500u  // 10 us
#define MHZ_PER_RATIO 250.0
#define FREQUENCY_TOLERANCE 5.0e-4

#define WALK_STEPS (2u * (ISSLO_RATIO_MAX - ISSLO_RATIO_MIN) + 1u)

static void format_cause(unsigned cause, char *text, size_t size)
{
    static const struct {
        unsigned bit;
        const char *name;
    } causes[] = {
        {ISSLO_CAUSE_SLOW, "slow"},
        {ISSLO_CAUSE_ZERO, "zero"},
        {ISSLO_CAUSE_TIMEOUT, "timeout"},
        {ISSLO_CAUSE_RANGE, "range"},
    };
    size_t used = 0;
    size_t k;

    snprintf(text, size, "none");
    for (k = 0; k < sizeof causes / sizeof causes[0]; k++) {
        if (cause & causes[k].bit) {
            int written = snprintf(text + used, size - used, "%s%s", used ? "+" : "", causes[k].name);
            if (written < 0 || (size_t)written >= size - used)
                return;
            used += (size_t)written;
        }
    }
}

static bool frequency_right(double ring_mhz, unsigned ratio)
{
    double target = MHZ_PER_RATIO * ratio;
    double error = ring_mhz / target - 1.0;
    return error < FREQUENCY_TOLERANCE && error > -FREQUENCY_TOLERANCE;
}

// The outcome of a step: the driver's result, the status and cause read after it, and the ring's rate
static bool report(const char *label, struct isslo *device, unsigned ratio, int result, bool extra_condition)
{
    struct isslo_status status = {0};
    double ring_mhz = 0.0;
    char cause[40];
    bool pass;

    if (result == ISSLO_OK)
        ring_mhz = bench_ring_khz(SETTLE_CYCLES, MEASURE_CYCLES) / 1.0e3;
    if (isslo_read_status(device, &status) != ISSLO_OK)
        result = ISSLO_ERROR_ARGUMENT;
    format_cause(status.cause, cause, sizeof cause);

    pass = extra_condition && result == ISSLO_OK && status.locked && !status.failed && status.cause == 0
           && frequency_right(ring_mhz, ratio);
    printf("%s ratio=%u result=%s polls=%u lock=%d fail=%d state=%u band=%u icp_code=%u count=%u cause=%s "
           "ring_mhz=%.3f pass=%d\n",
           label, ratio, isslo_result_name(result), device->polls, status.locked, status.failed, status.state,
           status.band, status.icp_code, status.last_count, cause, ring_mhz, pass);
    fflush(stdout);
    return pass;
}

int bringup_main(void)
{
    struct isslo device;
    struct isslo_config config = {
        .read = bench_read,
        .write = bench_write,
        .bus = NULL,
        .lock_polls = LOCK_POLLS,
    };
    bool passed[ISSLO_RATIO_MAX + 1];
    unsigned ratios_locked = 0;
    unsigned ratio;
    unsigned step;
    int lock_fell;
    int result;
    bool recovered;

    result = isslo_init(&device, &config);
    if (result != ISSLO_OK) {
        printf("error the driver did not initialise: %s\n", isslo_result_name(result));
        return 1;
    }

    // RATIO WALK
    // 10 up to 20 and back down, one step at a time. A ratio counts only if every visit locked.
    for (ratio = ISSLO_RATIO_MIN; ratio <= ISSLO_RATIO_MAX; ratio++)
        passed[ratio] = true;

    for (step = 0; step < WALK_STEPS; step++) {
        char label[32];
        unsigned span = ISSLO_RATIO_MAX - ISSLO_RATIO_MIN;

        ratio = step <= span ? ISSLO_RATIO_MIN + step : ISSLO_RATIO_MAX - (step - span);
        result = isslo_set_ratio(&device, ratio);
        if (result == ISSLO_OK)
            result = isslo_wait_lock(&device);
        snprintf(label, sizeof label, "step index=%u", step + 1);
        if (!report(label, &device, ratio, result, true))
            passed[ratio] = false;
    }

    for (ratio = ISSLO_RATIO_MIN; ratio <= ISSLO_RATIO_MAX; ratio++)
        ratios_locked += passed[ratio];

    // LOSS OF REFERENCE
    // Only a gap that the logic noticed counts, so the bench reports whether lock fell during it.
    lock_fell = bench_reference_gap(REFERENCE_GAP_CYCLES);
    result = isslo_recover(&device);
    printf("reference_gap cycles=%u lock_fell=%d\n", REFERENCE_GAP_CYCLES, lock_fell);
    recovered = report("recover", &device, device.ratio, result, lock_fell == 1);

    printf("ratios_locked = %u\n", ratios_locked);
    printf("ref_loss_recovered = %d\n", recovered);
    fflush(stdout);
    return 0;
}
