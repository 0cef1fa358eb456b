/* ecpll register block, as decoded by rtl/ecpll_regs.sv */
#ifndef ECPLL_REGS_H
#define ECPLL_REGS_H

/* addresses; 0x8 to 0xF read as 0 and reject every write */
#define ECPLL_REG_RATIO   0x0u
#define ECPLL_REG_ICP_N3  0x1u
#define ECPLL_REG_ICP_N4  0x2u
#define ECPLL_REG_ICP_N5  0x3u
#define ECPLL_REG_STATUS  0x4u
#define ECPLL_REG_BAND    0x5u
#define ECPLL_REG_CTR     0x6u
#define ECPLL_REG_TRIM    0x7u
#define ECPLL_REG_COUNT   0x10u

/* RATIO: NSEL 0, 1, 2 for N = 3, 4, 5; every legal write restarts the sequence */
#define ECPLL_RATIO_NSEL     0x03u
#define ECPLL_NSEL_MAX       2u
#define ECPLL_RATIO_MIN      3u
#define ECPLL_RATIO_MAX      5u
#define ECPLL_RATIO_RESET    2u

/* ICP_N3 to ICP_N5: Icp = code x IREF/4 */
#define ECPLL_ICP_CODE       0x1Fu
#define ECPLL_ICP_MIN        1u
#define ECPLL_ICP_MAX        31u
#define ECPLL_ICP_RESET      12u

/* STATUS; only LOL and BAD_WRITE may be written, with a one to clear them */
#define ECPLL_STATUS_LOCK         0x01u
#define ECPLL_STATUS_LOL          0x02u
#define ECPLL_STATUS_READY        0x04u
#define ECPLL_STATUS_BAND_FAIL    0x08u
#define ECPLL_STATUS_LOCK_TIMEOUT 0x10u
#define ECPLL_STATUS_TRIM_FAIL    0x20u
#define ECPLL_STATUS_BAD_WRITE    0x40u
#define ECPLL_STATUS_CLEARABLE    (ECPLL_STATUS_LOL | ECPLL_STATUS_BAD_WRITE)

/* BAND, code 0 is the fastest */
#define ECPLL_BAND_CODE      0x1Fu
#define ECPLL_BAND_RESET     16u

/* CTR */
#define ECPLL_CTR_RESET      128u

/* TRIM in sign and magnitude; the sign bit set lengthens the high time */
#define ECPLL_TRIM_SIGN      0x20u
#define ECPLL_TRIM_MAGNITUDE 0x1Fu
#define ECPLL_TRIM_RESET     0x20u

#endif
