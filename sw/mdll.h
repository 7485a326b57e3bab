/* MDLL register driver and bring-up */

#ifndef MDLL_H
#define MDLL_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* Register offsets */
enum mdll_register {
    MDLL_CTRL        = 0x00,
    MDLL_STATUS      = 0x04,
    MDLL_CODES       = 0x08,
    MDLL_EVENTS      = 0x0C,
    MDLL_LOCK_CYCLES = 0x10
};

/* CTRL */
#define MDLL_CTRL_ENABLE      0x0001u
#define MDLL_CTRL_NSEL_SHIFT  1
#define MDLL_CTRL_NSEL_MASK   0x0006u
#define MDLL_CTRL_IRQ_LOCK    0x0008u
#define MDLL_CTRL_IRQ_ERROR   0x0010u

/* STATUS */
#define MDLL_STATUS_LOCKED       0x0001u
#define MDLL_STATUS_ERROR_SHIFT  1
#define MDLL_STATUS_ERROR_MASK   0x000Eu
#define MDLL_STATUS_LOST         0x0010u
#define MDLL_STATUS_STATE_SHIFT  5
#define MDLL_STATUS_STATE_MASK   0x01E0u

/* CODES */
#define MDLL_CODES_BAND_MASK   0x0007u
#define MDLL_CODES_TRIM_SHIFT  3
#define MDLL_CODES_TRIM_MASK   0x03F8u

/* EVENTS, write 1 to clear */
#define MDLL_EVENT_LOCK   0x0001u
#define MDLL_EVENT_ERROR  0x0002u

/* Sequencer states in STATUS */
enum mdll_state {
    MDLL_STATE_IDLE      = 0,
    MDLL_STATE_BIAS      = 1,
    MDLL_STATE_BAND      = 2,
    MDLL_STATE_NEIGHBOUR = 3,
    MDLL_STATE_WINDOW    = 4,
    MDLL_STATE_CLOSE     = 5,
    MDLL_STATE_SETTLE    = 6,
    MDLL_STATE_TRIM      = 7,
    MDLL_STATE_CHECK     = 8,
    MDLL_STATE_LOCKED    = 9,
    MDLL_STATE_HALT      = 10
};

/* Error codes of the logic in STATUS */
enum mdll_logic_error {
    MDLL_LOGIC_NONE      = 0,
    MDLL_LOGIC_RANGE     = 1,
    MDLL_LOGIC_TRIM      = 2,
    MDLL_LOGIC_REFERENCE = 3,
    MDLL_LOGIC_UNLOCK    = 4
};

/* Results of the driver's calls */
enum mdll_result {
    MDLL_OK                = 0,
    MDLL_ERR_ADDRESS       = 1,
    MDLL_ERR_READ_ONLY     = 2,
    MDLL_ERR_BUS           = 3,
    MDLL_ERR_ARGUMENT      = 4,
    MDLL_ERR_START         = 5,
    MDLL_ERR_RANGE         = 6,
    MDLL_ERR_TRIM          = 7,
    MDLL_ERR_REF_LOST      = 8,
    MDLL_ERR_LOCK_TIMEOUT  = 9,
    MDLL_ERR_LOCK_LOST     = 10,
    MDLL_ERR_STOP_TIMEOUT  = 11
};

/* Access to the APB bus, supplied by the platform
 * read and write return 0, or nonzero when the transfer ended with a slave error.
 * wait lets the given number of bus clock cycles pass and may be NULL, as may log. */
struct mdll_bus {
    int (*read)(void *context, uint32_t address, uint16_t *data);
    int (*write)(void *context, uint32_t address, uint16_t data);
    void (*wait)(void *context, unsigned cycles);
    void (*log)(void *context, const char *message);
    void *context;
};

struct mdll_device {
    struct mdll_bus bus;
    uint32_t base;
    unsigned poll_limit;
    unsigned poll_gap;
    unsigned recover_limit;
};

#define MDLL_POLL_LIMIT     100u
#define MDLL_POLL_GAP       16u
#define MDLL_RECOVER_LIMIT  1u

/* STATUS and CODES decoded */
struct mdll_status {
    unsigned locked;
    unsigned error;
    unsigned lost;
    unsigned state;
    unsigned band;
    unsigned trim;
};

/* What a bring-up or a recovery saw */
struct mdll_report {
    int ratio;
    unsigned start_polls;
    unsigned band_polls;
    unsigned lock_polls;
    unsigned loss_polls;
    unsigned recoveries;
    unsigned band;
    unsigned trim;
    unsigned lock_cycles;
    uint16_t events;
    struct mdll_status last;
};

void mdll_init(struct mdll_device *device, const struct mdll_bus *bus, uint32_t base);

int mdll_register_known(unsigned offset);
int mdll_register_writable(unsigned offset);
int mdll_read(struct mdll_device *device, unsigned offset, uint16_t *value);
int mdll_write(struct mdll_device *device, unsigned offset, uint16_t value);

int mdll_read_status(struct mdll_device *device, struct mdll_status *status);
int mdll_enable(struct mdll_device *device, int ratio);
int mdll_disable(struct mdll_device *device);
int mdll_wait_lock(struct mdll_device *device, struct mdll_report *report);
int mdll_bringup(struct mdll_device *device, int ratio, struct mdll_report *report);
int mdll_check(struct mdll_device *device, struct mdll_status *status);
int mdll_recover(struct mdll_device *device, struct mdll_report *report);

const char *mdll_result_name(int result);
const char *mdll_result_text(int result);

#ifdef __cplusplus
}
#endif

#endif
