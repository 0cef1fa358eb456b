/* ecpll bring-up driver */
#ifndef ECPLL_H
#define ECPLL_H

#include <stdint.h>

#include "ecpll_regs.h"

#ifdef __cplusplus
extern "C" {
#endif

/* Register access and a time base, supplied by the platform. wait_ref must wait at least the
   given number of REF cycles, for example on a timer clocked by the same 100 MHz reference. */
struct ecpll {
    uint8_t (*read)(void *context, uint8_t address);
    void (*write)(void *context, uint8_t address, uint8_t value);
    void (*wait_ref)(void *context, uint32_t cycles);
    void *context;
};

enum ecpll_result {
    ECPLL_OK = 0,
    ECPLL_BAD_ARGUMENT = -1,
    ECPLL_REJECTED = -2,
    ECPLL_NO_LOCK = -3,
    ECPLL_NOT_READY = -4,
    ECPLL_TRIM_FAILED = -5,
    ECPLL_LOL_HELD = -6
};

/* what a call saw of STATUS */
struct ecpll_report {
    uint8_t status;
    uint8_t seen_high;
    uint8_t seen_low;
    uint32_t lock_ref;
    uint32_t ready_ref;
};

struct ecpll_codes {
    uint8_t band;
    uint8_t ctr;
    int trim;
};

/* time limits in REF cycles */
#define ECPLL_POLL_REF        10u
#define ECPLL_STROBE_REF      2u
#define ECPLL_LOCK_LIMIT_REF  2000u
#define ECPLL_READY_LIMIT_REF 800u

uint8_t ecpll_status(const struct ecpll *pll);
int ecpll_write_register(const struct ecpll *pll, uint8_t address, uint8_t value);
int ecpll_clear_status(const struct ecpll *pll, uint8_t bits, struct ecpll_report *report);

int ecpll_start(const struct ecpll *pll, unsigned ratio, struct ecpll_report *report);
int ecpll_change_ratio(const struct ecpll *pll, unsigned ratio, struct ecpll_report *report);
int ecpll_wait_lock(const struct ecpll *pll, uint32_t limit_ref, struct ecpll_report *report);
int ecpll_wait_ready(const struct ecpll *pll, uint32_t limit_ref, struct ecpll_report *report);

unsigned ecpll_ratio(const struct ecpll *pll);
int ecpll_set_pump_code(const struct ecpll *pll, unsigned ratio, unsigned code);
void ecpll_read_codes(const struct ecpll *pll, struct ecpll_codes *codes);
int ecpll_trim_code(uint8_t trim);
const char *ecpll_result_name(int result);

#ifdef __cplusplus
}
#endif

#endif
