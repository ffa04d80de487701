#pragma once

#include <cstdint>

namespace mahclk {

// register block, byte addresses on the APB port
namespace reg {
constexpr std::uint32_t ctrl = 0x00;
constexpr std::uint32_t mode = 0x04;
constexpr std::uint32_t band = 0x08;
constexpr std::uint32_t trim = 0x0c;
constexpr std::uint32_t status = 0x10;
constexpr std::uint32_t count = 0x14;
constexpr std::uint32_t target = 0x18;
}  // namespace reg

namespace ctrl {
constexpr std::uint32_t enable = 1u << 0;
constexpr std::uint32_t restart = 1u << 1;
constexpr std::uint32_t manual_band = 1u << 2;
constexpr std::uint32_t manual_trim = 1u << 3;
constexpr std::uint32_t tracking = 1u << 4;
}  // namespace ctrl

namespace status {
constexpr std::uint32_t locked = 1u << 0;
constexpr std::uint32_t calibrated = 1u << 1;
constexpr std::uint32_t search_fail = 1u << 2;
constexpr std::uint32_t ref_lost = 1u << 3;
constexpr std::uint32_t unlock = 1u << 4;
constexpr std::uint32_t acquire_fail = 1u << 5;
constexpr std::uint32_t excursion = 1u << 6;
constexpr std::uint32_t sticky = ref_lost | unlock | acquire_fail | excursion;
constexpr std::uint32_t defined = 0x1f7f;
constexpr unsigned state_shift = 8;
constexpr std::uint32_t state_mask = 0x1f;
}  // namespace status

// sequencer states as STATUS reports them
enum class State : std::uint32_t {
    off = 0,
    bias = 1,
    preset = 2,
    search = 3,
    acquire = 12,
    locked = 13,
    search_failed = 14,
    reference_lost = 15,
    no_lock = 16,
};

enum class BusStatus { ok, timeout, error };

// The register port runs on the reference, so an access that times out means that the
// reference is missing. wait() spends the given number of reference cycles (4 ns each).
struct Bus {
    void *context;
    BusStatus (*read)(void *context, std::uint32_t address, std::uint32_t *data);
    BusStatus (*write)(void *context, std::uint32_t address, std::uint32_t data);
    BusStatus (*wait)(void *context, std::uint32_t cycles);
    void (*report)(void *context, const char *text);
};

enum class Result {
    locked,
    search_fail,
    acquire_fail,
    no_reference,
    lock_timeout,
    bus_error,
    bad_mode,
    unstable,
};

const char *name(Result result);

// M = 16 + swallow; post 0 divides by 2, 1 by 3, 2 by 4
struct Mode {
    unsigned swallow;
    unsigned post;
};

// Every bound is counted in reference cycles. The lock bound covers the controller's own two
// calibrations with their 4096-cycle acquisition bounds, so that a loop which can't lock is
// reported by acquire_fail rather than by this count.
struct Limits {
    std::uint32_t poll_cycles = 32;
    std::uint32_t lock_cycles = 12288;
    std::uint32_t reference_cycles = 25000;
    unsigned reference_recoveries = 4;
    unsigned search_retries = 1;
    std::uint32_t trim_target = 0;  // 0 keeps the controller's reset value

    // A slip in the field is rare, so a loop whose last unlock_limit losses of lock span fewer than
    // unlock_window cycles is taken as faulty. It gets a full calibration by CTRL.restart, because
    // the controller recalibrates by itself only after two unlocks within RELOCK_HOLD (4096) cycles
    // and merely relocks sparser ones on the same trim. Once unstable_restarts are spent in a call,
    // the next such run is reported as unstable. Unlocks are read at the polls, so several between
    // two polls would count as one, which can't happen while a poll and its read take less than
    // the controller's 64-cycle lock block.
    unsigned unlock_limit = 4;  // 1 to 16, 0 turns the check off
    std::uint32_t unlock_window = 65536;
    unsigned unstable_restarts = 1;
};

struct Report {
    Result result = Result::bus_error;
    std::uint32_t status = 0;
    unsigned band = 0;
    unsigned trim = 0;
    unsigned search_count = 0;
    unsigned gain_delta = 0;
    unsigned search_retries = 0;
    unsigned reference_waits = 0;
    unsigned reference_recoveries = 0;
    unsigned unlocks = 0;
    unsigned excursions = 0;
    unsigned restarts = 0;
    std::uint32_t cycles = 0;
};

class Bringup {
public:
    explicit Bringup(const Bus &bus, const Limits &limits = Limits());

    // programs the mode from a cold controller and calibrates; returns with lock or a reason
    Result start(Mode mode);

    // a MODE write in lock, which recalibrates with the outputs gated
    Result change_mode(Mode mode);

    // watches lock for the given cycles, recovering from a lost reference or a loss of lock, and
    // reports a loop that loses lock too often as unstable
    Result supervise(std::uint32_t cycles);

    const Report &report() const { return report_; }

private:
    void begin();
    bool fail(Result result, const char *why);
    bool pause(std::uint32_t cycles);
    bool transfer(bool writing, std::uint32_t address, std::uint32_t *data);
    bool put(std::uint32_t address, std::uint32_t data);
    bool get(std::uint32_t address, std::uint32_t *data);
    bool check(std::uint32_t address, std::uint32_t mask, std::uint32_t expected);
    bool wait_reference();
    bool read_status(std::uint32_t *value);
    bool valid(Mode mode);
    bool program_mode(Mode mode);
    bool snapshot();
    Result give_up(Result result, const char *why);
    Result finish_lock(bool clear_unlock);
    Result wait_lock(bool clear_unlock = true);
    bool too_often();
    void say(const char *format, ...) __attribute__((format(printf, 2, 3)));

    Bus bus_;
    Limits limits_;
    Report report_;
    std::uint32_t spent_ = 0;

    static constexpr unsigned unlock_history = 16;
    std::uint32_t unlock_times_[unlock_history] = {};
    unsigned unlocks_kept_ = 0;
};

}  // namespace mahclk
