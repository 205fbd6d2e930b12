"""Probes of the MIM unit's extraction."""

from __future__ import annotations

import argparse
import re
import subprocess
import sys
from pathlib import Path

from durloom.bench.mimcap_coupling import CouplingError, plate_coupling
from durloom.layout.geometry import Box, snap
from durloom.layout.magic import MagicError, run_magic
from durloom.layout.mimcap_array import MimcapError, unit_from_netlist, unit_geometry
from durloom.netlist import NetlistError, read_netlist

__all__ = ["ProbeError", "PROBES", "SMALL_CONTACT", "probe_contacts", "run_probes", "main"]

CELL = "prim_mimcap_unit_10x10"
# The small contact is a 0.6 µm square: room for a 2 x 2 array of Magic's via3 cuts.
SMALL_CONTACT = 0.6
PROBES = {
    "met4": "the bare unit as drawn, met4 over the top plate",
    "full_contact": "met4 over the top plate erased, the full capacitor contact kept",
    "small_contact": f"met4 over the top plate erased, the contact cut to a {SMALL_CONTACT:g} µm square",
}


class ProbeError(RuntimeError):
    """A probe that could not be drawn, extracted or read."""


def probe_contacts(w: float, l: float) -> dict:
    """{probe: the capacitor contact it draws in place of the generator's, or None}."""
    contact = unit_geometry(w, l).cap_contact
    small = Box(contact.x0, snap(-SMALL_CONTACT / 2), snap(contact.x0 + SMALL_CONTACT),
                snap(SMALL_CONTACT / 2))
    return {"met4": None, "full_contact": contact, "small_contact": small}


def run_probes(netlist: Path, build: Path, cell: str = CELL, jobs: int = 1) -> dict:
    """{probe: fF between the unit's plates beside the device}, each probe drawn from the cell's
    schematic and extracted by `signoff extract` as the sign-off extracts."""
    build = Path(build).absolute()
    try:
        text = Path(netlist).read_text()
        sub = read_netlist(netlist).subckt(cell)
    except (OSError, NetlistError) as err:
        raise ProbeError(f"cannot read the unit's schematic: {err}") from None
    try:
        unit_from_netlist(sub, cell)
    except MimcapError as err:
        raise ProbeError(str(err)) from None
    unit = sub.devices[0]
    schematics = build / "schematic"
    schematics.mkdir(parents=True, exist_ok=True)

    # Draw each probe from the schematic
    names = {}
    for key, contact in probe_contacts(unit.w, unit.l).items():
        name = f"{cell}_probe_{key}"
        try:
            layout = unit_from_netlist(sub, name, probe_contact=contact)
            run_magic(name, layout.tcl, list(layout.cells), build)
        except (MimcapError, MagicError) as err:
            raise ProbeError(f"probe {key}: {err}") from None
        renamed, count = re.subn(rf"(?im)^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{name}", text)
        if count != 1:
            raise ProbeError(f"{netlist}: {count} definitions of {cell}")
        (schematics / f"{name}.spice").write_text(renamed)
        names[key] = name

    # Extract them in the sign-off's own way
    config = build / "probe.toml"
    cells = ", ".join(f'"{n}"' for n in names.values())
    config.write_text(f'kind = "analog"\nkit = "sky130"\n\n[library]\ncells = [{cells}]\n'
                      f'layout = "{build}/gds/{{cell}}.gds"\n'
                      f'schematic = "{schematics}/{{cell}}.spice"\n')
    try:
        done = subprocess.run(["signoff", "extract", str(config), *names.values(), "-j", str(jobs),
                               "--out", str(build / "signoff"), "--to", str(build / "extracted")],
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as err:
        raise ProbeError(f"cannot run signoff extract: {err}") from None
    if done.returncode != 0:
        raise ProbeError(f"signoff extract exited {done.returncode}: "
                         f"{(done.stdout + done.stderr).strip()[-600:]}")

    # Read the coupling between the plates
    out = {}
    for key, name in names.items():
        path = build / "extracted" / f"{name}.spice"
        try:
            out[key] = plate_coupling(path.read_text(), name) * 1e15
        except (OSError, CouplingError) as err:
            raise ProbeError(f"probe {key}: {err}") from None
    return out


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m durloom.bench.mimcap_probe",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=Path, default=Path(f"build/netlist/{CELL}.spice"))
    parser.add_argument("--build", type=Path, default=Path("build/signoff/mimcap/probe"))
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    print(f"mimcap_probe: drawing and extracting {len(PROBES)} probes of {CELL} in {args.build}")
    try:
        figures = run_probes(args.netlist, args.build, jobs=args.jobs)
    except ProbeError as err:
        print(f"mimcap_probe: {err}", file=sys.stderr)
        return 1
    lines = [f"{key}_ff = {value:.6g}" for key, value in figures.items()]
    (args.build / "probe.log").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
