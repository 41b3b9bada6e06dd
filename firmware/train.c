#include "train.h"

#include <stdbool.h>
#include <stddef.h>
#include <string.h>

#define POLL_LIMIT 4096
#define SCAN_FIRST (-240)
#define SCAN_STEP 16
#define SCAN_POINTS 31
#define EDGE_STEPS 4
#define THRESHOLD_LIMIT 255
#define THRESHOLD_ROOM 40
#define ALL_CLAMPED (-65536L)
#define SEARCH_COUNT 8
#define CODE_SPAN 128

struct code_range {
    const char *name;
    unsigned address;
    int low;
    int high;
    int coarse_low;
    int coarse_high;
    int step;
};

enum { SEARCH_TAP0, SEARCH_DELAY = SEARCH_TAP0 + TAP_COUNT, SEARCH_H1, RANGE_COUNT };

static const struct code_range ranges[RANGE_COUNT] = {
    [SEARCH_TAP0 + 0] = {"TAP0", REGISTER_TAP0 + 0, -31, 31, -28, 28, 4},
    [SEARCH_TAP0 + 1] = {"TAP1", REGISTER_TAP0 + 1, -31, 31, -28, 28, 4},
    [SEARCH_TAP0 + 2] = {"TAP2", REGISTER_TAP0 + 2, -31, 31, -28, 28, 4},
    [SEARCH_TAP0 + 3] = {"TAP3", REGISTER_TAP0 + 3, -31, 31, -28, 28, 4},
    [SEARCH_TAP0 + 4] = {"TAP4", REGISTER_TAP0 + 4, -31, 31, -28, 28, 4},
    [SEARCH_DELAY] = {"DELAY", REGISTER_DELAY, 0, 31, 0, 28, 4},
    [SEARCH_H1] = {"H1", REGISTER_H1, 0, 127, 0, 127, 8},
};

/* H1 goes first because with H1 at 0 every tap candidate sees a closed eye, and again last once the taps
   have moved the first post-cursor. */
static const int search_order[SEARCH_COUNT] = {
    SEARCH_H1, SEARCH_TAP0 + 1, SEARCH_TAP0 + 0, SEARCH_TAP0 + 2,
    SEARCH_TAP0 + 3, SEARCH_TAP0 + 4, SEARCH_DELAY, SEARCH_H1,
};

static const int slicer_sign[SLICER_COUNT] = {+1, -1, +1, -1};

struct trainer {
    const struct lane_bus *bus;
    const struct train_trace *trace;
    uint16_t mode;
};

struct window {
    bool good;
    bool clamped;
    long errors;
};

struct scan {
    long score;
    bool open;
    int low;
    int high;
};

static uint16_t read_register(const struct trainer *trainer, unsigned address)
{
    return trainer->bus->read(trainer->bus->context, address);
}

static void write_register(const struct trainer *trainer, unsigned address, int value)
{
    trainer->bus->write(trainer->bus->context, address, (uint16_t)value);
}

/* Every CONTROL write carries the mode, as a write without it would leave the short-channel mode. */
static void write_control(const struct trainer *trainer, uint16_t bits)
{
    write_register(trainer, REGISTER_CONTROL, bits | trainer->mode);
}

static int clamp(int value, int low, int high)
{
    return value < low ? low : value > high ? high : value;
}

static int signed_reading(uint16_t reading)
{
    return reading >= 0x8000u ? (int)reading - 0x10000 : (int)reading;
}

static void report(const struct trainer *trainer, const char *name, int code, long score)
{
    if (trainer->trace != NULL && trainer->trace->report != NULL)
        trainer->trace->report(trainer->trace->context, name, code, score);
}

/* one error-count window at a threshold offset; false when it never completes */
static bool count_window(const struct trainer *trainer, int scan, struct window *window)
{
    write_register(trainer, REGISTER_SCAN, scan);
    write_control(trainer, CONTROL_COUNT_START);

    for (int poll = 0; poll < POLL_LIMIT; poll++) {
        uint16_t status = read_register(trainer, REGISTER_STATUS);
        if (status & STATUS_COUNT_DONE) {
            window->errors = read_register(trainer, REGISTER_ERRORS);
            window->clamped = (status & STATUS_CLAMPED) != 0;
            window->good = window->errors == 0 && !window->clamped;
            return true;
        }
    }
    return false;
}

/* Bisect between a good and a bad SCAN point 16 apart, down to the last good LSB. */
static bool refine_edge(const struct trainer *trainer, int good, int bad, int *edge)
{
    for (int step = 0; step < EDGE_STEPS; step++) {
        int middle = (good + bad) / 2;
        struct window window;
        if (!count_window(trainer, middle, &window))
            return false;
        if (window.good)
            good = middle;
        else
            bad = middle;
    }
    *edge = good;
    return true;
}

static bool scan_thresholds(const struct trainer *trainer, struct scan *scan)
{
    bool good[SCAN_POINTS];
    long least_errors = -1;

    for (int point = 0; point < SCAN_POINTS; point++) {
        struct window window;
        if (!count_window(trainer, SCAN_FIRST + point * SCAN_STEP, &window))
            return false;
        good[point] = window.good;
        if (!window.clamped && (least_errors < 0 || window.errors < least_errors))
            least_errors = window.errors;
    }

    /* widest good run, the first of equal ones */
    int run_start = 0;
    int best_start = 0;
    int best_length = 0;
    for (int point = 0; point < SCAN_POINTS; point++) {
        if (!good[point])
            continue;
        if (point == 0 || !good[point - 1])
            run_start = point;
        if (point - run_start + 1 > best_length) {
            best_start = run_start;
            best_length = point - run_start + 1;
        }
    }

    if (best_length == 0) {
        scan->open = false;
        scan->low = 0;
        scan->high = 0;
        scan->score = least_errors < 0 ? ALL_CLAMPED : -least_errors;
        return true;
    }

    /* The points beyond either end of the coarse range count as bad. */
    int first_good = SCAN_FIRST + best_start * SCAN_STEP;
    int last_good = first_good + (best_length - 1) * SCAN_STEP;
    if (!refine_edge(trainer, first_good, first_good - SCAN_STEP, &scan->low))
        return false;
    if (!refine_edge(trainer, last_good, last_good + SCAN_STEP, &scan->high))
        return false;
    scan->open = true;
    scan->score = scan->high - scan->low + 1;
    return true;
}

/* Score the current code, then the coarse grid, then the codes around the best; ties keep the earlier code. */
static bool search_register(const struct trainer *trainer, const struct code_range *range, int *code)
{
    bool scored[CODE_SPAN] = {false};
    int best = clamp(*code, range->low, range->high);
    long best_score = 0;
    struct scan scan;

    write_register(trainer, range->address, best);
    if (!scan_thresholds(trainer, &scan))
        return false;
    report(trainer, range->name, best, scan.score);
    best_score = scan.score;
    scored[best - range->low] = true;

    for (int pass = 0; pass < 2; pass++) {
        int first = range->coarse_low;
        int last = range->coarse_high;
        int step = range->step;
        if (pass == 1) {
            first = clamp(best - (range->step - 1), range->low, range->high);
            last = clamp(best + (range->step - 1), range->low, range->high);
            step = 1;
        }

        for (int candidate = first; candidate <= last; candidate += step) {
            if (scored[candidate - range->low])
                continue;
            scored[candidate - range->low] = true;

            write_register(trainer, range->address, candidate);
            if (!scan_thresholds(trainer, &scan))
                return false;
            report(trainer, range->name, candidate, scan.score);
            if (scan.score > best_score) {
                best = candidate;
                best_score = scan.score;
            }
        }
    }

    write_register(trainer, range->address, best);
    *code = best;
    return true;
}

static int *code_of(struct train_result *result, int search)
{
    if (search == SEARCH_H1)
        return &result->h1;
    if (search == SEARCH_DELAY)
        return &result->delay;
    return &result->taps[search - SEARCH_TAP0];
}

/* TAP3 and TAP4 sit behind the delay cells that the short-channel mode powers down. */
static bool in_use(const struct trainer *trainer, int search)
{
    bool long_tap = search == SEARCH_TAP0 + 3 || search == SEARCH_TAP0 + 4;
    return !(long_tap && (trainer->mode & CONTROL_SHORT_CHANNEL));
}

static void read_trims(const struct trainer *trainer, struct train_result *result)
{
    for (int slicer = 0; slicer < SLICER_COUNT; slicer++)
        result->trims[slicer] = signed_reading(read_register(trainer, REGISTER_TRIM0 + (unsigned)slicer));
}

const char *train_status_name(enum train_status status)
{
    switch (status) {
    case TRAIN_TRAINED:
        return "trained";
    case TRAIN_CAL_FAIL:
        return "cal_fail";
    case TRAIN_CAL_TIMEOUT:
        return "cal_timeout";
    case TRAIN_TRIM_RANGE:
        return "trim_range";
    case TRAIN_NO_COUNT:
        return "no_count";
    case TRAIN_STOPPED:
        return "stopped";
    case TRAIN_RECAL:
        return "recal";
    }
    return "unknown";
}

int train_search_address(const char *name)
{
    for (int search = 0; search < RANGE_COUNT; search++)
        if (strcmp(ranges[search].name, name) == 0)
            return (int)ranges[search].address;
    return -1;
}

struct train_result train_lane(const struct lane_bus *bus, unsigned window, int stop_after,
                               const struct train_trace *trace)
{
    uint16_t mode = bus->read(bus->context, REGISTER_CONTROL) & CONTROL_SHORT_CHANNEL;
    const struct trainer trainer = {bus, trace, mode};
    struct train_result result = {0};

    /* starting codes */
    for (int search = 0; search < RANGE_COUNT; search++) {
        const struct code_range *range = &ranges[search];
        if (!in_use(&trainer, search))
            continue;
        int reading = signed_reading(read_register(&trainer, range->address));
        *code_of(&result, search) = clamp(reading, range->low, range->high);
    }

    /* calibration, which a change of mode stops with recal */
    write_register(&trainer, REGISTER_WINDOW, (int)window);
    write_control(&trainer, CONTROL_CAL_START);
    uint16_t status = 0;
    for (int poll = 0; poll < POLL_LIMIT; poll++) {
        status = read_register(&trainer, REGISTER_STATUS);
        if (status & (STATUS_CAL_DONE | STATUS_CAL_TIMEOUT | STATUS_RECAL))
            break;
    }
    if (status & STATUS_RECAL)
        result.status = TRAIN_RECAL;
    else if (!(status & (STATUS_CAL_DONE | STATUS_CAL_TIMEOUT)) || (status & STATUS_CAL_TIMEOUT))
        result.status = TRAIN_CAL_TIMEOUT;
    else if (status & STATUS_CAL_FAIL)
        result.status = TRAIN_CAL_FAIL;
    if (result.status != TRAIN_TRAINED) {
        read_trims(&trainer, &result);
        return result;
    }

    /* code search */
    for (int index = 0; index < SEARCH_COUNT; index++) {
        int search = search_order[index];
        if (in_use(&trainer, search) && !search_register(&trainer, &ranges[search], code_of(&result, search))) {
            result.status = TRAIN_NO_COUNT;
            read_trims(&trainer, &result);
            return result;
        }
        /* SCAN keeps its last trial and the codes stay unfrozen. */
        if ((int)ranges[search].address == stop_after) {
            result.status = TRAIN_STOPPED;
            read_trims(&trainer, &result);
            return result;
        }
    }

    /* Centre SCAN on the winning run and keep it, so a path offset after the taps is taken out. */
    for (int search = 0; search < RANGE_COUNT; search++)
        if (in_use(&trainer, search))
            write_register(&trainer, ranges[search].address, *code_of(&result, search));
    struct scan final;
    if (!scan_thresholds(&trainer, &final)) {
        result.status = TRAIN_NO_COUNT;
        read_trims(&trainer, &result);
        return result;
    }
    /* A closed eye leaves SCAN at 0 and reports a width of 0. */
    if (final.open) {
        result.scan = (final.low + final.high) / 2;
        result.scan_width = final.high - final.low + 1;
    }
    write_register(&trainer, REGISTER_SCAN, result.scan);
    report(&trainer, "SCAN", result.scan, result.scan_width);

    /* The codes only hold if the mode stayed as it was through calibration and search. */
    read_trims(&trainer, &result);
    status = read_register(&trainer, REGISTER_STATUS);
    if ((status & STATUS_RECAL) || !(status & STATUS_CAL_DONE)) {
        result.status = TRAIN_RECAL;
        return result;
    }

    /* room around every operating threshold */
    for (int slicer = 0; slicer < SLICER_COUNT; slicer++) {
        int threshold = result.trims[slicer] + slicer_sign[slicer] * result.h1 + result.scan;
        if (threshold < 0)
            threshold = -threshold;
        if (threshold + THRESHOLD_ROOM > THRESHOLD_LIMIT)
            result.status = TRAIN_TRIM_RANGE;
    }

    write_control(&trainer, CONTROL_FREEZE);
    return result;
}
