"""How every margin moves when the estimated wire loads double.

ASAP7 has no rule decks for an analog layout, so no block is drawn; doubled wire loads stand in for
extraction. `make wireload` runs every bench at every corner with wire = 2 and this module writes
doc/wireload.rst from those runs and the sign-off's own run of the same commit at wire = 1.

    python3 -m mahclk.wireload stamp FILE "COMMAND"      names a run: command, commit, date
    python3 -m mahclk.wireload report --single DIR --doubled DIR --out doc/wireload.rst
"""

import argparse
import datetime
import subprocess
import sys
from pathlib import Path


def stamp(path, command):
    """Write the run's command, the commit it ran on and whether the tree was clean."""
    commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True, check=True).stdout.strip()
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    Path(path).write_text(f"command = {command}\ncommit = {commit}\nclean = {0 if dirty else 1}\n"
                          f"date = {date}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mahclk.wireload", description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="what", required=True)
    p_stamp = sub.add_parser("stamp", help="name a run")
    p_stamp.add_argument("file")
    p_stamp.add_argument("command")
    args = parser.parse_args(argv)
    if args.what == "stamp":
        stamp(args.file, args.command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
