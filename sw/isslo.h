#ifndef ISSLO_H
#define ISSLO_H

#include <stdbool.h>
#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

#define ISSLO_RATIO_MIN 10u
#define ISSLO_RATIO_MAX 20u

enum isslo_result {
    ISSLO_OK = 0,
    ISSLO_ERROR_ARGUMENT = -1,   // null pointer or a zero poll limit
    ISSLO_ERROR_RATIO = -2,      // ratio outside 10 to 20, nothing written
    ISSLO_ERROR_FAIL = -3,       // the logic set fail; isslo_read_status gives the cause
    ISSLO_ERROR_TIMEOUT = -4,    // no lock within the poll limit
    ISSLO_ERROR_NO_RESPONSE = -5 // the lock of the previous setting did not clear after a ctrl write
};

// Fail causes, decoded from the fail_cause register
enum isslo_cause {
    ISSLO_CAUSE_SLOW = 1u << 0,     // band 8 at the fast-end tap too slow for the ratio
    ISSLO_CAUSE_ZERO = 1u << 1,     // a calibration count was zero
    ISSLO_CAUSE_TIMEOUT = 1u << 2,  // no lock within the logic's own timeout
    ISSLO_CAUSE_RANGE = 1u << 3     // ratio outside 10 to 20
};

// Register access hooks. offset is the byte offset from the block's base address.
typedef uint32_t (*isslo_read_hook)(void *bus, uint32_t offset);
typedef void (*isslo_write_hook)(void *bus, uint32_t offset, uint32_t value);

struct isslo_config {
    isslo_read_hook read;
    isslo_write_hook write;
    void *bus;                  // handed back to both hooks
    unsigned lock_polls;        // status reads before a lock wait gives up
};

struct isslo {
    isslo_read_hook read;
    isslo_write_hook write;
    void *bus;
    unsigned lock_polls;
    unsigned ratio;             // last ratio written, 0 before the first
    unsigned polls;             // status reads taken by the last lock wait
};

struct isslo_status {
    bool locked;
    bool failed;
    unsigned state;             // sequencer state, 6 locked, 7 fail
    unsigned band;              // enabled slices, 1 to 8
    unsigned icp_code;          // pump code driven to the bias
    unsigned last_count;        // divider edges in the last window
    unsigned cause;             // enum isslo_cause bits, 0 unless failed
};

int isslo_init(struct isslo *device, const struct isslo_config *config);
int isslo_set_ratio(struct isslo *device, unsigned ratio);
int isslo_wait_lock(struct isslo *device);
int isslo_read_status(struct isslo *device, struct isslo_status *status);
int isslo_recover(struct isslo *device);
int isslo_power_down(struct isslo *device);
const char *isslo_result_name(int result);

#ifdef __cplusplus
}
#endif

#endif
