/* FUKAL bring-up: start or retune the macro and wait for lock */

#include "fukal_bringup.h"
#include "fukal_regs.h"

#define RESTART_FIELDS (FUKAL_CTRL_START | FUKAL_CTRL_NSEL | FUKAL_CTRL_ICP_MASK \
                        | FUKAL_CTRL_BAND_FORCE)

static uint32_t state_of(uint32_t status)
{
    return (status & FUKAL_STATUS_STATE_MASK) >> FUKAL_STATUS_STATE_SHIFT;
}

/* A state that only a running search or loop shows. */
static int running(uint32_t status)
{
    uint32_t state = state_of(status);

    return state >= FUKAL_STATE_BIAS && state <= FUKAL_STATE_CLOSE;
}

/* Stop a failed search, since a write of the same word would not restart it. */
static enum fukal_result stop(const struct fukal_hal *hal, uint32_t ctrl)
{
    uint32_t polls;
    uint32_t status;

    hal->write(hal->context, FUKAL_CTRL, ctrl & ~FUKAL_CTRL_START);
    for (polls = 0; ; polls++) {
        status = hal->read(hal->context, FUKAL_STATUS);
        if (status & FUKAL_STATUS_REF_LOST)
            return FUKAL_ERROR_REF_LOST;
        if (state_of(status) == FUKAL_STATE_OFF)
            return FUKAL_OK;
        if (polls == FUKAL_STOP_POLLS)
            return FUKAL_ERROR_TIMEOUT;
        hal->wait_us(hal->context, FUKAL_POLL_US);
    }
}

enum fukal_result fukal_bring_up(const struct fukal_hal *hal, const struct fukal_config *config)
{
    uint32_t word, ctrl, status, polls;
    int restart, fresh;
    enum fukal_result result;

    if (!hal || !hal->read || !hal->write || !hal->wait_us || !config)
        return FUKAL_ERROR_ARGUMENT;
    if ((config->n != 31 && config->n != 32) || config->icp > 3)
        return FUKAL_ERROR_ARGUMENT;

    if (hal->read(hal->context, FUKAL_ID) != FUKAL_ID_VALUE)
        return FUKAL_ERROR_NO_DEVICE;

    word = FUKAL_CTRL_START | (config->icp << FUKAL_CTRL_ICP_SHIFT);
    if (config->n == 32)
        word |= FUKAL_CTRL_NSEL;
    if (config->auto_recal)
        word |= FUKAL_CTRL_AUTO_RECAL;

    ctrl = hal->read(hal->context, FUKAL_CTRL);
    status = hal->read(hal->context, FUKAL_STATUS);
    if (status & FUKAL_STATUS_REF_LOST)
        return FUKAL_ERROR_REF_LOST;

    /* the register block's own rule for a write that restarts the sequencer */
    restart = ((ctrl ^ word) & RESTART_FIELDS) != 0;
    if (!restart && state_of(status) == FUKAL_STATE_FAIL) {
        result = stop(hal, ctrl);
        if (result != FUKAL_OK)
            return result;
        restart = 1;
    }

    hal->write(hal->context, FUKAL_STATUS, FUKAL_STATUS_LOL);
    hal->write(hal->context, FUKAL_CTRL, word);

    /* After a restarting write the first reads can still carry the state of
     * the old run. Results count only once a read shows the new run going. */
    fresh = !restart;
    for (polls = 0; ; polls++) {
        status = hal->read(hal->context, FUKAL_STATUS);
        if (status & FUKAL_STATUS_REF_LOST)
            return FUKAL_ERROR_REF_LOST;
        if (!fresh && running(status))
            fresh = 1;
        if (fresh) {
            if (status & FUKAL_STATUS_CAL_FAIL)
                return FUKAL_ERROR_CAL_FAIL;
            if ((status & FUKAL_STATUS_LOCKED) && (status & FUKAL_STATUS_CAL_DONE)
                && state_of(status) == FUKAL_STATE_LOCKED)
                return FUKAL_OK;
        }
        if (polls == FUKAL_LOCK_TIMEOUT_POLLS)
            return FUKAL_ERROR_TIMEOUT;
        hal->wait_us(hal->context, FUKAL_POLL_US);
    }
}
