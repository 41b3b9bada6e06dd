/* rxfw: runs the lane training with every register access passed to the host as a line on stdout. */
#include <ctype.h>
#include <errno.h>
#include <stdarg.h>
#include <stdbool.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "train.h"

#define LINE_SIZE 64

static void fail(const char *format, ...)
{
    va_list arguments;
    va_start(arguments, format);
    fputs("rxfw: ", stderr);
    vfprintf(stderr, format, arguments);
    fputc('\n', stderr);
    va_end(arguments);
    exit(2);
}

static void usage(const char *problem)
{
    fail("%s\nusage: rxfw [--window N] [--stop-after REGISTER] [--trace]\n"
         "  N from 1 to 65535, default 127; REGISTER one of H1, TAP0 to TAP4, DELAY",
         problem);
}

/* one answer line without its newline */
static void answer(char *line, const char *request)
{
    if (fgets(line, LINE_SIZE, stdin) == NULL)
        fail("no answer to \"%s\" (end of input)", request);
    size_t length = strlen(line);
    if (length == 0 || line[length - 1] != '\n')
        fail("answer to \"%s\" is too long or has no newline", request);
    line[length - 1] = '\0';
}

static uint16_t host_read(void *context, unsigned address)
{
    (void)context;
    char request[LINE_SIZE];
    char line[LINE_SIZE];
    snprintf(request, sizeof request, "r %02x", address);
    printf("%s\n", request);
    fflush(stdout);

    answer(line, request);
    size_t length = strlen(line);
    bool hexadecimal = length >= 1 && length <= 4;
    for (size_t index = 0; index < length && hexadecimal; index++)
        hexadecimal = isxdigit((unsigned char)line[index]);
    if (!hexadecimal)
        fail("answer to \"%s\" is \"%s\", not 1 to 4 hex digits", request, line);
    return (uint16_t)strtoul(line, NULL, 16);
}

static void host_write(void *context, unsigned address, uint16_t data)
{
    (void)context;
    char request[LINE_SIZE];
    char line[LINE_SIZE];
    snprintf(request, sizeof request, "w %02x %04x", address, (unsigned)data);
    printf("%s\n", request);
    fflush(stdout);

    answer(line, request);
    if (strcmp(line, ".") != 0)
        fail("answer to \"%s\" is \"%s\", not \".\"", request, line);
}

static void print_trace(void *context, const char *name, int code, long score)
{
    (void)context;
    fprintf(stderr, "trace %s %d %ld\n", name, code, score);
}

static unsigned parse_window(const char *text)
{
    char *end = NULL;
    errno = 0;
    long value = strtol(text, &end, 10);
    if (errno != 0 || end == text || *end != '\0' || value < 1 || value > 65535)
        usage("--window takes a whole number of words from 1 to 65535");
    return (unsigned)value;
}

int main(int argc, char **argv)
{
    unsigned window = 127;
    int stop_after = -1;
    bool tracing = false;

    for (int index = 1; index < argc; index++) {
        if (strcmp(argv[index], "--window") == 0) {
            if (index + 1 >= argc)
                usage("--window needs a value");
            window = parse_window(argv[++index]);
        } else if (strcmp(argv[index], "--stop-after") == 0) {
            if (index + 1 >= argc)
                usage("--stop-after needs a register");
            stop_after = train_search_address(argv[++index]);
            if (stop_after < 0)
                usage("--stop-after takes H1, TAP0 to TAP4 or DELAY");
        } else if (strcmp(argv[index], "--trace") == 0) {
            tracing = true;
        } else {
            char problem[LINE_SIZE];
            snprintf(problem, sizeof problem, "unknown option \"%.40s\"", argv[index]);
            usage(problem);
        }
    }

    const struct lane_bus bus = {host_read, host_write, NULL};
    const struct train_trace trace = {print_trace, NULL};
    struct train_result result = train_lane(&bus, window, stop_after, tracing ? &trace : NULL);

    printf("done %s", train_status_name(result.status));
    for (int tap = 0; tap < TAP_COUNT; tap++)
        printf(" %d", result.taps[tap]);
    printf(" %d %d %d", result.delay, result.h1, result.scan);
    for (int slicer = 0; slicer < SLICER_COUNT; slicer++)
        printf(" %d", result.trims[slicer]);
    printf("\n");
    fflush(stdout);
    return 0;
}
