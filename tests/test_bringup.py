"""The bring-up program against stand-in buses that fail: it must report an error and end."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# requests served before the stand-in closes the pipe; the program must end well before
REQUEST_BOUND = 5000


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


def serve(program, answer, actions=("start", "8", "0")):
    """Runs the program against answer(kind, fields); returns its exit code, its A lines and the
    number of requests served."""
    process = subprocess.Popen([str(program), *actions], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                               stderr=subprocess.DEVNULL, text=True)
    results, served, code = [], 0, None
    try:
        while served < REQUEST_BOUND:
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
    assert served < REQUEST_BOUND, "the program kept asking"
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
