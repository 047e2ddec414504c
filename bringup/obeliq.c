#include "obeliq.h"

#include <stddef.h>

#define PENDING 1

static int valid_bus(const obeliq_bus *bus)
{
    return bus != NULL && bus->read != NULL && bus->write != NULL;
}

/* the comparisons are false for a NaN, so it is refused with the values outside */
int obeliq_divide_word(double divide, uint32_t *word)
{
    uint32_t scaled;
    uint32_t n;
    uint32_t fraction;

    if (word == NULL)
        return OBELIQ_ERROR_ARGUMENT;
    *word = 0;
    if (!(divide >= OBELIQ_DIVIDE_FIRST - 1.0 && divide <= OBELIQ_DIVIDE_LAST + 1.0))
        return OBELIQ_ERROR_INVALID_DIVIDE;

    scaled = (uint32_t)(divide * (double)(1u << OBELIQ_DIVIDE_FRACTION_BITS) + 0.5);
    n = scaled >> OBELIQ_DIVIDE_FRACTION_BITS;
    fraction = scaled & ((1u << OBELIQ_DIVIDE_FRACTION_BITS) - 1u);
    if (n < OBELIQ_DIVIDE_FIRST || n > OBELIQ_DIVIDE_LAST || (n == OBELIQ_DIVIDE_LAST && fraction != 0))
        return OBELIQ_ERROR_INVALID_DIVIDE;
    *word = fraction << OBELIQ_DIVIDE_FRACTION_SHIFT | n;
    return OBELIQ_OK;
}

static unsigned state_of(uint32_t status)
{
    return status & OBELIQ_STATUS_STATE;
}

static unsigned divide_of(uint32_t status)
{
    return (status >> OBELIQ_STATUS_N_SHIFT) & 0x1Fu;
}

static int read_register(const obeliq_bus *bus, uint32_t address, uint32_t *value)
{
    *value = 0;
    return bus->read(bus->context, address, value) == 0 ? OBELIQ_OK : OBELIQ_ERROR_BUS;
}

static int write_register(const obeliq_bus *bus, uint32_t address, uint32_t value)
{
    return bus->write(bus->context, address, value) == 0 ? OBELIQ_OK : OBELIQ_ERROR_BUS;
}

/* A register of the reference domain answers pslverr while the reference is lost, but
   IRQ_STATUS stays readable, so its REF_LOST bit tells a lost reference from a bus fault. */
static int read_reference_register(const obeliq_bus *bus, uint32_t address, uint32_t *value)
{
    uint32_t pending;

    if (read_register(bus, address, value) == OBELIQ_OK)
        return OBELIQ_OK;
    if (read_register(bus, OBELIQ_IRQ_STATUS, &pending) != OBELIQ_OK)
        return OBELIQ_ERROR_BUS;
    return (pending & OBELIQ_IRQ_REF_LOST) ? OBELIQ_ERROR_REFERENCE_LOST : OBELIQ_ERROR_BUS;
}

/* writes of CTRL, DIVIDE and the gain and pump targets, refused while the sequencer is busy */
static int write_sequencer(const obeliq_bus *bus, uint32_t address, uint32_t value)
{
    uint32_t status;
    unsigned state;
    int result;

    if (bus->write(bus->context, address, value) == 0)
        return OBELIQ_OK;

    result = read_reference_register(bus, OBELIQ_STATUS, &status);
    if (result != OBELIQ_OK)
        return result;
    if (status & OBELIQ_STATUS_REF_LOST)
        return OBELIQ_ERROR_REFERENCE_LOST;
    state = state_of(status);
    if (state >= OBELIQ_STATE_START && state <= OBELIQ_STATE_SETTLE)
        return OBELIQ_ERROR_BUSY;
    return OBELIQ_ERROR_BUS;
}

/* A divide of 0 takes a lock at any N. A lock at another N is one from before a divide
   change and is waited through. STATUS holds N without alpha. */
static int judge(uint32_t status, unsigned divide)
{
    unsigned state = state_of(status);

    if (status & OBELIQ_STATUS_REF_LOST)
        return OBELIQ_ERROR_REFERENCE_LOST;
    if ((status & OBELIQ_STATUS_LOCK) && (divide == 0 || divide_of(status) == divide))
        return OBELIQ_OK;
    if (state == OBELIQ_STATE_FAIL || (status & OBELIQ_STATUS_NO_BAND))
        return OBELIQ_ERROR_NO_BAND;
    if (state == OBELIQ_STATE_OFF)
        return OBELIQ_ERROR_OFF;
    return PENDING;
}

static int wait_for_lock(const obeliq_bus *bus, unsigned poll_limit, unsigned divide)
{
    unsigned poll;

    for (poll = 0; poll < poll_limit; poll++) {
        uint32_t status;
        int result = read_reference_register(bus, OBELIQ_STATUS, &status);

        if (result == OBELIQ_OK)
            result = judge(status, divide);
        if (result != PENDING)
            return result;
    }
    return OBELIQ_ERROR_TIMEOUT;
}

int obeliq_power_up(const obeliq_bus *bus, double divide, unsigned poll_limit)
{
    uint32_t word;
    uint32_t value;
    int result;

    if (!valid_bus(bus))
        return OBELIQ_ERROR_ARGUMENT;
    result = obeliq_divide_word(divide, &word);
    if (result != OBELIQ_OK)
        return result;

    result = read_register(bus, OBELIQ_ID, &value);
    if (result != OBELIQ_OK)
        return result;
    if (value != OBELIQ_ID_VALUE)
        return OBELIQ_ERROR_ID;

    result = write_sequencer(bus, OBELIQ_DIVIDE, word);
    if (result != OBELIQ_OK)
        return result;

    /* interrupts */
    result = write_register(bus, OBELIQ_IRQ_STATUS, OBELIQ_IRQ_ALL);
    if (result == OBELIQ_OK)
        result = write_register(bus, OBELIQ_IRQ_ENABLE, OBELIQ_IRQ_ALL);
    if (result != OBELIQ_OK)
        return result;

    /* A running sequencer is in search after the DIVIDE write and would refuse CTRL. */
    result = read_reference_register(bus, OBELIQ_CTRL, &value);
    if (result != OBELIQ_OK)
        return result;
    if (!(value & OBELIQ_CTRL_EN)) {
        result = write_sequencer(bus, OBELIQ_CTRL, OBELIQ_CTRL_EN);
        if (result != OBELIQ_OK)
            return result;
    }

    return wait_for_lock(bus, poll_limit, word & OBELIQ_DIVIDE_N);
}

int obeliq_wait_lock(const obeliq_bus *bus, unsigned poll_limit)
{
    if (!valid_bus(bus))
        return OBELIQ_ERROR_ARGUMENT;
    return wait_for_lock(bus, poll_limit, 0);
}

int obeliq_band_search(const obeliq_bus *bus, unsigned poll_limit)
{
    int result;

    if (!valid_bus(bus))
        return OBELIQ_ERROR_ARGUMENT;

    result = write_sequencer(bus, OBELIQ_CTRL, OBELIQ_CTRL_EN | OBELIQ_CTRL_RECAL);
    if (result != OBELIQ_OK)
        return result;
    return wait_for_lock(bus, poll_limit, 0);
}

int obeliq_set_divide(const obeliq_bus *bus, double divide, unsigned poll_limit)
{
    uint32_t word;
    int result;

    if (!valid_bus(bus))
        return OBELIQ_ERROR_ARGUMENT;
    result = obeliq_divide_word(divide, &word);
    if (result != OBELIQ_OK)
        return result;

    result = write_sequencer(bus, OBELIQ_DIVIDE, word);
    if (result != OBELIQ_OK)
        return result;

    /* in off the write only stores the divide */
    result = wait_for_lock(bus, poll_limit, word & OBELIQ_DIVIDE_N);
    return result == OBELIQ_ERROR_OFF ? OBELIQ_OK : result;
}

int obeliq_read_divide(const obeliq_bus *bus, double *divide)
{
    uint32_t word;
    int result;

    if (!valid_bus(bus) || divide == NULL)
        return OBELIQ_ERROR_ARGUMENT;
    *divide = 0.0;
    result = read_reference_register(bus, OBELIQ_DIVIDE, &word);
    if (result != OBELIQ_OK)
        return result;
    *divide = (word & OBELIQ_DIVIDE_N)
              + (double)(word >> OBELIQ_DIVIDE_FRACTION_SHIFT) / (double)(1u << OBELIQ_DIVIDE_FRACTION_BITS);
    return OBELIQ_OK;
}

/* a DTC_PERIOD write is refused while the sequencer is busy, as a DIVIDE write is */
int obeliq_set_dtc_period(const obeliq_bus *bus, unsigned period)
{
    if (!valid_bus(bus))
        return OBELIQ_ERROR_ARGUMENT;
    if (period < OBELIQ_DTC_PERIOD_FIRST || period > OBELIQ_DTC_PERIOD_LAST)
        return OBELIQ_ERROR_INVALID_PERIOD;
    return write_sequencer(bus, OBELIQ_DTC_PERIOD, period);
}

int obeliq_read_dtc_period(const obeliq_bus *bus, unsigned *period)
{
    uint32_t word;
    int result;

    if (!valid_bus(bus) || period == NULL)
        return OBELIQ_ERROR_ARGUMENT;
    *period = 0;
    result = read_reference_register(bus, OBELIQ_DTC_PERIOD, &word);
    if (result == OBELIQ_OK)
        *period = word & 0xFFFu;
    return result;
}

int obeliq_recover_reference(const obeliq_bus *bus, unsigned poll_limit)
{
    unsigned poll;
    int cleared = 0;

    if (!valid_bus(bus))
        return OBELIQ_ERROR_ARGUMENT;

    for (poll = 0; poll < poll_limit; poll++) {
        uint32_t status;
        int result = read_reference_register(bus, OBELIQ_STATUS, &status);

        if (result == OBELIQ_OK)
            result = judge(status, 0);
        if (result == OBELIQ_ERROR_REFERENCE_LOST) {
            cleared = 0;
            continue;
        }
        if (result == OBELIQ_ERROR_BUS)
            return result;

        /* reference back */
        if (!cleared) {
            if (write_register(bus, OBELIQ_IRQ_STATUS, OBELIQ_IRQ_REF_LOST) != OBELIQ_OK)
                return OBELIQ_ERROR_BUS;
            cleared = 1;
        }
        if (result == OBELIQ_ERROR_OFF)
            return OBELIQ_OK;
        if (result != PENDING)
            return result;
    }
    return OBELIQ_ERROR_TIMEOUT;
}

/* A STATUS read refused for a lost reference fills only ref_lost and returns the
   reference-lost error. */
int obeliq_read_status(const obeliq_bus *bus, obeliq_status *status)
{
    uint32_t word;
    int result;

    if (!valid_bus(bus) || status == NULL)
        return OBELIQ_ERROR_ARGUMENT;

    result = read_reference_register(bus, OBELIQ_STATUS, &word);
    if (result == OBELIQ_ERROR_REFERENCE_LOST)
        word = OBELIQ_STATUS_REF_LOST;
    else if (result != OBELIQ_OK)
        word = 0;

    status->state = state_of(word);
    status->lock = (word & OBELIQ_STATUS_LOCK) != 0;
    status->no_band = (word & OBELIQ_STATUS_NO_BAND) != 0;
    status->ref_lost = (word & OBELIQ_STATUS_REF_LOST) != 0;
    status->table_valid = (word & OBELIQ_STATUS_TABLE_VALID) != 0;
    status->band = (word >> OBELIQ_STATUS_BAND_SHIFT) & 0xFu;
    status->g = (word >> OBELIQ_STATUS_G_SHIFT) & 0x7u;
    status->n = divide_of(word);
    status->ps = (word >> OBELIQ_STATUS_PS_SHIFT) & 0xFu;
    return result;
}

const char *obeliq_error_text(int code)
{
    switch (code) {
    case OBELIQ_OK:
        return "success";
    case OBELIQ_ERROR_ARGUMENT:
        return "null bus, callback or status pointer";
    case OBELIQ_ERROR_BUS:
        return "bus error (pslverr)";
    case OBELIQ_ERROR_ID:
        return "ID register does not read 0x0B311C02";
    case OBELIQ_ERROR_INVALID_DIVIDE:
        return "divide is outside 12 to 20";
    case OBELIQ_ERROR_BUSY:
        return "write refused while the sequencer is busy";
    case OBELIQ_ERROR_TIMEOUT:
        return "poll limit reached before lock";
    case OBELIQ_ERROR_NO_BAND:
        return "no band for the divide (fail state)";
    case OBELIQ_ERROR_REFERENCE_LOST:
        return "reference clock lost";
    case OBELIQ_ERROR_OFF:
        return "sequencer is off";
    case OBELIQ_ERROR_INVALID_PERIOD:
        return "DTC period is outside 1024 to 3024 steps";
    default:
        return "unknown error code";
    }
}
