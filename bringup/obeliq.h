#ifndef OBELIQ_H
#define OBELIQ_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* registers */
#define OBELIQ_CTRL 0x00u
#define OBELIQ_DIVIDE 0x04u
#define OBELIQ_STATUS 0x08u
#define OBELIQ_IRQ_STATUS 0x0Cu
#define OBELIQ_IRQ_ENABLE 0x10u
#define OBELIQ_TP_COUNT 0x18u
#define OBELIQ_GAIN_TABLE 0x20u
#define OBELIQ_COUNT 0x24u
#define OBELIQ_USABLE 0x28u
#define OBELIQ_PUMP_TABLE 0x2Cu
#define OBELIQ_LEVEL_TABLE 0x30u
#define OBELIQ_BAND_COUNT(band) (0x40u + 4u * (uint32_t)(band))
#define OBELIQ_GAIN_TARGET(divide) (0x80u + 2u * ((uint32_t)(divide) - 12u))
#define OBELIQ_KCOUNT(divide) (0xA0u + 2u * ((uint32_t)(divide) - 12u))
#define OBELIQ_PUMP_TARGET(divide) (0xC0u + 2u * ((uint32_t)(divide) - 12u))
#define OBELIQ_LEVEL_COUNT(divide) (0xE0u + 2u * ((uint32_t)(divide) - 12u))
#define OBELIQ_DTC_PERIOD 0xB8u
#define OBELIQ_ID 0xFCu

#define OBELIQ_ID_VALUE 0x0B311C02u

/* divide: N in bits 4:0, alpha in bits 31:16 in units of 2^-16 */
#define OBELIQ_DIVIDE_N 0x1Fu
#define OBELIQ_DIVIDE_FRACTION_SHIFT 16
#define OBELIQ_DIVIDE_FRACTION_BITS 16
#define OBELIQ_DIVIDE_FIRST 12u
#define OBELIQ_DIVIDE_LAST 20u

/* reference period in DTC steps */
#define OBELIQ_DTC_PERIOD_FIRST 1024u
#define OBELIQ_DTC_PERIOD_LAST 3024u
#define OBELIQ_DTC_PERIOD_RESET 2100u

/* control */
#define OBELIQ_CTRL_EN 0x1u
#define OBELIQ_CTRL_RECAL 0x2u

/* status fields */
#define OBELIQ_STATUS_STATE 0xFu
#define OBELIQ_STATUS_NO_BAND (1u << 4)
#define OBELIQ_STATUS_REF_LOST (1u << 5)
#define OBELIQ_STATUS_TABLE_VALID (1u << 6)
#define OBELIQ_STATUS_LOCK (1u << 7)
#define OBELIQ_STATUS_BAND_SHIFT 8
#define OBELIQ_STATUS_G_SHIFT 12
#define OBELIQ_STATUS_N_SHIFT 16
#define OBELIQ_STATUS_PS_SHIFT 24

/* interrupt bits */
#define OBELIQ_IRQ_LOCK 0x1u
#define OBELIQ_IRQ_LOSS_OF_LOCK 0x2u
#define OBELIQ_IRQ_REF_LOST 0x4u
#define OBELIQ_IRQ_NO_BAND 0x8u
#define OBELIQ_IRQ_ALL 0xFu

/* sequencer states */
enum {
    OBELIQ_STATE_OFF = 0,
    OBELIQ_STATE_START = 1,
    OBELIQ_STATE_CALIBRATE = 2,
    OBELIQ_STATE_PRESET = 3,
    OBELIQ_STATE_SEARCH = 4,
    OBELIQ_STATE_ACQUIRE = 5,
    OBELIQ_STATE_SETTLE = 6,
    OBELIQ_STATE_LOCKED = 7,
    OBELIQ_STATE_FAIL = 8
};

/* error codes */
enum {
    OBELIQ_OK = 0,
    OBELIQ_ERROR_ARGUMENT = -1,
    OBELIQ_ERROR_BUS = -2,
    OBELIQ_ERROR_ID = -3,
    OBELIQ_ERROR_INVALID_DIVIDE = -4,
    OBELIQ_ERROR_BUSY = -5,
    OBELIQ_ERROR_TIMEOUT = -6,
    OBELIQ_ERROR_NO_BAND = -7,
    OBELIQ_ERROR_REFERENCE_LOST = -8,
    OBELIQ_ERROR_OFF = -9,
    OBELIQ_ERROR_INVALID_PERIOD = -10
};

/* bus access, 0 for a completed access and non-zero for pslverr */
typedef int (*obeliq_read_fn)(void *context, uint32_t address, uint32_t *value);
typedef int (*obeliq_write_fn)(void *context, uint32_t address, uint32_t value);

typedef struct {
    obeliq_read_fn read;
    obeliq_write_fn write;
    void *context;
} obeliq_bus;

typedef struct {
    unsigned state;
    unsigned lock;
    unsigned no_band;
    unsigned ref_lost;
    unsigned table_valid;
    unsigned band;
    unsigned g;
    unsigned n;
    unsigned ps;
} obeliq_status;

/* A divide N + alpha is rounded to 2^-16 and must lie from 12 to 20. Each poll_limit counts
   STATUS reads; a limit of 0 times out without reading. */
int obeliq_divide_word(double divide, uint32_t *word);
int obeliq_power_up(const obeliq_bus *bus, double divide, unsigned poll_limit);
int obeliq_wait_lock(const obeliq_bus *bus, unsigned poll_limit);
int obeliq_band_search(const obeliq_bus *bus, unsigned poll_limit);
int obeliq_set_divide(const obeliq_bus *bus, double divide, unsigned poll_limit);
int obeliq_read_divide(const obeliq_bus *bus, double *divide);
int obeliq_set_dtc_period(const obeliq_bus *bus, unsigned period);
int obeliq_read_dtc_period(const obeliq_bus *bus, unsigned *period);
int obeliq_recover_reference(const obeliq_bus *bus, unsigned poll_limit);
int obeliq_read_status(const obeliq_bus *bus, obeliq_status *status);
const char *obeliq_error_text(int code);

#ifdef __cplusplus
}
#endif

#endif
