#include "mahclk_bringup.h"

#include <algorithm>
#include <cstdarg>
#include <cstdio>

namespace mahclk {

const char *name(Result result)
{
    switch (result) {
    case Result::locked:
        return "locked";
    case Result::search_fail:
        return "search_fail";
    case Result::acquire_fail:
        return "acquire_fail";
    case Result::no_reference:
        return "no_reference";
    case Result::lock_timeout:
        return "lock_timeout";
    case Result::bus_error:
        return "bus_error";
    case Result::bad_mode:
        return "bad_mode";
    case Result::unstable:
        return "unstable";
    }
    return "unknown";
}

namespace {

constexpr std::uint32_t run = ctrl::enable | ctrl::tracking;

State state_of(std::uint32_t value)
{
    return static_cast<State>(value >> status::state_shift & status::state_mask);
}

}  // namespace

Bringup::Bringup(const Bus &bus, const Limits &limits) : bus_(bus), limits_(limits) {}

void Bringup::say(const char *format, ...)
{
    if (!bus_.report)
        return;
    char text[160];
    va_list arguments;
    va_start(arguments, format);
    std::vsnprintf(text, sizeof text, format, arguments);
    va_end(arguments);
    bus_.report(bus_.context, text);
}

void Bringup::begin()
{
    report_ = Report();
    spent_ = 0;
    unlocks_kept_ = 0;
}

bool Bringup::fail(Result result, const char *why)
{
    report_.result = result;
    report_.cycles = spent_;
    say("%s: %s", name(result), why);
    return false;
}

bool Bringup::pause(std::uint32_t cycles)
{
    spent_ += cycles;
    if (bus_.wait(bus_.context, cycles) != BusStatus::ok)
        return fail(Result::bus_error, "the wait callback failed");
    return true;
}

// An access that times out is taken as a missing reference. It is repeated once the port answers
// again, and every access counts two reference cycles (setup and access phases).
bool Bringup::transfer(bool writing, std::uint32_t address, std::uint32_t *data)
{
    for (;;) {
        spent_ += 2;
        BusStatus answer = writing ? bus_.write(bus_.context, address, *data) : bus_.read(bus_.context, address, data);
        if (answer == BusStatus::ok)
            return true;
        if (answer == BusStatus::error) {
            char why[64];
            std::snprintf(why, sizeof why, "the bus failed at address 0x%02x", static_cast<unsigned>(address));
            return fail(Result::bus_error, why);
        }
        if (!wait_reference())
            return false;
    }
}

bool Bringup::put(std::uint32_t address, std::uint32_t data)
{
    return transfer(true, address, &data);
}

bool Bringup::get(std::uint32_t address, std::uint32_t *data)
{
    return transfer(false, address, data);
}

bool Bringup::wait_reference()
{
    if (report_.reference_waits >= limits_.reference_recoveries)
        return fail(Result::no_reference, "the register port stopped answering too often");
    ++report_.reference_waits;
    say("no answer from the register port: waiting up to %u cycles for the reference",
        static_cast<unsigned>(limits_.reference_cycles));

    std::uint32_t begun = spent_;
    while (spent_ - begun < limits_.reference_cycles) {
        if (!pause(limits_.poll_cycles))
            return false;
        spent_ += 2;
        std::uint32_t value = 0;
        BusStatus answer = bus_.read(bus_.context, reg::status, &value);
        if (answer == BusStatus::ok) {
            say("the register port answers again after at least %u cycles", static_cast<unsigned>(spent_ - begun));
            return true;
        }
        if (answer == BusStatus::error)
            return fail(Result::bus_error, "the bus failed while waiting for the reference");
    }
    return fail(Result::no_reference, "the reference did not return within the bound");
}

// undefined bits or state codes are taken as a broken bus rather than acted on
bool Bringup::read_status(std::uint32_t *value)
{
    if (!get(reg::status, value))
        return false;
    if ((*value & ~status::defined) != 0 || state_of(*value) > State::no_lock) {
        char why[64];
        std::snprintf(why, sizeof why, "STATUS reads 0x%08x", static_cast<unsigned>(*value));
        return fail(Result::bus_error, why);
    }
    report_.status = *value;
    return true;
}

bool Bringup::check(std::uint32_t address, std::uint32_t mask, std::uint32_t expected)
{
    std::uint32_t value = 0;
    if (!get(address, &value))
        return false;
    if ((value & mask) != expected) {
        char why[80];
        std::snprintf(why, sizeof why, "register 0x%02x reads 0x%08x after a write of 0x%08x",
                      static_cast<unsigned>(address), static_cast<unsigned>(value), static_cast<unsigned>(expected));
        return fail(Result::bus_error, why);
    }
    return true;
}

bool Bringup::valid(Mode mode)
{
    if (mode.swallow <= 8 && mode.post <= 2)
        return true;
    return fail(Result::bad_mode, "swallow must be 0 to 8 and post 0 to 2");
}

bool Bringup::program_mode(Mode mode)
{
    std::uint32_t word = mode.swallow | mode.post << 4;
    return put(reg::mode, word) && check(reg::mode, 0x3f, word);
}

bool Bringup::snapshot()
{
    std::uint32_t band = 0, trim = 0, count = 0;
    if (!get(reg::band, &band) || !get(reg::trim, &trim) || !get(reg::count, &count))
        return false;
    report_.band = band & 0x3f;
    report_.trim = trim & 0xf;
    report_.search_count = count & 0xfff;
    report_.gain_delta = count >> 16 & 0xfff;
    return true;
}

Result Bringup::give_up(Result result, const char *why)
{
    if (snapshot())
        fail(result, why);
    return report_.result;
}

// An unlock during a start or a mode change is history once locked. While watching, it is left
// for the next poll, because it was set after the last clear and is a new loss of lock.
Result Bringup::finish_lock(bool clear_unlock)
{
    if (!snapshot() || (clear_unlock && !put(reg::status, status::unlock)))
        return report_.result;
    report_.result = Result::locked;
    report_.cycles = spent_;
    say("locked: band %u, trim %u, search count %u, gain count %u", report_.band, report_.trim,
        report_.search_count, report_.gain_delta);
    return Result::locked;
}

Result Bringup::wait_lock(bool clear_unlock)
{
    std::uint32_t begun = spent_;
    while (spent_ - begun < limits_.lock_cycles) {
        std::uint32_t value = 0;
        if (!read_status(&value))
            return report_.result;
        State state = state_of(value);

        // once the reference is back the controller calibrates again by itself, except from a
        // failed state, which only a restart leaves
        if (value & status::ref_lost) {
            if (report_.reference_recoveries >= limits_.reference_recoveries) {
                fail(Result::no_reference, "the reference was lost too often");
                return report_.result;
            }
            ++report_.reference_recoveries;
            bool stuck = state == State::search_failed || state == State::no_lock || state == State::off;
            say("STATUS shows ref_lost: clearing it, %s", stuck ? "restarting" : "the controller calibrates again");

            // an unlock that comes with a lost reference belongs to it
            if (!put(reg::status, value & (status::ref_lost | status::unlock)) ||
                (stuck && !put(reg::ctrl, run | ctrl::restart)))
                return report_.result;
            begun = spent_;
            continue;
        }

        if (value & status::acquire_fail)
            return give_up(Result::acquire_fail, "no lock after two calibrations, outputs gated");

        if (state == State::search_failed || (value & status::search_fail)) {
            if (report_.search_retries < limits_.search_retries) {
                ++report_.search_retries;
                say("search_fail: no band reaches the target, searching once more");
                if (!put(reg::ctrl, run | ctrl::restart))
                    return report_.result;
                begun = spent_;
                continue;
            }
            return give_up(Result::search_fail, "no band reaches the target, outputs left gated");
        }

        if (state == State::locked && (value & (status::locked | status::calibrated)) ==
                                          (status::locked | status::calibrated))
            return finish_lock(clear_unlock);

        if (!pause(limits_.poll_cycles))
            return report_.result;
    }
    fail(Result::lock_timeout, "no lock within the bound");
    return report_.result;
}

Result Bringup::start(Mode mode)
{
    begin();
    if (!valid(mode))
        return report_.result;
    say("start: M = %u, post-divider /%u", 16 + mode.swallow, 2 + mode.post);

    // from the off state, so that mode and target take effect in a cold calibration
    if (!put(reg::ctrl, 0) || !check(reg::ctrl, 0x1d, 0))
        return report_.result;
    if (limits_.trim_target != 0) {
        std::uint32_t target = 0;
        if (!get(reg::target, &target))
            return report_.result;
        target = (target & ~0xffffu) | (limits_.trim_target & 0xffff);
        if (!put(reg::target, target) || !check(reg::target, 0xffffff, target & 0xffffff))
            return report_.result;
    }
    if (!program_mode(mode) || !put(reg::status, status::sticky) || !put(reg::ctrl, run) ||
        !check(reg::ctrl, 0x1d, run))
        return report_.result;
    return wait_lock();
}

Result Bringup::change_mode(Mode mode)
{
    begin();
    if (!valid(mode))
        return report_.result;
    say("mode change: M = %u, post-divider /%u", 16 + mode.swallow, 2 + mode.post);
    if (!program_mode(mode))
        return report_.result;
    return wait_lock();
}

// records an unlock and tells whether the last unlock_limit of them came too close together
bool Bringup::too_often()
{
    unsigned limit = std::min(limits_.unlock_limit, unlock_history);
    if (limit == 0)
        return false;
    unlock_times_[unlocks_kept_ % limit] = spent_;
    ++unlocks_kept_;
    return unlocks_kept_ >= limit && spent_ - unlock_times_[unlocks_kept_ % limit] < limits_.unlock_window;
}

Result Bringup::supervise(std::uint32_t cycles)
{
    begin();
    while (spent_ < cycles) {
        if (!pause(limits_.poll_cycles))
            return report_.result;
        std::uint32_t value = 0;
        if (!read_status(&value))
            return report_.result;
        if (value & status::acquire_fail)
            return give_up(Result::acquire_fail, "no lock after two calibrations, outputs gated");

        // An unlock that comes with ref_lost belongs to the lost reference, and a drift flags cycles
        // on its way to its unlock, so an excursion seen with either is not counted apart.
        std::uint32_t seen = value & (status::unlock | status::excursion);
        if (seen && !put(reg::status, seen))
            return report_.result;
        bool slip = (value & status::unlock) && !(value & status::ref_lost);
        if ((value & status::excursion) && !(value & (status::unlock | status::ref_lost)))
            ++report_.excursions;

        if (slip) {
            ++report_.unlocks;
            if (!too_often()) {
                say("loss of lock: waiting for the controller to lock again");
            } else {
                char why[96];
                std::snprintf(why, sizeof why, "%u losses of lock within %u cycles",
                              std::min(limits_.unlock_limit, unlock_history),
                              static_cast<unsigned>(limits_.unlock_window));
                if (report_.restarts >= limits_.unstable_restarts)
                    return give_up(Result::unstable, why);
                ++report_.restarts;
                unlocks_kept_ = 0;
                say("%s: restarting calibration", why);
                if (!put(reg::ctrl, run | ctrl::restart))
                    return report_.result;
            }
        }

        if ((value & (status::ref_lost | status::unlock)) || !(value & status::locked)) {
            if (wait_lock(false) != Result::locked)
                return report_.result;
        }
    }
    if (!snapshot())
        return report_.result;
    report_.result = Result::locked;
    report_.cycles = spent_;
    return Result::locked;
}

}  // namespace mahclk
