/* Driver checks on a scripted register block */

#include "mdll.h"

#include <stdio.h>
#include <string.h>

struct fake {
    uint16_t registers[8];
    const uint16_t *script;
    unsigned script_length;
    unsigned status_reads;
    unsigned transfers;
    unsigned waits;
    int slave_error;
    char message[200];
};

static int failures;

static void check(int condition, const char *what)
{
    printf("%s: %s\n", condition ? "pass" : "FAIL", what);
    if (!condition)
        failures++;
}

static int fake_read(void *context, uint32_t address, uint16_t *data)
{
    struct fake *fake = context;
    fake->transfers++;
    if (fake->slave_error)
        return 1;
    if (address == MDLL_STATUS && fake->script_length > 0) {
        unsigned step = fake->status_reads < fake->script_length ? fake->status_reads : fake->script_length - 1;
        fake->status_reads++;
        *data = fake->script[step];
        return 0;
    }
    *data = fake->registers[(address / 4) & 7];
    return 0;
}

static int fake_write(void *context, uint32_t address, uint16_t data)
{
    struct fake *fake = context;
    fake->transfers++;
    if (address == MDLL_EVENTS)
        fake->registers[3] &= (uint16_t)~data;
    else
        fake->registers[(address / 4) & 7] = data;
    return 0;
}

static void fake_wait(void *context, unsigned cycles)
{
    struct fake *fake = context;
    (void)cycles;
    fake->waits++;
}

static void fake_log(void *context, const char *message)
{
    struct fake *fake = context;
    snprintf(fake->message, sizeof fake->message, "%s", message);
    printf("  %s\n", message);
}

static void start(struct fake *fake, struct mdll_device *device, const uint16_t *script, unsigned length)
{
    struct mdll_bus bus = {fake_read, fake_write, fake_wait, fake_log, NULL};
    memset(fake, 0, sizeof *fake);
    fake->registers[2] = 0x200;
    fake->script = script;
    fake->script_length = length;
    bus.context = fake;
    mdll_init(device, &bus, 0);
}

/* Refusals never reach the bus */
static void test_refusals(void)
{
    struct fake fake;
    struct mdll_device device;
    uint16_t value = 0;

    start(&fake, &device, NULL, 0);
    check(mdll_read(&device, 0x14, &value) == MDLL_ERR_ADDRESS, "read of 0x14 refused as an address");
    check(strstr(fake.message, "0x14") != NULL, "the message names 0x14");
    check(mdll_read(&device, 0x02, &value) == MDLL_ERR_ADDRESS, "unaligned read refused");
    check(mdll_write(&device, 0x20, 1) == MDLL_ERR_ADDRESS, "write of 0x20 refused as an address");
    check(mdll_write(&device, MDLL_STATUS, 1) == MDLL_ERR_READ_ONLY, "write to STATUS refused as read-only");
    check(strstr(fake.message, "read-only") != NULL && strstr(fake.message, "STATUS") != NULL,
          "the message names STATUS as read-only");
    check(mdll_write(&device, MDLL_CODES, 1) == MDLL_ERR_READ_ONLY, "write to CODES refused");
    check(mdll_write(&device, MDLL_LOCK_CYCLES, 1) == MDLL_ERR_READ_ONLY, "write to LOCK_CYCLES refused");
    check(fake.transfers == 0, "no refused call reached the bus");

    check(mdll_write(&device, MDLL_CTRL, 5) == MDLL_OK && fake.registers[0] == 5, "write to CTRL passes");
    check(mdll_read(&device, MDLL_CODES, &value) == MDLL_OK && value == 0x200, "read of CODES passes");
    check(fake.transfers == 2, "two transfers for two allowed calls");

    fake.slave_error = 1;
    check(mdll_read(&device, MDLL_CTRL, &value) == MDLL_ERR_BUS, "slave error reported as a bus error");
}

/* Power-up, band search, trim and lock */
static void test_lock(void)
{
    static const uint16_t script[] = {0, 0, 1 << 5, 2 << 5, 6 << 5, 7 << 5, 9 << 5 | 1};
    struct fake fake;
    struct mdll_device device;
    struct mdll_report report;

    start(&fake, &device, script, sizeof script / sizeof script[0]);
    fake.registers[2] = 3 | 47 << 3;
    fake.registers[3] = MDLL_EVENT_LOCK;
    fake.registers[4] = 495;
    check(mdll_bringup(&device, 14, &report) == MDLL_OK, "bring-up locks");
    check(fake.registers[0] == (MDLL_CTRL_ENABLE | 1 << MDLL_CTRL_NSEL_SHIFT), "CTRL holds enable and nsel 01");
    check(report.lock_cycles == 495 && report.band == 3 && report.trim == 47, "lock time and codes reported");
    check(report.start_polls == 2 && report.band_polls == 2 && report.lock_polls == 2, "polls counted by step");
    check(fake.registers[3] == 0, "lock event cleared");
    check(fake.waits > 0, "polls spaced by waits");
}

/* Logic errors, timeouts and arguments */
static void test_failures(void)
{
    static const uint16_t trim[] = {0, 7 << 5, 10 << 5 | 2 << 1};
    static const uint16_t range[] = {0, 2 << 5, 10 << 5 | 1 << 1};
    static const uint16_t never[] = {0, 7 << 5};
    static const uint16_t lost[] = {0, 2 << 5, 3 << 1 | 1 << 4};
    struct fake fake;
    struct mdll_device device;
    struct mdll_report report;

    start(&fake, &device, trim, 3);
    check(mdll_bringup(&device, 16, &report) == MDLL_ERR_TRIM, "logic error 2 gives MDLL_ERR_TRIM");

    start(&fake, &device, range, 3);
    check(mdll_bringup(&device, 12, &report) == MDLL_ERR_RANGE, "logic error 1 gives MDLL_ERR_RANGE");

    start(&fake, &device, never, 2);
    device.poll_limit = 10;
    check(mdll_bringup(&device, 16, &report) == MDLL_ERR_LOCK_TIMEOUT, "no lock gives MDLL_ERR_LOCK_TIMEOUT");
    check(report.start_polls + report.band_polls + report.lock_polls == 10, "exactly the poll limit taken");

    start(&fake, &device, lost, 3);
    device.poll_limit = 10;
    check(mdll_bringup(&device, 16, &report) == MDLL_ERR_REF_LOST, "a reference that stays lost gives MDLL_ERR_REF_LOST");
    check(report.loss_polls == 10, "the recovery polled the limit");

    start(&fake, &device, never, 2);
    check(mdll_bringup(&device, 13, &report) == MDLL_ERR_ARGUMENT && fake.transfers == 0, "N = 13 refused");
    check(mdll_enable(&device, 8) == MDLL_ERR_ARGUMENT, "N = 8 refused by mdll_enable");
}

/* Every result has its own name and text */
static void test_names(void)
{
    int distinct = 1;
    for (int first = MDLL_OK; first <= MDLL_ERR_STOP_TIMEOUT; first++) {
        if (strcmp(mdll_result_name(first), "MDLL_ERR_UNKNOWN") == 0)
            distinct = 0;
        for (int second = first + 1; second <= MDLL_ERR_STOP_TIMEOUT; second++)
            if (strcmp(mdll_result_name(first), mdll_result_name(second)) == 0 ||
                strcmp(mdll_result_text(first), mdll_result_text(second)) == 0)
                distinct = 0;
    }
    check(distinct, "result names and texts are distinct");
}

int main(void)
{
    test_refusals();
    test_lock();
    test_failures();
    test_names();
    printf("driver_failures = %d\n", failures);
    return failures != 0;
}
