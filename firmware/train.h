/* Lane training: offset calibration, then a search of H1, taps and delay scored by threshold scans. */
#ifndef TRAIN_H
#define TRAIN_H

#include <stdint.h>

/* register map */
enum {
    REGISTER_CONTROL = 0x00,
    REGISTER_STATUS = 0x01,
    REGISTER_TAP0 = 0x02,
    REGISTER_DELAY = 0x07,
    REGISTER_TRIM0 = 0x08,
    REGISTER_H1 = 0x0C,
    REGISTER_SCAN = 0x0D,
    REGISTER_ERRORS = 0x0E,
    REGISTER_WINDOW = 0x0F,
};

enum {
    CONTROL_CAL_START = 1u << 0,
    CONTROL_COUNT_START = 1u << 1,
    CONTROL_FREEZE = 1u << 2,
    CONTROL_SHORT_CHANNEL = 1u << 3,
};

enum {
    STATUS_CAL_BUSY = 1u << 0,
    STATUS_CAL_DONE = 1u << 1,
    STATUS_CAL_FAIL = 1u << 2,
    STATUS_CAL_TIMEOUT = 1u << 3,
    STATUS_COUNT_DONE = 1u << 4,
    STATUS_PRBS_LOCKED = 1u << 5,
    STATUS_CLAMPED = 1u << 6,
    STATUS_RECAL = 1u << 7,
};

#define TAP_COUNT 5
#define SLICER_COUNT 4

struct lane_bus {
    uint16_t (*read)(void *context, unsigned address);
    void (*write)(void *context, unsigned address, uint16_t data);
    void *context;
};

/* Called for every candidate scored, and once at the end with "SCAN", the centre and the width. */
struct train_trace {
    void (*report)(void *context, const char *name, int code, long score);
    void *context;
};

enum train_status {
    TRAIN_TRAINED,
    TRAIN_CAL_FAIL,
    TRAIN_CAL_TIMEOUT,
    TRAIN_TRIM_RANGE,
    TRAIN_NO_COUNT,
    TRAIN_STOPPED,
    TRAIN_RECAL,
};

struct train_result {
    enum train_status status;
    int taps[TAP_COUNT];
    int delay;
    int h1;
    int scan;
    int scan_width;
    int trims[SLICER_COUNT];
};

const char *train_status_name(enum train_status status);

/* address of a searched register (H1, TAP0..TAP4, DELAY) by name, or -1 for any other name */
int train_search_address(const char *name);

/* Training keeps the mode that CONTROL holds when it starts. In the short-channel mode TAP3 and TAP4
   are not searched and come back as 0, and a stop after either of them comes where its pass would be.
   Training ends after the first search pass over the register at stop_after, or runs whole for -1.
   trace may be NULL. */
struct train_result train_lane(const struct lane_bus *bus, unsigned window, int stop_after,
                               const struct train_trace *trace);

#endif
