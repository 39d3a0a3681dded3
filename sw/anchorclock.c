/* ============================================================================
 * anchorclock.c     reset, band search and lock wait
 * ============================================================================ */
#include "anchorclock.h"

/* ctrl carries AUTO, SEL, MANUAL and OE as laid out in CTRL; START and
 * SOFT_RESET in it are ignored. */
int anchorclock_bringup(anchorclock_read_fn read, anchorclock_write_fn write,
                        void *context, uint8_t target, uint8_t icp, uint8_t ctrl)
{
    uint8_t mode = ctrl & (uint8_t)~(ANCHORCLOCK_CTRL_START | ANCHORCLOCK_CTRL_SOFT_RESET);
    uint8_t lock_bits = ANCHORCLOCK_STATUS_LOCKED | ANCHORCLOCK_STATUS_CAL_DONE;
    unsigned poll;

    /* A bus with no block behind it reads a constant, which can look like
     * any STATUS value, so nothing is written before the ID matches. */
    if (read(context, ANCHORCLOCK_ID) != ANCHORCLOCK_ID_VALUE)
        return ANCHORCLOCK_NO_DEVICE;

    /* reset and configure */
    write(context, ANCHORCLOCK_CTRL, ANCHORCLOCK_CTRL_SOFT_RESET);
    write(context, ANCHORCLOCK_TARGET, target);
    write(context, ANCHORCLOCK_ICP, icp & 0x03u);
    write(context, ANCHORCLOCK_STATUS, ANCHORCLOCK_STATUS_LOL);

    /* search and wait */
    write(context, ANCHORCLOCK_CTRL, mode | ANCHORCLOCK_CTRL_START);

    for (poll = 0; poll < ANCHORCLOCK_POLL_LIMIT; poll++) {
        uint8_t status = read(context, ANCHORCLOCK_STATUS);

        if (status & ANCHORCLOCK_STATUS_CAL_FAIL)
            return ANCHORCLOCK_CAL_FAILED;
        if ((status & lock_bits) == lock_bits)
            return ANCHORCLOCK_LOCKED;
    }

    return ANCHORCLOCK_TIMEOUT;
}
