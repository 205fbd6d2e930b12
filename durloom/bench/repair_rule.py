"""Model repair rule for sign-off benches."""

from __future__ import annotations

import sys
import tomllib
from pathlib import Path

from durloom.models import NEEDS_REPAIR
from durloom.netlist import NetlistError, read_netlist

__all__ = ["RuleError", "RUNNER", "cells_with_repaired_devices",
           "bench_cells", "repair_faults", "main"]

RUNNER = "durloom.bench.repaired"


class RuleError(ValueError):
    """The configuration or a netlist that the rule needs cannot be read."""


def _load(config: Path) -> dict:
    try:
        return tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise RuleError(f"{config}: cannot read the sign-off configuration: {err}") from None


def cells_with_repaired_devices(config: Path, root: Path) -> dict[str, list[str]]:
    """{cell: the repaired models it holds} for every cell of [library], read from its schematic."""
    data = _load(config)
    library = data.get("library")
    if not isinstance(library, dict) or not isinstance(library.get("cells"), list) or not library["cells"]:
        raise RuleError(f"{config}: no [library] cells")
    pattern = library.get("schematic")
    if not isinstance(pattern, str) or "{cell}" not in pattern:
        raise RuleError(f"{config}: [library] schematic is not a path with {{cell}}")
    found = {}
    for cell in library["cells"]:
        path = root / pattern.format(cell=cell)
        try:
            netlist = read_netlist(path)
        except NetlistError as err:
            raise RuleError(f"cell {cell}: {err}") from None
        models = sorted({dev.model for sub in netlist.subckts.values() for dev in sub.devices
                         if NEEDS_REPAIR.match(dev.model)})
        found[cell] = models
    return found


def bench_cells(bench: dict, root: Path, known: set[str]) -> set[str]:
    """The library's cells that a bench simulates: its `cell`, or the subcircuits its deck calls."""
    if "command" in bench:
        return {bench["cell"]} if bench.get("cell") else set()
    deck = root / bench["deck"]
    try:
        text = deck.read_text()
    except OSError as err:
        raise RuleError(f"bench {bench.get('name')}: cannot read its deck: {err}") from None
    called = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            called.update(w for w in words[1:] if "=" not in w)
    return called & known


def repair_faults(config: str | Path, root: str | Path = ".") -> list[str]:
    """One line per bench that simulates a repaired device without the repair."""
    config, root = Path(config), Path(root)
    devices = cells_with_repaired_devices(config, root)
    benches = _load(config).get("bench", [])
    faults = []
    for bench in benches:
        name = bench.get("name", "?")
        if ("deck" in bench) == ("command" in bench):
            raise RuleError(f"{config}: bench {name} needs exactly one of deck and command")
        held = {cell: devices[cell] for cell in sorted(bench_cells(bench, root, set(devices)))
                if devices[cell]}
        if not held:
            continue
        what = "; ".join(f"{cell} holds {', '.join(models)}" for cell, models in held.items())
        if "deck" in bench:
            faults.append(f"bench {name} is a plain deck, but {what}: the sign-off's models come "
                          f"first there and the repairs are ignored; make it a command bench that runs {RUNNER}")
        elif RUNNER not in bench["command"]:
            faults.append(f"bench {name}: {what}, and its command does not run {RUNNER}")
    return faults


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python -m durloom.bench.repair_rule signoff/NAME.toml", file=sys.stderr)
        return 2
    try:
        faults = repair_faults(args[0])
    except RuleError as err:
        print(f"durloom.bench.repair_rule: {err}", file=sys.stderr)
        return 1
    for line in faults:
        print(f"durloom.bench.repair_rule: {line}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
