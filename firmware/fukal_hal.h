/* Bus access for the FUKAL routines, supplied by the platform */

#ifndef FUKAL_HAL_H
#define FUKAL_HAL_H

#include <stdint.h>

/* Offsets are relative to the macro's base address. wait_us must return
 * after at least the given time; it is the routines' only sense of time. */
struct fukal_hal {
    uint32_t (*read)(void *context, uint32_t offset);
    void (*write)(void *context, uint32_t offset, uint32_t value);
    void (*wait_us)(void *context, uint32_t microseconds);
    void *context;
};

#endif
