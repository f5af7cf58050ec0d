/* FUKAL register map, byte offsets from the macro's APB base */

#ifndef FUKAL_REGS_H
#define FUKAL_REGS_H

#define FUKAL_CTRL    0x00u
#define FUKAL_BAND    0x04u
#define FUKAL_STATUS  0x08u
#define FUKAL_COUNT   0x0Cu
#define FUKAL_ID      0x10u

/* CTRL */
#define FUKAL_CTRL_START            (1u << 0)
#define FUKAL_CTRL_NSEL             (1u << 1)
#define FUKAL_CTRL_AUTO_RECAL       (1u << 2)
#define FUKAL_CTRL_ICP_SHIFT        3
#define FUKAL_CTRL_ICP_MASK         (3u << FUKAL_CTRL_ICP_SHIFT)
#define FUKAL_CTRL_BAND_FORCE       (1u << 5)

/* BAND */
#define FUKAL_BAND_MANUAL_SHIFT     0
#define FUKAL_BAND_MANUAL_MASK      (15u << FUKAL_BAND_MANUAL_SHIFT)
#define FUKAL_BAND_FOUND_SHIFT      8
#define FUKAL_BAND_FOUND_MASK       (15u << FUKAL_BAND_FOUND_SHIFT)

/* STATUS */
#define FUKAL_STATUS_STATE_SHIFT    0
#define FUKAL_STATUS_STATE_MASK     (7u << FUKAL_STATUS_STATE_SHIFT)
#define FUKAL_STATUS_CAL_DONE       (1u << 3)
#define FUKAL_STATUS_CAL_FAIL       (1u << 4)
#define FUKAL_STATUS_LOCKED         (1u << 5)
#define FUKAL_STATUS_LOL            (1u << 6)
#define FUKAL_STATUS_REF_LOST       (1u << 7)

/* STATUS.state */
#define FUKAL_STATE_OFF     0u
#define FUKAL_STATE_BIAS    1u
#define FUKAL_STATE_VCO     2u
#define FUKAL_STATE_SEARCH  3u
#define FUKAL_STATE_CLOSE   4u
#define FUKAL_STATE_LOCKED  5u
#define FUKAL_STATE_FAIL    6u

/* COUNT holds a 12-bit signed error, sign-extended to 32 bits */
#define FUKAL_COUNT_MASK    0xFFFFFFFFu

#define FUKAL_ID_VALUE      0x464B4C01u

#endif
