"""ngspice runs for the benches: decks built on the sign-off header and cell netlist."""

import contextlib
import fcntl
import multiprocessing
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

# the header names the model cards but not the compiled model, so each deck loads it
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"

FAILURE_PATTERNS = [
    r"timestep too small",
    r"\baborted\b",
    r"^\s*error\b",
    r"\berror on line\b",
    # ngspice only warns of a singular matrix that gmin stepping or a shorter step gets past, and the
    # kit's devices cause one at many operating points. A fatal one also shows as aborted.
    r"^(?!\s*warning\b).*singular matrix",
    r"no such command",
    r"no such vector",
    r"could not find",
    r"unknown subckt",
    r"unknown model",
]


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    wire: float
    vth_sigma: float
    header: Path
    netlist: Path
    workdir: Path

    @classmethod
    def from_env(cls):
        env = os.environ
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not env.get(key)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        return cls(
            name=env["SIGNOFF_CORNER"],
            process=env.get("SIGNOFF_PROCESS", ""),
            vdd=float(env["SIGNOFF_VDD"]),
            temp=float(env["SIGNOFF_TEMP"]),
            rscale=float(env["SIGNOFF_RSCALE"]),
            cscale=float(env["SIGNOFF_CSCALE"]),
            wire=float(env["SIGNOFF_WIRE"]),
            vth_sigma=float(env["SIGNOFF_VTH_SIGMA"]),
            header=Path(env["SIGNOFF_HEADER"]),
            netlist=Path(env["SIGNOFF_NETLIST"]),
            workdir=Path(env["SIGNOFF_DIR"]),
        )


# end-of-line comments as ngspice strips them outside the control block
END_COMMENT = re.compile(r";|(?<=[ \t,])\$|//")


def mismatch_netlist(text):
    """Every transistor gets its own threshold draw, sigma from the corner's vth_sigma."""
    out = []
    for line in text.splitlines():
        if re.match(r"^\s*[Nn]\S*\s", line):
            found = END_COMMENT.search(line)
            code, comment = (line[:found.start()], line[found.start():]) if found else (line, "")
            if "delvtrand" not in code.lower():
                # the draw goes ahead of the comment, which ngspice drops together with all behind it
                line = f"{code.rstrip()} delvtrand={{agauss(0,vth_sigma,1)}} {comment}".rstrip()
        out.append(line)
    return "\n".join(out) + "\n"


def header_with_seed(text, seed):
    """The header's own seed line is replaced, because ngspice keeps the first seed it reads."""
    lines = [line for line in text.splitlines() if not re.match(r"^\s*\.option\s+seed", line, re.I)]
    options = re.search(r"^\s*\.option\s+seed=\S+(.*)$", text, re.I | re.M)
    rest = options.group(1).strip() if options else ""
    lines.insert(1, f".option seed={seed} {rest}".rstrip())
    return "\n".join(lines) + "\n"


def deck(title, corner, body, *, analysis, vectors, seed=None, include_top=False, extra_control=""):
    """A whole deck: header, cells, optional top level, the bench body and a control block
    that runs the analysis and writes the vectors as columns."""
    writes = [analysis, "rusage all", f"wrdata data.txt {' '.join(vectors)}"]
    if extra_control:
        writes.append(extra_control)
    return _deck(title, corner, body, writes, seed, include_top)


# 10 pS from every node to ground in an operating point: the kit's OSDI devices add no gmin, and at
# -40 C the off devices of a stack leave its inner node so nearly floating that Newton fails there
# (doc/failures/spice-cold-operating-point.rst); an operating point gives only node voltages, and the
# shunt draws at most 7 pA a node, against the nanoamperes of the ring's leakage on vctrl
OP_SHUNT = ".option rshunt=1e11"


# ngspice's operating point on the bias core and the regulators needs dynamic gmin stepping at every
# corner, and at a few loads that stepping, true gmin stepping, source stepping and the transient op all
# stop although the circuit powers up to one state in a transient from vdd = 0 (ff, -40 C, the ring's
# draw 0.192 mA: doc/failures/spice-operating-point-gmin-steps.rst). A deck whose operating point
# fails is run once more with gmin stepped by 3 instead of 10; if that fails too, the run fails
OP_FAILED = re.compile(r"operating point could not be simulated|transient op failed", re.I)
OP_REPEAT = ".option gminfactor=3"


def op_deck(title, corner, body):
    """A deck that finds the operating point and prints every node voltage to op.txt."""
    return _deck(title, corner, OP_SHUNT + "\n" + body, ["op", "print all > op.txt"], None, False)


def _deck(title, corner, body, commands, seed, include_top):
    header = corner.header.read_text()
    netlist = corner.netlist.read_text()
    if seed is not None:
        header = header_with_seed(header, seed)
        netlist = mismatch_netlist(netlist)
    parts = [f"* {title}", header, netlist]
    if include_top:
        parts.append(f".include {SPICE / 'pll.sp'}")
    parts.append(".option method=trap")
    parts.append(body)
    control = [
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        *commands,
        "quit",
        ".endc",
        ".end",
    ]
    parts.append("\n".join(control))
    return "\n".join(parts) + "\n"


@dataclass
class Result:
    name: str
    data: dict
    log: str
    cpu_s: float
    steps: int

    def __getitem__(self, key):
        return self.data[key.lower()]


def check_log(log, returncode):
    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode}")
    for pattern in FAILURE_PATTERNS:
        found = re.search(pattern, log, re.I | re.M)
        if found:
            line = log[max(0, found.start() - 200):found.end() + 200].strip()
            raise SimulationError(f"ngspice log shows '{found.group(0)}': ...{line}...")


def read_columns(path):
    """wrdata with a single scale: a header line of vector names, then numeric rows."""
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    names = [name.lower() for name in lines[0].split()]
    try:
        values = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as err:
        raise SimulationError(f"{path}: unreadable number ({err})")
    if values.ndim != 2 or values.shape[1] != len(names):
        raise SimulationError(f"{path}: {values.shape} does not match {len(names)} names")
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path}: non-finite values")
    return {name: values[:, i] for i, name in enumerate(names)}


def rusage_figures(log):
    cpu = re.search(r"Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", log)
    steps = re.search(r"Accepted timepoints\s*=\s*(\d+)", log)
    return (float(cpu.group(1)) if cpu else float("nan"), int(steps.group(1)) if steps else 0)


def with_option(text, option):
    """The deck with option on the line after its title."""
    title, rest = text.split("\n", 1)
    return f"{title}\n{option}\n{rest}"


def run_or_repeat(text, name, workdir, option, who):
    """One deck, and once more with option (a tighter tolerance) as NAME_tolerant if it stopped with a
    time step too small, as the kit's devices can make a run do. The CPU of the stopped try is kept
    in the result."""
    try:
        return run(text, name, workdir)
    except SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"{who}: {name} stopped with a time step too small, repeated with {option}", file=sys.stderr)
        log = Path(workdir) / name / "ngspice.log"
        spent = rusage_figures(log.read_text())[0] if log.exists() else float("nan")
    result = run(with_option(text, option), f"{name}_tolerant", workdir)
    if np.isfinite(spent):
        result.cpu_s += spent
    return result


def _run_deck(text, name, workdir, output):
    """Writes the deck into its own folder, removes a stale output file, runs ngspice and checks
    its log. Returns the log and the output file's path."""
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    out_file = folder / output
    if out_file.exists():
        out_file.unlink()
    with core():
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / "ngspice.log").write_text(log)
    if OP_FAILED.search(log):
        # the same circuit once more with finer gmin steps; the first log stays beside it
        (folder / "ngspice_first.log").write_text(log)
        (folder / "deck_op.sp").write_text(with_option(text, OP_REPEAT))
        print(f"spice: {folder} found no operating point, repeated with {OP_REPEAT} as deck_op.sp",
              file=sys.stderr)
        with core():
            proc = subprocess.run(["ngspice", "-b", "deck_op.sp"], cwd=folder, capture_output=True, text=True)
        log = proc.stdout + proc.stderr
        (folder / "ngspice.log").write_text(log)
    check_log(log, proc.returncode)
    return log, out_file


def run(text, name, workdir):
    """Runs one deck in its own folder and returns its vectors; any failure raises."""
    log, data_file = _run_deck(text, name, workdir, "data.txt")
    cpu, steps = rusage_figures(log)
    return Result(name, read_columns(data_file), log, cpu, steps)


NODE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_node_voltages(path):
    """print all after op: one 'name = value' line a vector. Node voltages are kept; branch
    currents and the models' internal nodes are not."""
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    voltages = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        found = NODE_LINE.match(line)
        if not found:
            raise SimulationError(f"{path}: unreadable line {line!r}")
        name, value = found.groups()
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"{path}: unreadable number in {line!r}")
        if not np.isfinite(number):
            raise SimulationError(f"{path}: non-finite value in {line!r}")
        if "#" not in name:
            voltages[name.lower()] = number
    if not voltages:
        raise SimulationError(f"{path} holds no node voltages")
    return voltages


def run_op(text, name, workdir):
    """Runs an op_deck in its own folder and returns its node voltages; any failure raises."""
    _, op_file = _run_deck(text, name, workdir, "op.txt")
    return read_node_voltages(op_file)


# the ring's regulated rail: the ring runs from vreg (ldo.sp), and a bench that runs the ring without the
# regulator feeds it from an ideal source at the level that bias and ldo set at the same corner, with the
# ring's draw at its lock points (0.14 to 0.16 mA, supply bench) as the load; the regulator's output moves
# by a few millivolts at most between that and twice the draw, so one level serves every band
RAIL_LOAD_A = 0.15e-3


def rail_body(vdd="{vdd}", load_a=RAIL_LOAD_A, pd="0"):
    """Bias and ring regulator from vdd, the ring's draw as an ideal current: the netlist of the rail."""
    return f"""vdd vdd 0 {vdd}
vpd pd 0 {pd}
xbias vdd 0 pd ibias vpre 0 0 vmid vtpre vref vbn bias
Nbd ibias ibias 0 0 nmos_lvt l=40n nfin=2 $ the pump's mirror diode
cw_ibias ibias 0 {{2f*wire}}
xldo vdd 0 pd vref vmid vbn vreg ldo
iring vreg 0 {load_a:.6g}
"""


# one operating point a process for each corner header, supply and temperature
RAILS = {}
RAIL_LOCK = threading.Lock()


def rail(corner, workdir, vdd=None):
    """The regulated rail vreg at this corner's operating point, at the corner's vdd or the one given."""
    supply = corner.vdd if vdd is None else vdd
    key = (str(corner.header), supply, corner.temp)
    with RAIL_LOCK:
        if key not in RAILS:
            voltages = run_op(op_deck("mahclk ring rail", corner, rail_body(f"{supply:.6g}")), "rail", Path(workdir))
            if "vreg" not in voltages:
                raise SimulationError("the rail's operating point lacks vreg")
            RAILS[key] = voltages["vreg"]
            print(f"rail: vreg {RAILS[key]:.4f} V at {corner.name}, vdd {supply:.4g} V", file=sys.stderr)
        return RAILS[key]


def _run_job(job):
    return run(*job)


def _run_op_job(job):
    return run_op(*job)


def workers():
    """Parallel runs that a bench may keep waiting for a core: every core, or MAHCLK_WORKERS for a
    bench run by hand, never above the cores. How many ngspice processes actually run is set by
    core(), machine-wide."""
    cores = os.cpu_count() or 1
    if os.environ.get("MAHCLK_WORKERS"):
        return max(1, min(cores, int(os.environ["MAHCLK_WORKERS"])))
    return cores


# one lock file a core, shared by every bench on the machine
CORE_FOLDER = Path(os.environ.get("MAHCLK_CORE_FOLDER") or tempfile.gettempdir()) / "mahclk-ngspice-cores"
CORE_POLL_S = 0.2

# benches are served in the order they started, which is signoff's order of its rows
START_ENV = "MAHCLK_BENCH_START"

# a bench that yields (the model bench: long in CPU, but no bench waits for it) counts as started this
# long after it did, so that its runs take the cores that every other bench leaves, and the lock
# benches, which signoff starts after it and whose settling and whole-loop runs set the end of a
# sign-off, go first; yielding benches among themselves keep the order they started in
YIELD_NS = 10 ** 15
YIELD_ENV = "MAHCLK_BENCH_YIELDS"


def bench_start():
    """When this bench started, in ns: set once by bench_main and inherited by its workers."""
    return int(os.environ.setdefault(START_ENV, str(time.time_ns())))


def yield_bench():
    """This bench and the workers it starts yield from now on (YIELD_NS); a second call changes
    nothing."""
    if os.environ.get(YIELD_ENV) != "1":
        os.environ[START_ENV] = str(bench_start() + YIELD_NS)
        os.environ[YIELD_ENV] = "1"


def _older_waiting(waiting, start):
    """Whether a run of a bench that started before start waits for a core: its mark in waiting,
    named after its bench's start, is locked. Marks that no live run holds are removed."""
    for path in waiting.glob("*"):
        try:
            theirs = int(path.name.split("-")[0])
        except ValueError:
            continue
        if theirs >= start:
            continue
        try:
            handle = os.open(path, os.O_RDONLY)
        except OSError:
            continue
        try:
            fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        finally:
            os.close(handle)
        with contextlib.suppress(OSError):
            path.unlink()
    return False


@contextlib.contextmanager
def core(folder=None, cores=None, start=None):
    """Holds one of the machine's cores for one ngspice process. A core is an exclusive flock on one
    of cores lock files, which the kernel releases when its holder ends, so the ngspice processes of
    every bench on the machine together never outnumber the cores. A free core goes to the bench that
    started first among those waiting, so that signoff's earlier benches end first and free their
    places for its later ones, and a bench that yields (yield_bench) counts as started long after."""
    folder = Path(folder or CORE_FOLDER)
    cores = cores or os.cpu_count() or 1
    start = bench_start() if start is None else start
    waiting = folder / "waiting"
    try:
        waiting.mkdir(parents=True, exist_ok=True)
    except OSError as err:
        raise SimulationError(f"no folder for the core locks at {folder}: {err}")

    # the mark is locked before it is moved into waiting, so no other run takes it for a stale one
    name = f"{start:020d}-{os.getpid()}-{threading.get_ident()}-{time.monotonic_ns()}"
    mark = os.open(folder / name, os.O_RDWR | os.O_CREAT, 0o666)
    fcntl.flock(mark, fcntl.LOCK_EX)
    os.replace(folder / name, waiting / name)
    held = None
    try:
        while held is None:
            if not _older_waiting(waiting, start):
                for index in range(cores):
                    handle = os.open(folder / f"core{index}", os.O_RDWR | os.O_CREAT, 0o666)
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        os.close(handle)
                        continue
                    held = handle
                    break
            if held is None:
                time.sleep(CORE_POLL_S)
    finally:
        with contextlib.suppress(OSError):
            (waiting / name).unlink()
        os.close(mark)
    try:
        yield index
    finally:
        os.close(held)


def max_step(period, steps_per_cycle=50):
    """Maximum time step for a transient of the given period, as a deck string."""
    if not (period > 0 and np.isfinite(period)):
        raise SimulationError(f"no time step from a period of {period}")
    return f"{period / steps_per_cycle:.4g}"


def run_each(function, jobs):
    """function(job) for every job, in parallel processes as workers() allows; the results in the
    jobs' order."""
    if len(jobs) == 1:
        return [function(jobs[0])]
    # a process forked while another thread holds a lock inherits it held, so runs started from a
    # thread of the bench are spawned
    context = None if threading.current_thread() is threading.main_thread() else multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=min(workers(), len(jobs)), mp_context=context) as pool:
        return list(pool.map(function, jobs))


def run_many(jobs):
    """jobs: (text, name, workdir) tuples, run one ngspice process each in parallel."""
    return run_each(_run_job, jobs)


def run_ops(jobs):
    """jobs: (op_deck text, name, workdir) tuples, run in parallel; each one's node voltages."""
    return run_each(_run_op_job, jobs)


def bench_main(main):
    """Runs a bench's main; any failure is reported and ends the process non-zero."""
    import sys
    import traceback
    os.environ[START_ENV] = str(time.time_ns())
    os.environ.pop(YIELD_ENV, None)
    try:
        main()
    except Exception:
        traceback.print_exc()
        print("bench failed", file=sys.stderr)
        sys.exit(1)
