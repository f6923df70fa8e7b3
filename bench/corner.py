#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# corner.py            corner header and environment for hand runs
# ---------------------------------------------------------------------------
"""Writes the model header of one corner of signoff/kinphase.limits.toml and
prints the SIGNOFF_* variables that signoff would set for a command bench."""

import os
import sys
import tomllib
from pathlib import Path

root = Path(__file__).resolve().parent.parent
limits = tomllib.loads((root / "signoff/kinphase.limits.toml").read_text())
name, folder = sys.argv[1], Path(sys.argv[2])
overrides = dict(item.split("=", 1) for item in sys.argv[3:])
corners = {corner["name"]: corner for corner in limits["corner"]}
if name not in corners:
    sys.exit(f"corner.py: no corner {name}; the corners are {', '.join(corners)}")

corner = corners[name]
vdd = float(overrides.pop("vdd", corner["vdd"]))
temp = float(overrides.pop("temp", corner["temp"]))
params = {key: str(value) for key, value in corner["params"].items()} | overrides
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")


def number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


folder.mkdir(parents=True, exist_ok=True)
header = folder / "header.spice"
header.write_text("\n".join([
    f"* {name} corner, written by bench/corner.py",
    f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
    ".option seed=1",
    f".temp {temp:g}",
    f".param vdd={vdd:g}",
    *(f".param {key}={value}" for key, value in params.items() if number(value)),
]) + "\n")
(folder / ".spiceinit").write_text("\n".join([
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi",
]) + "\n")

exports = {"CORNER": name, "PROCESS": corner["process"], "VDD": f"{vdd:g}", "TEMP": f"{temp:g}", "SEED": "",
           "DIR": str(folder), "HEADER": str(header)} | {key.upper(): value for key, value in params.items()}
for key, value in exports.items():
    print(f"export SIGNOFF_{key}='{value}'")
print(f"export SPICE_USERINIT_DIR='{folder}'")
