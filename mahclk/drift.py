"""Drift after calibration: the band is chosen by the search at one supply and temperature, then
held while they move to the far end of their ranges, and the ring's reach at the presets is read
there. A study of review row 14 on tt devices with nominal R and C, run outside sign-off under
scratch headers; it is not a sign-off bench, because the part that would fix the drift (a ring
supply regulator or compensation) is not built."""

import os
import sys
from pathlib import Path

import numpy as np

from mahclk import lock, spice
from mahclk.ring import PRESET_SHARES, measure_bands

CELLS = ("ring", "bias")
# (calibration, operation) as (vdd, temperature)
CASES = [((0.735, -40.0), (0.665, 125.0)),
         ((0.665, 125.0), (0.735, -40.0)),
         ((0.735, 25.0), (0.665, 25.0))]


def scratch_corner(vdd, temp, folder):
    name = f"tt_{vdd:.3f}V_{temp:+.0f}C"
    workdir = folder / name
    workdir.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice/7nm_TT.pm"
    header = workdir / "header.spice"
    header.write_text(f"* {name}\n.include {models}\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n"
                      ".param rscale=1\n.param cscale=1\n.param wire=1\n.param vth_sigma=0.012\n")
    cells = workdir / "cells.spice"
    cells.write_text("".join((spice.SPICE / f"{cell}.sp").read_text() for cell in CELLS))
    return spice.Corner(name, "tt", vdd, temp, 1.0, 1.0, 1.0, 0.012, header, cells, workdir)


def main():
    folder = spice.ROOT / "build" / "drift"
    for calibration, operation in CASES:
        band = lock.band_search(scratch_corner(*calibration, folder))
        corner = scratch_corner(*operation, folder)
        volts = [share * corner.vdd for share in PRESET_SHARES]
        table = measure_bands(corner, [band], volts)
        freqs = [table[(band, v)] for v in volts]
        target = lock.M * lock.REF_HZ
        if freqs[0] <= target <= freqs[-1]:
            vlock = float(np.interp(target, freqs, volts))
            verdict = f"locks at {vlock * 1e3:.1f} mV, {min(vlock - volts[0], volts[-1] - vlock) * 1e3:.1f} mV inside the presets"
        else:
            verdict = f"{target / 1e9:.1f} GHz is outside VLO to VHI"
        print(f"band {band} chosen at {calibration[0]} V, {calibration[1]:+.0f} C; at {operation[0]} V, "
              f"{operation[1]:+.0f} C the ring runs " + ", ".join(f"{f / 1e9:.3f}" for f in freqs)
              + f" GHz at VLO, VMID, VHI: {verdict}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
