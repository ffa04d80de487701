"""The bring-up program against stand-in buses and controllers: it must report the right result and
end."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# requests served before the stand-in closes the pipe; the program must end well before
REQUEST_BOUND = 5000

# the default unlock rate of the bring-up, four unlocks within 65,536 reference cycles
UNLOCK_LIMIT = 4
UNLOCK_WINDOW = 65536


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    out = tmp_path_factory.mktemp("bringup")
    subprocess.run(["make", "-s", "-C", str(ROOT / "bringup"), f"OUT={out}"], check=True)
    return out / "mahclk_bringup"


class Registers:
    """A register block that keeps what is written and reports a fixed STATUS."""

    def __init__(self, status):
        self.words = {0x10: status}

    def __call__(self, kind, fields):
        if kind == "C":
            return "K\n"
        if kind == "W":
            address, data = (int(field, 16) for field in fields)
            if address != 0x10:
                self.words[address] = data
            return "K\n"
        return f"D {self.words.get(int(fields[0], 16), 0):08x}\n"


class Loop:
    """A controller in lock that slips every period cycles of its own time and relocks after relock
    cycles, sets the excursion bit every excursion cycles in lock, and calibrates for calibration
    cycles after a restart or after a reference that stops at cycle stop for stopped cycles. Time is
    counted as the bring-up counts it, two cycles an access."""

    def __init__(self, period=0, relock=100, excursion=0, drift=False, calibration=1100, stop=0, stopped=0):
        self.period, self.relock, self.excursion, self.drift = period, relock, excursion, drift
        self.calibration = calibration
        self.stop, self.stopped = stop, stopped
        self.words = {0x00: 0x11, 0x04: 0x08, 0x08: 0x20, 0x0c: 0x8, 0x14: 0, 0x18: 0}
        self.cycle = 0
        self.sticky = 0
        self.locked_from = 0
        self.next_slip = period
        self.next_excursion = excursion
        self.slips = self.excursions = self.restarts = 0
        self.reads = {}
        self.status_writes = []

    def advance(self, cycles):
        end = self.cycle + cycles
        while True:
            events = [time for time in (self.period and self.next_slip, self.excursion and self.next_excursion)
                      if time and time <= end]
            if not events:
                break
            time = min(events)
            locked = time >= self.locked_from
            if time == self.next_slip:
                self.next_slip += self.period
                if locked:
                    self.slips += 1
                    self.sticky |= 0x10 | (0x40 if self.drift else 0)
                    self.locked_from = time + self.relock
            else:
                self.next_excursion += self.excursion
                if locked:
                    self.excursions += 1
                    self.sticky |= 0x40
        self.cycle = end

    def __call__(self, kind, fields):
        if kind == "C":
            self.advance(int(fields[0]))
            return "K\n"
        self.advance(2)
        if self.stopped and self.cycle >= self.stop:
            if self.cycle < self.stop + self.stopped:
                return "T\n"

            # unlock set together with ref_lost, which the bring-up must not count as a slip
            self.sticky |= 0x18
            self.locked_from = self.cycle + self.calibration
            self.stopped = 0
        address = int(fields[0], 16)
        if kind == "W":
            data = int(fields[1], 16)
            if address == 0x10:
                self.status_writes.append((self.cycle, data))
                self.sticky &= ~data
            elif address == 0x00 and data & 0x2:
                self.restarts += 1
                self.locked_from = self.cycle + self.calibration
                self.words[address] = data & ~0x2
            else:
                self.words[address] = data
            return "K\n"
        self.reads[address] = self.reads.get(address, 0) + 1
        if address != 0x10:
            return f"D {self.words.get(address, 0):08x}\n"
        if self.cycle >= self.locked_from:
            return f"D {0x0d03 | self.sticky:08x}\n"
        return f"D {0x0c02 | self.sticky:08x}\n"


def fields_of(result):
    return {key: int(value, 0) for key, value in (field.split("=") for field in result[2:])}


def serve(program, answer, actions=("start", "8", "0"), bound=REQUEST_BOUND):
    """Runs the program against answer(kind, fields); returns its exit code, its A lines and the
    number of requests served."""
    process = subprocess.Popen([str(program), *actions], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                               stderr=subprocess.DEVNULL, text=True)
    results, served, code = [], 0, None
    try:
        while served < bound:
            line = process.stdout.readline()
            if not line:
                break
            kind, *fields = line.split()
            if kind == "A":
                results.append(fields)
            elif kind == "Q":
                code = int(fields[0])
            elif kind in "RWC":
                served += 1
                reply = answer(kind, fields)
                if reply is None or process.stdin.closed:
                    if not process.stdin.closed:
                        process.stdin.close()
                    continue
                process.stdin.write(reply)
                process.stdin.flush()
                # a partial line is the last thing a broken bus sends
                if not reply.endswith("\n"):
                    process.stdin.close()
    finally:
        if process.stdin and not process.stdin.closed:
            process.stdin.close()
        process.stdout.close()
        exit_code = process.wait()
    assert served < bound, "the program kept asking"
    assert code == exit_code, f"Q {code} against exit {exit_code}"
    return exit_code, results, served


def test_timeouts(program):
    code, results, served = serve(program, lambda kind, fields: "K\n" if kind == "C" else "T\n")
    assert code == 1
    assert results[-1][:2] == ["start", "no_reference"]


@pytest.mark.parametrize("reply", ["zz%\n", "D 12\n", "D 0000000g\n", "K K\n", "\n", "D 00000000"])
def test_garbage(program, reply):
    code, results, _ = serve(program, lambda kind, fields: reply)
    assert code == 1
    assert results[-1][:2] == ["start", "bus_error"]


def test_all_ones(program):
    code, results, _ = serve(program, lambda kind, fields: "D ffffffff\n" if kind == "R" else "K\n")
    assert code == 1
    assert results[-1][:2] == ["start", "bus_error"]


def test_undefined_state(program):
    code, results, _ = serve(program, Registers(0x1f00))
    assert code == 1
    assert results[-1][:2] == ["start", "bus_error"]


def test_never_locks(program):
    code, results, _ = serve(program, Registers(0x0300))
    assert code == 1
    assert results[-1][:2] == ["start", "lock_timeout"]


def test_pipe_closed(program):
    code, results, served = serve(program, lambda kind, fields: None)
    assert code == 1
    assert results[-1][:2] == ["start", "bus_error"]
    assert served == 1


def test_wait_fails(program):
    registers = Registers(0x0300)
    code, results, _ = serve(program, lambda kind, fields: "T\n" if kind == "C" else registers(kind, fields))
    assert code == 1
    assert results[-1][:2] == ["start", "bus_error"]


def test_locks(program):
    code, results, _ = serve(program, Registers(0x0d03), ("start", "0", "2", "watch", "300"))
    assert code == 0
    assert [result[:2] for result in results] == [["start", "locked"], ["watch", "locked"]]


@pytest.mark.parametrize("actions", [("start", "9", "0"), ("mode", "0", "3")])
def test_bad_mode(program, actions):
    code, results, served = serve(program, Registers(0x0d03), actions)
    assert code == 1
    assert results[-1][1] == "bad_mode"
    assert served == 0


@pytest.mark.parametrize("actions", [(), ("start", "8"), ("watch", "x"), ("stop",)])
def test_usage(program, actions):
    assert subprocess.run([str(program), *actions], capture_output=True).returncode == 2


def test_excursion_bit(program):
    code, results, _ = serve(program, Registers(0x0d43), ("start", "8", "0", "watch", "300"))
    assert code == 0
    assert [result[:2] for result in results] == [["start", "locked"], ["watch", "locked"]]
    watch = fields_of(results[-1])
    assert (watch["excursions"], watch["unlocks"], watch["restarts"]) == (9, 0, 0)


def test_bit_seven_undefined(program):
    code, results, _ = serve(program, Registers(0x0d83))
    assert code == 1
    assert results[-1][:2] == ["start", "bus_error"]


def test_excursions_only(program):
    loop = Loop(excursion=200)
    code, results, _ = serve(program, loop, ("start", "8", "0", "watch", "20100"))
    assert code == 0
    assert results[-1][:2] == ["watch", "locked"]
    watch = fields_of(results[-1])
    assert loop.excursions == 100
    assert (watch["excursions"], watch["unlocks"], watch["restarts"]) == (100, 0, 0)

    # BAND is read once by the start's lock and once at the end of the watch, never by a wait for lock
    assert loop.reads[0x08] == 2
    assert all(data == 0x40 for _, data in loop.status_writes[2:])


def test_slips_below_rate(program):
    period = UNLOCK_WINDOW // (UNLOCK_LIMIT - 1) + 200
    loop = Loop(period=period)
    code, results, _ = serve(program, loop, ("start", "8", "0", "watch", str(UNLOCK_LIMIT * period + 10000)),
                             bound=20000)
    assert code == 0
    assert results[-1][:2] == ["watch", "locked"]
    watch = fields_of(results[-1])
    assert loop.slips == UNLOCK_LIMIT
    assert (watch["unlocks"], watch["excursions"], watch["restarts"]) == (UNLOCK_LIMIT, 0, 0)
    assert loop.restarts == 0


def test_drifts_below_rate(program):
    period = UNLOCK_WINDOW // (UNLOCK_LIMIT - 1) + 200
    loop = Loop(period=period, drift=True)
    code, results, _ = serve(program, loop, ("start", "8", "0", "watch", str(UNLOCK_LIMIT * period + 10000)),
                             bound=20000)
    assert code == 0
    watch = fields_of(results[-1])
    assert (watch["unlocks"], watch["excursions"]) == (UNLOCK_LIMIT, 0)


def test_slips_above_rate(program):
    period = UNLOCK_WINDOW // (UNLOCK_LIMIT - 1) - 200
    loop = Loop(period=period)
    code, results, _ = serve(program, loop, ("start", "8", "0", "watch", "400000"), bound=20000)
    assert code == 1
    assert results[-1][:2] == ["watch", "unstable"]
    watch = fields_of(results[-1])
    assert loop.restarts == 1
    assert loop.slips == 2 * UNLOCK_LIMIT
    assert (watch["unlocks"], watch["restarts"]) == (2 * UNLOCK_LIMIT, 1)


def test_slips_every_relock(program):
    loop = Loop(period=200)
    code, results, _ = serve(program, loop, ("start", "8", "0", "watch", "50000"))
    assert code == 1
    assert results[-1][:2] == ["watch", "unstable"]
    watch = fields_of(results[-1])
    assert loop.restarts == 1
    assert (watch["unlocks"], watch["restarts"]) == (2 * UNLOCK_LIMIT, 1)
    assert watch["cycles"] < 10000


def test_unlock_with_reference_lost(program):
    loop = Loop(stop=1000, stopped=500)
    code, results, _ = serve(program, loop, ("start", "8", "0", "watch", "4000"))
    assert code == 0
    assert results[-1][:2] == ["watch", "locked"]
    watch = fields_of(results[-1])
    assert watch["waits"] >= 1
    assert (watch["recoveries"], watch["unlocks"], watch["restarts"]) == (1, 0, 0)
