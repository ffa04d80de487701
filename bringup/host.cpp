// The bring-up on a host, with its register accesses carried as lines on standard input and
// output to whatever owns the register block (the logic testbench, or a test's stand-in).
//
//   to the bus:    R aa | W aa dddddddd | C n | M text | A action result fields | Q code
//   from the bus:  D dddddddd (read data) | K (done) | T (timed out)

#include "mahclk_bringup.h"

#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>
#include <vector>

namespace {

using mahclk::BusStatus;

struct Pipe {
    std::FILE *in;
    std::FILE *out;
};

// the reply to one request; anything but a whole, well-formed line is a bus error
BusStatus answer(Pipe *pipe, std::uint32_t *data)
{
    char line[64];
    if (!std::fgets(line, sizeof line, pipe->in))
        return BusStatus::error;
    std::size_t length = std::strlen(line);
    if (length == 0 || line[length - 1] != '\n')
        return BusStatus::error;
    line[--length] = '\0';

    if (std::strcmp(line, "T") == 0)
        return BusStatus::timeout;
    if (!data)
        return std::strcmp(line, "K") == 0 ? BusStatus::ok : BusStatus::error;
    if (length != 10 || line[0] != 'D' || line[1] != ' ')
        return BusStatus::error;
    for (std::size_t i = 2; i < length; ++i) {
        if (!std::strchr("0123456789abcdefABCDEF", line[i]))
            return BusStatus::error;
    }
    *data = static_cast<std::uint32_t>(std::strtoul(line + 2, nullptr, 16));
    return BusStatus::ok;
}

BusStatus read(void *context, std::uint32_t address, std::uint32_t *data)
{
    auto *pipe = static_cast<Pipe *>(context);
    std::fprintf(pipe->out, "R %02x\n", static_cast<unsigned>(address));
    std::fflush(pipe->out);
    return answer(pipe, data);
}

BusStatus write(void *context, std::uint32_t address, std::uint32_t data)
{
    auto *pipe = static_cast<Pipe *>(context);
    std::fprintf(pipe->out, "W %02x %08x\n", static_cast<unsigned>(address), static_cast<unsigned>(data));
    std::fflush(pipe->out);
    return answer(pipe, nullptr);
}

BusStatus wait(void *context, std::uint32_t cycles)
{
    auto *pipe = static_cast<Pipe *>(context);
    std::fprintf(pipe->out, "C %u\n", static_cast<unsigned>(cycles));
    std::fflush(pipe->out);
    return answer(pipe, nullptr);
}

void report(void *context, const char *text)
{
    auto *pipe = static_cast<Pipe *>(context);
    std::fprintf(pipe->out, "M %s\n", text);
    std::fflush(pipe->out);
    std::fprintf(stderr, "mahclk_bringup: %s\n", text);
}

bool number(const char *text, unsigned long *value)
{
    char *end = nullptr;
    *value = std::strtoul(text, &end, 10);
    return *text != '\0' && *end == '\0';
}

int usage()
{
    std::fprintf(stderr, "usage: mahclk_bringup ACTION...\n"
                         "  start S POST   program the mode and calibrate from the off state\n"
                         "  mode S POST    change the mode in lock\n"
                         "  watch CYCLES   watch lock for CYCLES reference cycles\n");
    return 2;
}

}  // namespace

int main(int argc, char **argv)
{
    struct Action {
        std::string kind;
        unsigned long first;
        unsigned long second;
    };
    std::vector<Action> actions;
    for (int i = 1; i < argc;) {
        std::string kind = argv[i];
        int operands = kind == "watch" ? 1 : (kind == "start" || kind == "mode") ? 2 : -1;
        if (operands < 0 || i + operands >= argc)
            return usage();
        Action action{kind, 0, 0};
        if (!number(argv[i + 1], &action.first) || (operands == 2 && !number(argv[i + 2], &action.second)))
            return usage();
        actions.push_back(action);
        i += operands + 1;
    }
    if (actions.empty())
        return usage();

    Pipe pipe{stdin, stdout};
    mahclk::Bus bus{&pipe, read, write, wait, report};
    mahclk::Bringup bringup(bus);

    int code = 0;
    for (const Action &action : actions) {
        mahclk::Result result;
        mahclk::Mode mode{static_cast<unsigned>(action.first), static_cast<unsigned>(action.second)};
        if (action.kind == "start")
            result = bringup.start(mode);
        else if (action.kind == "mode")
            result = bringup.change_mode(mode);
        else
            result = bringup.supervise(static_cast<std::uint32_t>(action.first));

        const mahclk::Report &r = bringup.report();
        std::fprintf(stdout,
                     "A %s %s band=%u trim=%u search=%u gain=%u retries=%u waits=%u recoveries=%u "
                     "unlocks=%u excursions=%u restarts=%u cycles=%u status=0x%08x\n",
                     action.kind.c_str(), mahclk::name(result), r.band, r.trim, r.search_count, r.gain_delta,
                     r.search_retries, r.reference_waits, r.reference_recoveries, r.unlocks, r.excursions,
                     r.restarts, static_cast<unsigned>(r.cycles), static_cast<unsigned>(r.status));
        std::fflush(stdout);
        std::fprintf(stderr, "mahclk_bringup: %s %s\n", action.kind.c_str(), mahclk::name(result));
        if (result != mahclk::Result::locked) {
            code = 1;
            break;
        }
    }
    std::fprintf(stdout, "Q %d\n", code);
    std::fflush(stdout);
    return code;
}
