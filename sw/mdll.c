/* MDLL register driver and bring-up */

#include "mdll.h"

#include <stdarg.h>
#include <stdio.h>
#include <string.h>

enum target {
    UNTIL_IDLE,
    UNTIL_STARTED,
    UNTIL_BAND,
    UNTIL_LOCKED,
    UNTIL_REFERENCE
};

static const char *register_name(unsigned offset)
{
    switch (offset) {
    case MDLL_CTRL:        return "CTRL";
    case MDLL_STATUS:      return "STATUS";
    case MDLL_CODES:       return "CODES";
    case MDLL_EVENTS:      return "EVENTS";
    case MDLL_LOCK_CYCLES: return "LOCK_CYCLES";
    default:               return "no register";
    }
}

/* Log a refusal or a failure and pass its code on */
static int complain(struct mdll_device *device, int result, const char *format, ...)
{
    char message[200];
    int length;
    va_list arguments;

    if (device == NULL || device->bus.log == NULL)
        return result;
    length = snprintf(message, sizeof message, "mdll: %s: ", mdll_result_name(result));
    if (length < 0 || (size_t)length >= sizeof message)
        return result;
    va_start(arguments, format);
    vsnprintf(message + length, sizeof message - (size_t)length, format, arguments);
    va_end(arguments);
    device->bus.log(device->bus.context, message);
    return result;
}

void mdll_init(struct mdll_device *device, const struct mdll_bus *bus, uint32_t base)
{
    memset(device, 0, sizeof *device);
    if (bus != NULL)
        device->bus = *bus;
    device->base = base;
    device->poll_limit = MDLL_POLL_LIMIT;
    device->poll_gap = MDLL_POLL_GAP;
    device->recover_limit = MDLL_RECOVER_LIMIT;
}

int mdll_register_known(unsigned offset)
{
    return offset == MDLL_CTRL || offset == MDLL_STATUS || offset == MDLL_CODES ||
           offset == MDLL_EVENTS || offset == MDLL_LOCK_CYCLES;
}

int mdll_register_writable(unsigned offset)
{
    return offset == MDLL_CTRL || offset == MDLL_EVENTS;
}

int mdll_read(struct mdll_device *device, unsigned offset, uint16_t *value)
{
    if (device == NULL || device->bus.read == NULL || value == NULL)
        return complain(device, MDLL_ERR_ARGUMENT, "read without a device, a bus or a place for the value");
    if (!mdll_register_known(offset))
        return complain(device, MDLL_ERR_ADDRESS, "read of offset 0x%02X refused, no register there", offset);
    if (device->bus.read(device->bus.context, device->base + offset, value) != 0)
        return complain(device, MDLL_ERR_BUS, "read of %s (0x%02X) ended with a slave error",
                        register_name(offset), offset);
    return MDLL_OK;
}

int mdll_write(struct mdll_device *device, unsigned offset, uint16_t value)
{
    if (device == NULL || device->bus.write == NULL)
        return complain(device, MDLL_ERR_ARGUMENT, "write without a device or a bus");
    if (!mdll_register_known(offset))
        return complain(device, MDLL_ERR_ADDRESS, "write of 0x%04X to offset 0x%02X refused, no register there",
                        value, offset);
    if (!mdll_register_writable(offset))
        return complain(device, MDLL_ERR_READ_ONLY, "write of 0x%04X to %s (0x%02X) refused, the register is read-only",
                        value, register_name(offset), offset);
    if (device->bus.write(device->bus.context, device->base + offset, value) != 0)
        return complain(device, MDLL_ERR_BUS, "write to %s (0x%02X) ended with a slave error",
                        register_name(offset), offset);
    return MDLL_OK;
}

int mdll_read_status(struct mdll_device *device, struct mdll_status *status)
{
    uint16_t word, codes;
    int result;

    result = mdll_read(device, MDLL_STATUS, &word);
    if (result == MDLL_OK)
        result = mdll_read(device, MDLL_CODES, &codes);
    if (result != MDLL_OK)
        return result;
    status->locked = word & MDLL_STATUS_LOCKED;
    status->error = (word & MDLL_STATUS_ERROR_MASK) >> MDLL_STATUS_ERROR_SHIFT;
    status->lost = (word & MDLL_STATUS_LOST) != 0;
    status->state = (word & MDLL_STATUS_STATE_MASK) >> MDLL_STATUS_STATE_SHIFT;
    status->band = codes & MDLL_CODES_BAND_MASK;
    status->trim = (codes & MDLL_CODES_TRIM_MASK) >> MDLL_CODES_TRIM_SHIFT;
    return MDLL_OK;
}

static int nsel_of(int ratio)
{
    switch (ratio) {
    case 12: return 0;
    case 14: return 1;
    case 16: return 2;
    default: return -1;
    }
}

int mdll_enable(struct mdll_device *device, int ratio)
{
    uint16_t control;
    int nsel = nsel_of(ratio);
    int result;

    if (nsel < 0)
        return complain(device, MDLL_ERR_ARGUMENT, "N = %d, the MDLL runs at N = 12, 14 or 16", ratio);
    result = mdll_read(device, MDLL_CTRL, &control);
    if (result != MDLL_OK)
        return result;
    control &= MDLL_CTRL_IRQ_LOCK | MDLL_CTRL_IRQ_ERROR;
    control |= (uint16_t)((unsigned)nsel << MDLL_CTRL_NSEL_SHIFT) | MDLL_CTRL_ENABLE;
    return mdll_write(device, MDLL_CTRL, control);
}

static int reached(enum target target, const struct mdll_status *status)
{
    switch (target) {
    case UNTIL_IDLE:
        return status->state == MDLL_STATE_IDLE && status->error == MDLL_LOGIC_NONE && !status->locked;
    case UNTIL_STARTED:
        return status->state != MDLL_STATE_IDLE || status->locked;
    case UNTIL_BAND:
        return status->locked || (status->state >= MDLL_STATE_CLOSE && status->state <= MDLL_STATE_LOCKED);
    case UNTIL_LOCKED:
        return status->locked != 0;
    case UNTIL_REFERENCE:
        return !status->lost;
    }
    return 0;
}

static int timeout_of(enum target target)
{
    switch (target) {
    case UNTIL_IDLE:      return MDLL_ERR_STOP_TIMEOUT;
    case UNTIL_STARTED:   return MDLL_ERR_START;
    case UNTIL_REFERENCE: return MDLL_ERR_REF_LOST;
    default:              return MDLL_ERR_LOCK_TIMEOUT;
    }
}

static const char *target_name(enum target target)
{
    switch (target) {
    case UNTIL_IDLE:      return "idle";
    case UNTIL_STARTED:   return "the sequencer to start";
    case UNTIL_BAND:      return "a band";
    case UNTIL_LOCKED:    return "lock";
    case UNTIL_REFERENCE: return "the reference";
    }
    return "nothing";
}

/* Poll STATUS until a target, an error or the end of the budget */
static int poll(struct mdll_device *device, enum target target, unsigned *budget, unsigned *polls,
                struct mdll_status *status)
{
    unsigned taken = 0;
    int result;

    if (*budget == 0)
        memset(status, 0, sizeof *status);
    while (*budget > 0) {
        if (taken > 0 && device->bus.wait != NULL)
            device->bus.wait(device->bus.context, device->poll_gap);
        result = mdll_read_status(device, status);
        if (result != MDLL_OK)
            return result;
        (*budget)--;
        (*polls)++;
        taken++;

        if (target != UNTIL_REFERENCE && status->lost)
            return complain(device, MDLL_ERR_REF_LOST, "reference lost, STATUS shows error %u", status->error);

        /* Skip the error code while stopping, because the old one shows for a few cycles */
        if (target != UNTIL_IDLE && target != UNTIL_REFERENCE) {
            if (status->error == MDLL_LOGIC_RANGE)
                return complain(device, MDLL_ERR_RANGE, "the target lies outside every band (logic error 1, band %u)",
                                status->band);
            if (status->error == MDLL_LOGIC_TRIM)
                return complain(device, MDLL_ERR_TRIM, "the trim did not converge (logic error 2, band %u, trim %u)",
                                status->band, status->trim);
        }
        if (reached(target, status))
            return MDLL_OK;
    }
    return complain(device, timeout_of(target),
                    "poll limit of %u reached, %u of them waiting for %s (state %u, error %u, band %u, trim %u)",
                    device->poll_limit, taken, target_name(target), status->state, status->error, status->band, status->trim);
}

int mdll_disable(struct mdll_device *device)
{
    struct mdll_status status;
    uint16_t control;
    unsigned budget, polls = 0;
    int result;

    if (device == NULL)
        return MDLL_ERR_ARGUMENT;
    result = mdll_read(device, MDLL_CTRL, &control);
    if (result == MDLL_OK)
        result = mdll_write(device, MDLL_CTRL, (uint16_t)(control & ~MDLL_CTRL_ENABLE));
    if (result != MDLL_OK)
        return result;

    /* Wait for idle with the error cleared */
    budget = device->poll_limit;
    return poll(device, UNTIL_IDLE, &budget, &polls, &status);
}

int mdll_wait_lock(struct mdll_device *device, struct mdll_report *report)
{
    struct mdll_status status;
    unsigned budget;
    uint16_t cycles, events;
    int result;

    if (device == NULL || report == NULL)
        return MDLL_ERR_ARGUMENT;
    memset(&status, 0, sizeof status);
    budget = device->poll_limit;

    /* Follow power-up, band search and trim */
    result = poll(device, UNTIL_STARTED, &budget, &report->start_polls, &status);
    if (result == MDLL_OK) {
        result = poll(device, UNTIL_BAND, &budget, &report->band_polls, &status);
        report->band = status.band;
    }
    if (result == MDLL_OK)
        result = poll(device, UNTIL_LOCKED, &budget, &report->lock_polls, &status);
    report->last = status;
    if (result != MDLL_OK)
        return result;
    report->band = status.band;
    report->trim = status.trim;

    /* Read the lock time and clear the lock event */
    result = mdll_read(device, MDLL_LOCK_CYCLES, &cycles);
    if (result != MDLL_OK)
        return result;
    report->lock_cycles = cycles;
    result = mdll_read(device, MDLL_EVENTS, &events);
    if (result == MDLL_OK)
        result = mdll_write(device, MDLL_EVENTS, MDLL_EVENT_LOCK);
    report->events = events;
    return result;
}

int mdll_bringup(struct mdll_device *device, int ratio, struct mdll_report *report)
{
    unsigned attempts = 0;
    int result;

    if (device == NULL || report == NULL)
        return MDLL_ERR_ARGUMENT;
    memset(report, 0, sizeof *report);
    report->ratio = ratio;
    if (nsel_of(ratio) < 0)
        return complain(device, MDLL_ERR_ARGUMENT, "N = %d, the MDLL runs at N = 12, 14 or 16", ratio);

    /* Stop, clear the events and power up at N */
    result = mdll_disable(device);
    if (result == MDLL_OK)
        result = mdll_write(device, MDLL_EVENTS, MDLL_EVENT_LOCK | MDLL_EVENT_ERROR);
    if (result == MDLL_OK)
        result = mdll_enable(device, ratio);
    if (result != MDLL_OK)
        return result;

    /* Poll lock, riding out a lost reference */
    result = mdll_wait_lock(device, report);
    while (result == MDLL_ERR_REF_LOST && attempts++ < device->recover_limit)
        result = mdll_recover(device, report);
    return result;
}

int mdll_check(struct mdll_device *device, struct mdll_status *status)
{
    int result;

    if (status == NULL)
        return complain(device, MDLL_ERR_ARGUMENT, "check without a place for the status");
    result = mdll_read_status(device, status);
    if (result != MDLL_OK)
        return result;
    if (status->lost)
        return complain(device, MDLL_ERR_REF_LOST, "reference lost");
    if (status->error == MDLL_LOGIC_RANGE)
        return complain(device, MDLL_ERR_RANGE, "stopped on logic error 1");
    if (status->error == MDLL_LOGIC_TRIM)
        return complain(device, MDLL_ERR_TRIM, "stopped on logic error 2");
    if (!status->locked)
        return complain(device, MDLL_ERR_LOCK_LOST, "not locked (state %u, error %u)", status->state, status->error);
    return MDLL_OK;
}

int mdll_recover(struct mdll_device *device, struct mdll_report *report)
{
    struct mdll_status status;
    unsigned budget;
    uint16_t control;
    int result;

    if (device == NULL || report == NULL)
        return MDLL_ERR_ARGUMENT;

    /* Wait for the reference to come back */
    budget = device->poll_limit;
    result = poll(device, UNTIL_REFERENCE, &budget, &report->loss_polls, &status);
    if (result != MDLL_OK)
        return result;
    report->recoveries++;

    /* Enable again if the sequencer was stopped meanwhile */
    result = mdll_read(device, MDLL_CTRL, &control);
    if (result == MDLL_OK && !(control & MDLL_CTRL_ENABLE))
        result = mdll_write(device, MDLL_CTRL, (uint16_t)(control | MDLL_CTRL_ENABLE));
    if (result != MDLL_OK)
        return result;

    /* The band search restarts by itself, so poll lock again */
    result = mdll_wait_lock(device, report);
    if (result == MDLL_ERR_START) {
        result = mdll_disable(device);
        if (result == MDLL_OK)
            result = mdll_write(device, MDLL_CTRL, (uint16_t)(control | MDLL_CTRL_ENABLE));
        if (result == MDLL_OK)
            result = mdll_wait_lock(device, report);
    }
    return result;
}

const char *mdll_result_name(int result)
{
    switch (result) {
    case MDLL_OK:               return "MDLL_OK";
    case MDLL_ERR_ADDRESS:      return "MDLL_ERR_ADDRESS";
    case MDLL_ERR_READ_ONLY:    return "MDLL_ERR_READ_ONLY";
    case MDLL_ERR_BUS:          return "MDLL_ERR_BUS";
    case MDLL_ERR_ARGUMENT:     return "MDLL_ERR_ARGUMENT";
    case MDLL_ERR_START:        return "MDLL_ERR_START";
    case MDLL_ERR_RANGE:        return "MDLL_ERR_RANGE";
    case MDLL_ERR_TRIM:         return "MDLL_ERR_TRIM";
    case MDLL_ERR_REF_LOST:     return "MDLL_ERR_REF_LOST";
    case MDLL_ERR_LOCK_TIMEOUT: return "MDLL_ERR_LOCK_TIMEOUT";
    case MDLL_ERR_LOCK_LOST:    return "MDLL_ERR_LOCK_LOST";
    case MDLL_ERR_STOP_TIMEOUT: return "MDLL_ERR_STOP_TIMEOUT";
    default:                    return "MDLL_ERR_UNKNOWN";
    }
}

const char *mdll_result_text(int result)
{
    switch (result) {
    case MDLL_OK:               return "success";
    case MDLL_ERR_ADDRESS:      return "no register at that offset";
    case MDLL_ERR_READ_ONLY:    return "write to a read-only register";
    case MDLL_ERR_BUS:          return "slave error on the bus";
    case MDLL_ERR_ARGUMENT:     return "argument out of range";
    case MDLL_ERR_START:        return "the sequencer did not leave idle";
    case MDLL_ERR_RANGE:        return "the target lies outside every band";
    case MDLL_ERR_TRIM:         return "the trim did not converge";
    case MDLL_ERR_REF_LOST:     return "the reference is lost";
    case MDLL_ERR_LOCK_TIMEOUT: return "no lock within the poll limit";
    case MDLL_ERR_LOCK_LOST:    return "not locked";
    case MDLL_ERR_STOP_TIMEOUT: return "the sequencer did not return to idle";
    default:                    return "unknown result";
    }
}
