#include "isslo.h"

#include <stddef.h>

#include "isslo_regs.h"

#define OFFSET(reg) ((uint32_t)offsetof(isslo_regs_t, reg))

#define FIELD_MASK(reg, field) ((uint32_t)ISSLO_REGS__##reg##__##field##_bm)
#define FIELD_POSITION(reg, field) (ISSLO_REGS__##reg##__##field##_bp)
#define FIELD_GET(reg, field, value) (((value) & FIELD_MASK(reg, field)) >> FIELD_POSITION(reg, field))
#define FIELD_PUT(reg, field, value) (((uint32_t)(value) << FIELD_POSITION(reg, field)) & FIELD_MASK(reg, field))

// The logic clears lock two reference cycles after a ctrl write. A status read that reaches the block
// sooner, on a faster bus or through a write buffer, still shows the lock of the previous setting, so
// every ctrl write waits for lock to clear before a lock wait can trust it.
#define STALE_LOCK_POLLS 16u

static uint32_t read_register(struct isslo *device, uint32_t offset)
{
    return device->read(device->bus, offset);
}

static void write_register(struct isslo *device, uint32_t offset, uint32_t value)
{
    device->write(device->bus, offset, value);
}

static int write_ctrl(struct isslo *device, bool enable, unsigned ratio)
{
    uint32_t value = FIELD_PUT(CTRL, ENABLE, enable ? 1u : 0u) | FIELD_PUT(CTRL, RATIO, ratio);
    unsigned poll;

    write_register(device, OFFSET(ctrl), value);

    for (poll = 0; poll < STALE_LOCK_POLLS; poll++) {
        if (!FIELD_GET(STATUS, LOCK, read_register(device, OFFSET(status))))
            return ISSLO_OK;
    }
    return ISSLO_ERROR_NO_RESPONSE;
}

// INITIALISATION
// The span field is written with its reset value, in case earlier software changed it. The trim needs that
// one value on every part and supply. Every other calibration constant keeps its reset value.
int isslo_init(struct isslo *device, const struct isslo_config *config)
{
    uint32_t taps;

    if (device == NULL || config == NULL || config->read == NULL || config->write == NULL)
        return ISSLO_ERROR_ARGUMENT;
    if (config->lock_polls == 0)
        return ISSLO_ERROR_ARGUMENT;

    device->read = config->read;
    device->write = config->write;
    device->bus = config->bus;
    device->lock_polls = config->lock_polls;
    device->ratio = 0;
    device->polls = 0;

    write_register(device, OFFSET(ctrl), FIELD_PUT(CTRL, ENABLE, 0u) | FIELD_PUT(CTRL, RATIO, ISSLO_RATIO_MAX));

    taps = read_register(device, OFFSET(taps));
    taps &= ~FIELD_MASK(TAPS, SPAN);
    taps |= FIELD_PUT(TAPS, SPAN, ISSLO_REGS__TAPS__SPAN_reset);
    write_register(device, OFFSET(taps), taps);
    if (read_register(device, OFFSET(taps)) != taps)
        return ISSLO_ERROR_NO_RESPONSE;
    return ISSLO_OK;
}

// RATIO
// A write starts the search, or counts the band in use again and steps in it when the new rate lies inside
// that band. Either way the output stays stopped until the logic reports lock.
int isslo_set_ratio(struct isslo *device, unsigned ratio)
{
    if (device == NULL)
        return ISSLO_ERROR_ARGUMENT;
    if (ratio < ISSLO_RATIO_MIN || ratio > ISSLO_RATIO_MAX)
        return ISSLO_ERROR_RATIO;

    device->ratio = ratio;
    return write_ctrl(device, true, ratio);
}

int isslo_power_down(struct isslo *device)
{
    if (device == NULL)
        return ISSLO_ERROR_ARGUMENT;
    return write_ctrl(device, false, device->ratio ? device->ratio : ISSLO_RATIO_MAX);
}

// LOCK
// The limit is counted in status reads. The logic sets fail on its own timeout well inside any limit that
// covers a full search, so a timeout here means the logic stopped answering or was never enabled.
int isslo_wait_lock(struct isslo *device)
{
    uint32_t status;

    if (device == NULL)
        return ISSLO_ERROR_ARGUMENT;

    for (device->polls = 1; device->polls <= device->lock_polls; device->polls++) {
        status = read_register(device, OFFSET(status));
        if (FIELD_GET(STATUS, FAIL, status))
            return ISSLO_ERROR_FAIL;
        if (FIELD_GET(STATUS, LOCK, status))
            return ISSLO_OK;
    }
    device->polls = device->lock_polls;
    return ISSLO_ERROR_TIMEOUT;
}

// STATUS
int isslo_read_status(struct isslo *device, struct isslo_status *status)
{
    uint32_t value;
    uint32_t cause;

    if (device == NULL || status == NULL)
        return ISSLO_ERROR_ARGUMENT;

    value = read_register(device, OFFSET(status));
    status->locked = FIELD_GET(STATUS, LOCK, value) != 0;
    status->failed = FIELD_GET(STATUS, FAIL, value) != 0;
    status->state = FIELD_GET(STATUS, STATE, value);
    status->band = FIELD_GET(STATUS, BAND, value);
    status->icp_code = FIELD_GET(STATUS, ICP_CODE, value);
    status->last_count = FIELD_GET(STATUS, COUNT, value);

    cause = read_register(device, OFFSET(fail_cause));
    status->cause = 0;
    if (FIELD_GET(FAIL_CAUSE, SLOW, cause))
        status->cause |= ISSLO_CAUSE_SLOW;
    if (FIELD_GET(FAIL_CAUSE, ZERO, cause))
        status->cause |= ISSLO_CAUSE_ZERO;
    if (FIELD_GET(FAIL_CAUSE, TIMEOUT, cause))
        status->cause |= ISSLO_CAUSE_TIMEOUT;
    if (FIELD_GET(FAIL_CAUSE, RANGE, cause))
        status->cause |= ISSLO_CAUSE_RANGE;
    return ISSLO_OK;
}

// RECOVERY
// Called once the reference runs again. The logic sees the loss from the divider clock and searches again
// by itself when the reference returns. If that search fails or never locks, the last ratio is written
// again, which clears fail and starts a fresh search.
int isslo_recover(struct isslo *device)
{
    int result;

    if (device == NULL)
        return ISSLO_ERROR_ARGUMENT;
    if (device->ratio == 0)
        return ISSLO_ERROR_RATIO;

    result = isslo_wait_lock(device);
    if (result == ISSLO_OK)
        return ISSLO_OK;

    result = isslo_set_ratio(device, device->ratio);
    if (result != ISSLO_OK)
        return result;
    return isslo_wait_lock(device);
}

const char *isslo_result_name(int result)
{
    switch (result) {
    case ISSLO_OK:
        return "ok";
    case ISSLO_ERROR_ARGUMENT:
        return "argument";
    case ISSLO_ERROR_RATIO:
        return "ratio";
    case ISSLO_ERROR_FAIL:
        return "fail";
    case ISSLO_ERROR_TIMEOUT:
        return "timeout";
    case ISSLO_ERROR_NO_RESPONSE:
        return "no_response";
    default:
        return "unknown";
    }
}
