"""Write the bridge_rdac test cases from the built netlist of xschem/bridge_rdac.sch.

    .venv/bin/python tests/cases/bridge_rdac_cases_from_netlist.py build/netlist/bridge_rdac.spice

Writes, beside this file, each case with a first comment line that says what it is:

- bridge_rdac_schematic.spice: the netlist as built, without xschem's path comments.
- bridge_rdac_unit_short.spice: the DAC unit up3-sump one segment short (7 of 8).
- bridge_rdac_units_7.spice: every chain of the RDAC one segment short: DAC units of 7 segments,
  half units of 14 (an odd count cannot lie in two mirrored chunks).
- bridge_rdac_units_6.spice: every chain two segments short: 6 and 12 (even; drawn).
- bridge_rdac_rdac_crossed.spice: xrdac with sump and sumn swapped at the instance.
- bridge_rdac_nfet_on_vdd.spice: the nfet of switch up0 with its source on vdd.
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
# A chain segment of the RDAC: XR<name>_<k> <end toward the sum> <end toward the switch> vss ...
SEGMENT = re.compile(r"^(XR(?:P|N)\d|XRH[PN][AB])_(\d+) (\S+) (\S+) (.*)$")


def shorten(text: str, by: int, only: str | None = None) -> str:
    """Drop the last `by` segments of each chain (or of the chain `only`) and tie the last kept
    segment to the dropped one's far end, so the chain keeps its two end nets."""
    lines = text.splitlines()
    chains: dict = {}
    inside = False
    for i, line in enumerate(lines):
        # The bridge names its units XRP1_1 too: only the rdac subcircuit's chains count.
        if line.lower().startswith((".subckt", ".ends")):
            inside = line.lower().startswith(".subckt rdac ")
        m = SEGMENT.match(line)
        if inside and m and (only is None or m.group(1) == only):
            chains.setdefault(m.group(1), []).append((int(m.group(2)), i, m))
    drop = set()
    for name, segs in chains.items():
        segs.sort()
        far = segs[-1][2].group(3)
        keep = segs[-by - 1]
        _, i, m = keep
        lines[i] = f"{m.group(1)}_{m.group(2)} {far} {m.group(4)} {m.group(5)}"
        drop.update(i for _, i, _ in segs[-by:])
    return "\n".join(line for i, line in enumerate(lines) if i not in drop) + "\n"


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    built = Path(argv[0]).read_text()
    # xschem's path comments name the machine's folders.
    base = "".join(line + "\n" for line in built.splitlines() if not line.startswith("** s"))
    what = "xschem netlist of xschem/bridge_rdac.sch as built (test case, tests/cases)"
    crossed = base.replace("xrdac vdd vss sump sumn ", "xrdac vdd vss sumn sump ", 1)
    nfet = re.sub(r"(?m)^(XMNp0 up0 d0p) vss vss ", r"\1 vdd vss ", base, count=1)
    if crossed == base or nfet == base:
        raise SystemExit("the built netlist does not hold the lines the cases change")
    cases = {
        "bridge_rdac_schematic.spice": (what, base),
        "bridge_rdac_unit_short.spice": (f"{what}, the DAC unit up3-sump one segment short",
                                         shorten(base, 1, only="XRP3")),
        "bridge_rdac_units_7.spice": (f"{what}, every RDAC chain one segment short",
                                      shorten(base, 1)),
        "bridge_rdac_units_6.spice": (f"{what}, every RDAC chain two segments short",
                                      shorten(base, 2)),
        "bridge_rdac_rdac_crossed.spice": (f"{what}, xrdac with sump and sumn swapped", crossed),
        "bridge_rdac_nfet_on_vdd.spice": (f"{what}, MNp0's source on vdd", nfet),
    }
    for name, (title, text) in cases.items():
        (HERE / name).write_text(f"** {title}\n{text}")
        print(f"wrote tests/cases/{name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
