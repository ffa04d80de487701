"""How every margin moves when the estimated wire loads double.

ASAP7 has no rule decks for an analog layout, so no block is drawn; doubled wire loads stand in for
extraction. `make wireload` runs every bench at every corner with wire = 2, and this module writes
doc/wireload.rst from those runs and a run of the same benches at wire = 1.

    python3 -m mahclk.wireload stamp FILE "COMMAND"      names a run: command, commit, date
    python3 -m mahclk.wireload report --runs DIR... --out doc/wireload.rst

A run folder is either a sign-off's (DIR/spec/BENCH/CORNER/command.log, wire as the corner sets it) or
a `signoff sim --out DIR --at wire=W` folder (DIR/spec/BENCH/CORNER_wire_W/command.log). Each folder is
named by the stamp file DIR.run beside it; a folder without one is refused, so that every figure in the
report names its run.
"""

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mahclk.limits.toml"
CONFIG = ROOT / "signoff" / "mahclk.toml"
WIRES = (1.0, 2.0)
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")

# figures that have no row of their own but set one: (bench, figure, unit, what, bounds, the row it sets)
# bounds are (least, greatest) where the figure has them, else None
SETTING = [
    ("pump", "window_early_ps", "ps", "lock window delay, early flag", None, "lock_window"),
    ("pump", "window_late_ps", "ps", "lock window delay, late flag", None, "lock_window"),
    ("pump", "window_early_phase_ps", "ps", "phase lead at which the early flag starts to set",
     (50, 300), "lock_window: unset within 50 ps, set at 300 ps"),
    ("pump", "window_late_phase_ps", "ps", "phase lag at which the late flag starts to set",
     (50, 300), "lock_window: unset within 50 ps, set at 300 ps"),
    ("pump", "pump_current_ua", "uA", "pump current at VMID, reset trim", None, "crossover_low, crossover_high"),
    ("divider", "divider_delay_ps", "ps", "divider delay, ring edge to fb", None, "phase_margin"),
    ("model", "divider_delay_ps", "ps", "divider delay in the model's plant", None, "phase_margin"),
    ("ring", "kv_vmid_min_ghz_per_v", "GHz/V", "least ring gain at VMID over the bands", None,
     "crossover_low, crossover_high"),
    ("ring", "kv_vmid_max_ghz_per_v", "GHz/V", "greatest ring gain at VMID over the bands", None,
     "crossover_low, crossover_high"),
    ("ring", "kv_flat_pct", "%", "ring gain change over VMID +- the landing", (None, 15),
     "the plan's local gain tolerance (own key ring-gain-flatness)"),
    ("ring", "track_range_up_pct", "%", "tracker's range upward, share of the worst drift", (100, None),
     "drift_margin"),
    ("ring", "track_range_down_pct", "%", "tracker's range downward, share of the worst drift", (100, None),
     "drift_margin"),
    ("ring", "track_unity_khz", "kHz", "tracked loop's unity gain at M = 20", None, "drift_margin"),
    ("ring", "rail_sensitivity_mhz_per_mv", "MHz/mV", "frequency per mV of the ring's rail at the M = 20 lock point",
     None, "random_jitter"),
    ("model", "phase_margin_exact_deg", "deg", "phase margin of the exact per-cycle loop", None, "phase_margin"),
    ("model", "track_reach_low_pct", "%", "tracker's reach below its preset in the model", None, "drift_margin"),
    ("model", "track_reach_high_pct", "%", "tracker's reach above its preset in the model", None, "drift_margin"),
    ("model", "m16_jitter_estimate_total_ps", "ps", "jitter estimate of phi1d at M = 16", (None, 5),
     "random_jitter"),
    ("model", "m24_jitter_estimate_total_ps", "ps", "jitter estimate of phi1d at M = 24", (None, 5),
     "random_jitter"),
    ("lock", "settling_settle_ns", "ns", "first settling run, closing to settled", None, "lock_corners"),
    ("lock", "ring_gain_ghz_per_v", "GHz/V", "ring gain at the lock bench's band and trim", None,
     "model_agreement"),
]

# benches that the doubled loads do not reach, with the reason
NOT_WIRED = {
    "logic": "the logic bench runs the controller's RTL on the committed parameters, and no wire load bears "
             "on it; the cold start at wire = 2 closes the same RTL around the plant that the model bench "
             "measured at wire = 2",
    "flow": "the controller's flow times its routed cells with the flow's own parasitics; wire scales the "
            "analog schematics' estimates only",
}

MODES = range(16, 25)
TRIM_CODES = 16


class WireloadError(ValueError):
    pass


@dataclass
class Run:
    """One run folder and the stamp that names it."""
    folder: Path
    command: str
    commit: str
    date: str
    clean: bool
    logs: dict = field(default_factory=dict)   # (bench, corner, wire) -> command.log path

    def name(self):
        state = "" if self.clean else ", tree not clean"
        return f"`{self.command}` on commit {self.commit}, {self.date}{state}"


def stamp(path, command):
    """Write the run's command, the commit it ran on and whether the tree was clean."""
    commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True, check=True).stdout.strip()
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    Path(path).write_text(f"command = {command}\ncommit = {commit}\nclean = {0 if dirty else 1}\n"
                          f"date = {date}\n")


def read_stamp(folder):
    path = Path(str(folder).rstrip("/") + ".run")
    if not path.is_file():
        raise WireloadError(f"{folder} has no stamp {path}, so its run can't be named")
    entries = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        key, sep, value = line.partition(" = ")
        if not sep or key not in ("command", "commit", "clean", "date"):
            raise WireloadError(f"{path}:{number}: unread line {line!r}")
        entries[key] = value.strip()
    missing = {"command", "commit", "clean", "date"} - entries.keys()
    if missing:
        raise WireloadError(f"{path} lacks {', '.join(sorted(missing))}")
    if entries["clean"] not in ("0", "1"):
        raise WireloadError(f"{path}: clean must be 0 or 1")
    return Run(Path(folder), entries["command"], entries["commit"], entries["date"], entries["clean"] == "1")


def corner_wire(folder_name, corners, default_wire):
    """(corner, wire) of a bench's corner folder, or None for a folder that is no corner's."""
    for corner in corners:
        if folder_name == corner:
            return corner, default_wire[corner]
        found = re.fullmatch(re.escape(corner) + r"_wire_([0-9]+(?:\.[0-9]+)?)", folder_name)
        if found:
            return corner, float(found[1])
    return None


def find_runs(folders, corners, default_wire):
    """Every run folder with its command logs; a (bench, corner, wire) found twice is refused."""
    runs = []
    seen = {}
    for folder in folders:
        run = read_stamp(folder)
        spec = Path(folder) / "spec"
        if not spec.is_dir():
            raise WireloadError(f"{folder} holds no spec folder")
        for bench_dir in sorted(p for p in spec.iterdir() if p.is_dir()):
            for corner_dir in sorted(p for p in bench_dir.iterdir() if p.is_dir()):
                key = corner_wire(corner_dir.name, corners, default_wire)
                if key is None:
                    continue
                where = (bench_dir.name, *key)
                if where in seen:
                    raise WireloadError(f"{bench_dir.name} at {key[0]}, wire = {key[1]:g} is in both "
                                        f"{seen[where]} and {folder}")
                seen[where] = folder
                run.logs[where] = corner_dir / "command.log"
        runs.append(run)
    return runs


def read_figures(path):
    """Figures printed as 'name = number' in a command log; the last print of a name stands."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        found = FIGURE_LINE.match(line.strip())
        if not found:
            continue
        try:
            figures[found[1]] = float(found[2])
        except ValueError:
            continue
    return figures


class Figures:
    """Figures of every bench, corner and wire, each with the run that made it."""

    def __init__(self, runs):
        self.runs = runs
        self.cache = {}

    def lookup(self, bench, corner, wire):
        for run in self.runs:
            path = run.logs.get((bench, corner, wire))
            if path is not None:
                if path not in self.cache:
                    self.cache[path] = read_figures(path) if path.is_file() else None
                return run, self.cache[path]
        return None, None

    def value(self, bench, figure, corner, wire):
        """(value, run, why): value None with the reason when the figure is missing."""
        run, figures = self.lookup(bench, corner, wire)
        if run is None:
            return None, None, "not run"
        if figures is None:
            return None, run, "no command log"
        if figure not in figures:
            return None, run, "not printed (bench failed)"
        return figures[figure], run, ""


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    least: float | None
    greatest: float | None
    unit: str
    corners: list
    stretch: bool
    own: bool
    about: str

    def margin(self, value):
        """Distance to the nearer limit, positive where the row holds."""
        if value is None:
            return None
        sides = []
        if self.least is not None:
            sides.append(value - self.least)
        if self.greatest is not None:
            sides.append(self.greatest - value)
        return min(sides)

    def limit(self):
        if self.least is not None and self.greatest is not None:
            return f"{self.least:g} to {self.greatest:g}"
        if self.least is not None:
            return f">= {self.least:g}"
        return f"<= {self.greatest:g}"


def read_rows(limits=LIMITS, config=CONFIG):
    """The specification's rows and the project's own, in file order, and the corners with their wire."""
    locked = tomllib.loads(Path(limits).read_text())
    own = tomllib.loads(Path(config).read_text())
    corners = [corner["name"] for corner in locked["corner"]]
    default_wire = {corner["name"]: float(corner.get("params", {}).get("wire", 1)) for corner in locked["corner"]}
    rows = []
    for source, is_own in ((locked, False), (own, True)):
        for spec in source.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"), spec.get("unit", ""),
                            spec.get("corners", corners), bool(spec.get("stretch", False)), is_own,
                            spec.get("about", "")))
    return rows, corners, default_wire


def number(value, digits=4):
    if value is None:
        return "--"
    return f"{value:.{digits}g}"


def signed(value, digits=3):
    if value is None:
        return "--"
    return f"{value:+.{digits}g}"


def table(header, lines):
    """A simple table in reStructuredText, readable as plain text too."""
    rows = [header, *lines]
    widths = [max(len(str(row[column])) or 2 for row in rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(str(cell or "..").ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule, *(line(row) for row in lines), rule, ""]


def run_index(runs):
    return {id(run): number for number, run in enumerate(runs, 1)}


def row_lines(rows, figures, corners, index):
    """Table lines of every row at every corner, and the rows missed at wire = 2."""
    lines = []
    missed = []
    unmeasured = []
    for row in rows:
        if row.bench in NOT_WIRED:
            lines.append([f"{row.name}{' (own)' if row.own else ''}", row.limit(), "--", "--", "--", "--",
                          "--", "--", "not run with doubled loads: see below"])
            continue
        for corner in row.corners:
            single, run1, why1 = figures.value(row.bench, row.figure, corner, WIRES[0])
            double, run2, why2 = figures.value(row.bench, row.figure, corner, WIRES[1])
            m1, m2 = row.margin(single), row.margin(double)
            moved = m2 - m1 if m1 is not None and m2 is not None else None
            runs = ", ".join(f"[{index[id(run)]}]" for run in (run1, run2) if run is not None)
            notes = "; ".join(f"wire = {wire:g}: {why}" for wire, why in zip(WIRES, (why1, why2)) if why)
            label = f"{row.name}{' (own)' if row.own else ''}{' (stretch)' if row.stretch else ''}"
            lines.append([label, f"{row.limit()} {row.unit}".strip(), corner, number(single), number(double),
                          number(m1), number(m2), signed(moved), f"{runs} {notes}".strip()])
            if double is None:
                unmeasured.append((row, corner, why2))
            elif m2 < 0 and not row.stretch:
                missed.append((row, corner, double))
    return lines, missed, unmeasured


def setting_lines(figures, corners, index):
    lines = []
    for bench, figure, unit, what, bounds, sets in SETTING:
        for corner in corners:
            single, run1, why1 = figures.value(bench, figure, corner, WIRES[0])
            double, run2, why2 = figures.value(bench, figure, corner, WIRES[1])
            change = (f"{100 * (double - single) / abs(single):+.1f} %"
                      if single not in (None, 0) and double is not None else "--")
            if bounds is not None:
                low, high = bounds
                bound = (f"{low:g} to {high:g}" if low is not None and high is not None
                         else f">= {low:g}" if low is not None else f"<= {high:g}")
            else:
                bound = ""
            runs = ", ".join(f"[{index[id(run)]}]" for run in (run1, run2) if run is not None)
            notes = "; ".join(f"wire = {wire:g}: {why}" for wire, why in zip(WIRES, (why1, why2)) if why)
            lines.append([f"{what} ({bench}.{figure})", f"{bound} {unit}".strip() if bound else unit, corner,
                          number(single), number(double), change, sets, f"{runs} {notes}".strip()])
    return lines


def mode_lines(figures, corners, index):
    """Band, trim, gain and crossover of every mode from the model bench, at wire = 1 and 2."""
    lines = []
    summary = []
    for corner in corners:
        for wire in WIRES:
            run, values = figures.lookup("model", corner, wire)
            if values is None:
                summary.append((corner, wire, None, "the model bench did not run" if run is None
                                else "the model bench left no command log"))
                continue
            trims = []
            for m in MODES:
                band = values.get(f"m{m}_band")
                trim = values.get(f"m{m}_trim")
                kv = values.get(f"m{m}_kv_ghz_per_v")
                crossover = values.get(f"m{m}_crossover_mhz")
                margin = values.get(f"m{m}_phase_margin_deg")
                if trim is not None:
                    trims.append(int(trim))
                lines.append([corner, f"{wire:g}", str(m), number(band), number(trim), number(kv),
                              number(crossover), number(margin), f"[{index[id(run)]}]"])
            if len(trims) != len(MODES):
                summary.append((corner, wire, None, "the model bench did not print every mode's trim"))
            else:
                summary.append((corner, wire, (min(trims), max(trims)), ""))
    return lines, summary


def ring_headroom(figures, rows, corners):
    """How far the ring's top may still slow, beyond the doubled loads, before ring_high_edge fails."""
    row = next((row for row in rows if row.name == "ring_high_edge"), None)
    if row is None or row.least is None:
        return []
    out = []
    for corner in corners:
        single, _, _ = figures.value(row.bench, row.figure, corner, WIRES[0])
        double, _, _ = figures.value(row.bench, row.figure, corner, WIRES[1])
        if single is None or double is None:
            out.append(f"- {corner}: the ring's top is not known at both wires.")
            continue
        out.append(f"- {corner}: the doubled loads slow the ring's top to {double / single:.3f} of its speed at "
                   f"wire = 1, and {row.name} holds while it keeps at least {row.least / double:.3f} of its speed "
                   f"at wire = 2 ({row.least / single:.3f} of its speed at wire = 1).")
    return out + [""]


def report(runs, rows, corners):
    figures = Figures(runs)
    index = run_index(runs)
    out = [".. generated by python3 -m mahclk.wireload report (mahclk/wireload.py); do not edit by hand.",
           "",
           "Doubled wire loads",
           "==================",
           "",
           "ASAP7 has no rule decks for an analog layout, so no block of mahclk is drawn, and the estimated "
           "wire loads of the schematics (0.15 fF on each local net and the stated estimates on longer ones, "
           "each scaled by the corner parameter wire) stand in for extraction. This page sets every bench's "
           "figures at wire = 1 beside the same bench's at wire = 2, at every corner, with each row's margin "
           "to its limit and how far the margin moved. Every figure comes from the schematic (transistors, "
           "pre-layout) or from the model on parameters measured on the schematic; at wire = 2 the schematic "
           "carries doubled wire loads. `make wireload` runs the benches at wire = 2 and writes this page.",
           "",
           "Runs",
           "----",
           ""]
    run_table = []
    for run in runs:
        wires = sorted({wire for (_, _, wire) in run.logs})
        benches = sorted({bench for (bench, _, _) in run.logs})
        run_table.append([f"[{index[id(run)]}]", ", ".join(f"{w:g}" for w in wires), ", ".join(benches), run.name()])
    out += table(["Run", "wire", "Benches", "Command"], run_table)

    lines, missed, unmeasured = row_lines(rows, figures, corners, index)
    out += ["Rows",
            "----",
            "",
            "The margin is the distance to the nearer limit, positive where the row holds; moved is the margin "
            "at wire = 2 less the margin at wire = 1. Own rows are the project's, in signoff/mahclk.toml.",
            ""]
    out += table(["Row", "Limit", "Corner", "wire = 1", "wire = 2", "Margin, 1", "Margin, 2", "Moved", "Runs"],
                 lines)
    for bench, reason in NOT_WIRED.items():
        names = ", ".join(row.name for row in rows if row.bench == bench)
        if names:
            out += [f"- {names}: {reason}.", ""]
    if missed:
        out += ["Rows missed at wire = 2:", ""]
        out += [f"- {row.name} at {corner}: {number(value)} {row.unit} against {row.limit()}".rstrip() + "."
                for row, corner, value in missed]
        out.append("")
    if unmeasured:
        out += ["Rows without a figure at wire = 2:", ""]
        out += [f"- {row.name} at {corner}: {why}." for row, corner, why in unmeasured]
        out.append("")
    if not missed and not unmeasured:
        out += ["Every row that the doubled loads reach holds at wire = 2 at every corner.", ""]

    out += ["Figures that set a row",
            "----------------------",
            "",
            "These have no row of their own. Change is the figure at wire = 2 against wire = 1; a bound is given "
            "where the row that the figure sets implies one.",
            ""]
    out += table(["Figure", "Bound", "Corner", "wire = 1", "wire = 2", "Change", "Sets", "Runs"],
                 setting_lines(figures, corners, index))

    lines, summary = mode_lines(figures, corners, index)
    out += ["The loop from the slower ring",
            "-----------------------------",
            "",
            "The model bench measures the bank, the ring's gain, the pump and the divider at each corner and "
            "wire, searches the band and trims the pump for every mode as the controller does, and gives each "
            "mode's crossover at VMID and its least phase margin over every trim that the counts allow, both pump "
            "currents and the operating points of the fine path (VMID, the lock voltage, the worst landing "
            f"either side and both ends of the tracker's reach). The trim code is 0 to {TRIM_CODES - 1} (Icp = ILSB (8 + trim)).",
            ""]
    for corner, wire, span, why in summary:
        if span is None:
            out.append(f"- {corner}, wire = {wire:g}: {why}.")
            continue
        low, high = span
        ends = [code for code in (0, TRIM_CODES - 1) if code in (low, high)]
        held = ("every mode's code lies inside the range" if not ends
                else f"a mode's code sits at the range's end ({', '.join(str(c) for c in ends)}), so the trim "
                     "may be clipped there")
        out.append(f"- {corner}, wire = {wire:g}: trim codes {low} to {high}; {held}.")
    out.append("")
    for corner in corners:
        parts = []
        for name, figure, unit in (("band overlap", "overlap_pct", "%"),
                                   ("landing margin", "landing_margin_mv", "mV")):
            single, _, _ = figures.value("ring", figure, corner, WIRES[0])
            double, _, _ = figures.value("ring", figure, corner, WIRES[1])
            parts.append(f"{name} {number(single)} {unit} at wire = 1 and {number(double)} {unit} at wire = 2")
        out.append(f"- {corner}: " + "; ".join(parts) + " (ring bench).")
    out.append("")
    out += ring_headroom(figures, rows, corners)
    out += table(["Corner", "wire", "M", "Band", "Trim", "Gain at VMID, GHz/V", "Crossover, MHz",
                  "Least margin, deg", "Run"], lines)
    return "\n".join(out).rstrip() + "\n", missed, unmeasured


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mahclk.wireload", description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="what", required=True)
    p_stamp = sub.add_parser("stamp", help="name a run")
    p_stamp.add_argument("file")
    p_stamp.add_argument("command")
    p_report = sub.add_parser("report", help="write the report")
    p_report.add_argument("--runs", nargs="+", required=True, help="run folders, each with its stamp DIR.run")
    p_report.add_argument("--out", required=True)
    p_report.add_argument("--limits", default=str(LIMITS))
    p_report.add_argument("--config", default=str(CONFIG))
    args = parser.parse_args(argv)
    if args.what == "stamp":
        stamp(args.file, args.command)
        return 0
    rows, corners, default_wire = read_rows(args.limits, args.config)
    try:
        runs = find_runs(args.runs, corners, default_wire)
    except WireloadError as error:
        print(f"wireload: {error}", file=sys.stderr)
        return 1
    text, missed, unmeasured = report(runs, rows, corners)
    Path(args.out).write_text(text)
    print(f"wireload: wrote {args.out}: {len(missed)} rows missed and {len(unmeasured)} without a figure "
          "at wire = 2", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
