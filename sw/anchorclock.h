/* ============================================================================
 * anchorclock.h     bring-up of the anchorclock synthesizer
 * ============================================================================ */
#ifndef ANCHORCLOCK_H
#define ANCHORCLOCK_H

#include <stdint.h>

/* register map */
#define ANCHORCLOCK_CTRL    0u
#define ANCHORCLOCK_STATUS  1u
#define ANCHORCLOCK_BAND    2u
#define ANCHORCLOCK_ICP     3u
#define ANCHORCLOCK_TARGET  4u
#define ANCHORCLOCK_COUNT   5u
#define ANCHORCLOCK_ID      6u

/* CTRL bits */
#define ANCHORCLOCK_CTRL_START       0x01u
#define ANCHORCLOCK_CTRL_AUTO        0x02u
#define ANCHORCLOCK_CTRL_SEL_SHIFT   2u
#define ANCHORCLOCK_CTRL_SEL_MASK    0x0cu
#define ANCHORCLOCK_CTRL_MANUAL      0x10u
#define ANCHORCLOCK_CTRL_OE          0x20u
#define ANCHORCLOCK_CTRL_SOFT_RESET  0x80u

/* STATUS bits */
#define ANCHORCLOCK_STATUS_LOCKED    0x01u
#define ANCHORCLOCK_STATUS_CAL_DONE  0x02u
#define ANCHORCLOCK_STATUS_CAL_FAIL  0x04u
#define ANCHORCLOCK_STATUS_LOL       0x08u
#define ANCHORCLOCK_STATUS_BAND_SHIFT 4u
#define ANCHORCLOCK_STATUS_PHOK      0x80u

#define ANCHORCLOCK_ID_VALUE         0xacu

/* Every STATUS read takes at least one CLK100 cycle (10 ns) on the port, so
 * this many polls outlast the 40 us hardware time-out by at least 25 %. */
#define ANCHORCLOCK_POLL_LIMIT       5000u

/* results of anchorclock_bringup */
#define ANCHORCLOCK_LOCKED           0
#define ANCHORCLOCK_CAL_FAILED       1
#define ANCHORCLOCK_TIMEOUT          2
#define ANCHORCLOCK_NO_DEVICE        3

typedef uint8_t (*anchorclock_read_fn)(void *context, uint8_t address);
typedef void (*anchorclock_write_fn)(void *context, uint8_t address, uint8_t data);

int anchorclock_bringup(anchorclock_read_fn read, anchorclock_write_fn write,
                        void *context, uint8_t target, uint8_t icp, uint8_t ctrl);

#endif
