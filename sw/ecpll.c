/* ecpll bring-up driver */
#include <stddef.h>
#include <string.h>

#include "ecpll.h"

static uint8_t poll_status(const struct ecpll *pll, struct ecpll_report *report)
{
    uint8_t status = pll->read(pll->context, ECPLL_REG_STATUS);

    if (report != NULL) {
        report->status = status;
        report->seen_high |= status;
        report->seen_low |= (uint8_t)~status;
    }
    return status;
}

uint8_t ecpll_status(const struct ecpll *pll)
{
    return pll->read(pll->context, ECPLL_REG_STATUS);
}

/* A BAD_WRITE left from an earlier access is cleared first, so that the bit read afterwards
   belongs to this write alone. */
int ecpll_write_register(const struct ecpll *pll, uint8_t address, uint8_t value)
{
    if (ecpll_status(pll) & ECPLL_STATUS_BAD_WRITE)
        pll->write(pll->context, ECPLL_REG_STATUS, ECPLL_STATUS_BAD_WRITE);

    pll->write(pll->context, address, value);
    pll->wait_ref(pll->context, ECPLL_STROBE_REF);

    if (ecpll_status(pll) & ECPLL_STATUS_BAD_WRITE)
        return ECPLL_REJECTED;
    return ECPLL_OK;
}

/* LOL is cleared through a registered strobe one REF cycle after the write, so we wait before
   reading it back. A cause of LOL that still holds wins over the clear. */
int ecpll_clear_status(const struct ecpll *pll, uint8_t bits, struct ecpll_report *report)
{
    uint8_t status;

    if (bits == 0 || (bits & ~ECPLL_STATUS_CLEARABLE) != 0)
        return ECPLL_BAD_ARGUMENT;

    pll->write(pll->context, ECPLL_REG_STATUS, bits);
    pll->wait_ref(pll->context, ECPLL_STROBE_REF);

    status = poll_status(pll, report);
    if (status & bits & ECPLL_STATUS_LOL)
        return ECPLL_LOL_HELD;
    return ECPLL_OK;
}

/* poll until every bit of want is set, or the limit runs out */
static int wait_for(const struct ecpll *pll, uint8_t want, uint32_t limit_ref,
                    struct ecpll_report *report, uint32_t *taken_ref)
{
    uint32_t waited = 0;
    uint8_t status;

    for (;;) {
        pll->wait_ref(pll->context, ECPLL_POLL_REF);
        waited += ECPLL_POLL_REF;
        status = poll_status(pll, report);

        if ((status & want) == want) {
            if (taken_ref != NULL)
                *taken_ref = waited;
            return ECPLL_OK;
        }

        /* a saturated trim keeps the clock running, but READY never comes */
        if ((want & ECPLL_STATUS_READY) &&
            (status & (ECPLL_STATUS_LOCK | ECPLL_STATUS_TRIM_FAIL)) ==
                (ECPLL_STATUS_LOCK | ECPLL_STATUS_TRIM_FAIL))
            return ECPLL_TRIM_FAILED;

        if (waited >= limit_ref)
            break;
    }

    if ((want & ECPLL_STATUS_READY) && (status & ECPLL_STATUS_LOCK))
        return ECPLL_NOT_READY;
    return ECPLL_NO_LOCK;
}

/* BAND_FAIL and LOCK_TIMEOUT do not end the wait, because the sequencer restarts by itself
   after either and can still lock within the limit. */
int ecpll_wait_lock(const struct ecpll *pll, uint32_t limit_ref, struct ecpll_report *report)
{
    return wait_for(pll, ECPLL_STATUS_LOCK, limit_ref, report,
                    report != NULL ? &report->lock_ref : NULL);
}

int ecpll_wait_ready(const struct ecpll *pll, uint32_t limit_ref, struct ecpll_report *report)
{
    return wait_for(pll, ECPLL_STATUS_LOCK | ECPLL_STATUS_READY, limit_ref, report,
                    report != NULL ? &report->ready_ref : NULL);
}

/* LOCK falls one REF cycle after the edge that takes the write, and the first poll comes only
   after a wait, so an old LOCK is never read as the new one. */
int ecpll_change_ratio(const struct ecpll *pll, unsigned ratio, struct ecpll_report *report)
{
    int result;

    if (report != NULL)
        memset(report, 0, sizeof *report);
    if (ratio < ECPLL_RATIO_MIN || ratio > ECPLL_RATIO_MAX)
        return ECPLL_BAD_ARGUMENT;

    result = ecpll_write_register(pll, ECPLL_REG_RATIO, (uint8_t)(ratio - ECPLL_RATIO_MIN));
    if (result != ECPLL_OK)
        return result;

    result = ecpll_wait_lock(pll, ECPLL_LOCK_LIMIT_REF, report);
    if (result != ECPLL_OK)
        return result;
    return ecpll_wait_ready(pll, ECPLL_READY_LIMIT_REF, report);
}

int ecpll_start(const struct ecpll *pll, unsigned ratio, struct ecpll_report *report)
{
    if (ratio < ECPLL_RATIO_MIN || ratio > ECPLL_RATIO_MAX) {
        if (report != NULL)
            memset(report, 0, sizeof *report);
        return ECPLL_BAD_ARGUMENT;
    }

    /* flags of an earlier run; the restart clears LOL as well */
    pll->write(pll->context, ECPLL_REG_STATUS, ECPLL_STATUS_CLEARABLE);
    return ecpll_change_ratio(pll, ratio, report);
}

unsigned ecpll_ratio(const struct ecpll *pll)
{
    return (pll->read(pll->context, ECPLL_REG_RATIO) & ECPLL_RATIO_NSEL) + ECPLL_RATIO_MIN;
}

int ecpll_set_pump_code(const struct ecpll *pll, unsigned ratio, unsigned code)
{
    if (ratio < ECPLL_RATIO_MIN || ratio > ECPLL_RATIO_MAX)
        return ECPLL_BAD_ARGUMENT;
    if (code < ECPLL_ICP_MIN || code > ECPLL_ICP_MAX)
        return ECPLL_BAD_ARGUMENT;
    return ecpll_write_register(pll, (uint8_t)(ECPLL_REG_ICP_N3 + ratio - ECPLL_RATIO_MIN),
                                (uint8_t)code);
}

int ecpll_trim_code(uint8_t trim)
{
    int magnitude = trim & ECPLL_TRIM_MAGNITUDE;

    return (trim & ECPLL_TRIM_SIGN) ? magnitude : -magnitude;
}

void ecpll_read_codes(const struct ecpll *pll, struct ecpll_codes *codes)
{
    codes->band = pll->read(pll->context, ECPLL_REG_BAND) & ECPLL_BAND_CODE;
    codes->ctr = pll->read(pll->context, ECPLL_REG_CTR);
    codes->trim = ecpll_trim_code(pll->read(pll->context, ECPLL_REG_TRIM));
}

const char *ecpll_result_name(int result)
{
    switch (result) {
    case ECPLL_OK:
        return "ok";
    case ECPLL_BAD_ARGUMENT:
        return "bad argument";
    case ECPLL_REJECTED:
        return "rejected";
    case ECPLL_NO_LOCK:
        return "no lock";
    case ECPLL_NOT_READY:
        return "not ready";
    case ECPLL_TRIM_FAILED:
        return "trim failed";
    case ECPLL_LOL_HELD:
        return "LOL held";
    default:
        return "unknown";
    }
}
