/* FUKAL bring-up routine */

#ifndef FUKAL_BRINGUP_H
#define FUKAL_BRINGUP_H

#include <stdint.h>

#include "fukal_hal.h"

enum fukal_result {
    FUKAL_OK = 0,
    FUKAL_ERROR_CAL_FAIL = 1,
    FUKAL_ERROR_REF_LOST = 2,
    FUKAL_ERROR_TIMEOUT = 3,
    FUKAL_ERROR_NO_DEVICE = 4,
    FUKAL_ERROR_ARGUMENT = 5
};

struct fukal_config {
    unsigned n;           /* 31 or 32 */
    unsigned icp;         /* CTRL.icp code, 0 to 3 */
    unsigned auto_recal;  /* nonzero sets CTRL.auto_recal */
};

/* STATUS is read once every FUKAL_POLL_US. The lock bit asserts about 17.4 us
 * after the start write, at the end of the first 512-cycle count window after
 * CLOSE, or 4.1 us later when the phase misses that window. The timeout of 25
 * polls covers the later window with margin. */
#define FUKAL_POLL_US              1u
#define FUKAL_LOCK_TIMEOUT_POLLS   25u

/* polls allowed for the sequencer to reach OFF before a retry */
#define FUKAL_STOP_POLLS           8u

enum fukal_result fukal_bring_up(const struct fukal_hal *hal, const struct fukal_config *config);

#endif
