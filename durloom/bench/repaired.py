"""Bench runner with the model repairs in force."""

from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from durloom import models, spice

__all__ = ["BenchError", "INCLUDES", "FIGURES_FILE", "BenchRun", "figure_names", "check_includes",
           "expand_header", "run_bench", "main"]

REPAIR = models.MODEL_REPAIRS_FILE
INCLUDES = (REPAIR, "header.spice", "cells.spice")
FIGURES_FILE = "figures.txt"
CARDS = ("repaired", "kit")
_PRINT = re.compile(r"^\s*print\s+(.+?)\s*>\s*(\S+)\s*$", re.IGNORECASE)
_INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\s\"]+)\"?\s*$", re.IGNORECASE)


class BenchError(spice.SpiceError):
    """The bench cannot give a figure: its set-up, its run or its output is wrong."""


@dataclass(frozen=True)
class BenchRun:
    deck: str
    card: str
    figures: dict
    run: spice.SpiceRun


def figure_names(deck: str) -> tuple[str, ...]:
    """The names of the deck's one `print ... > figures.txt` line."""
    lines = [m for m in map(_PRINT.match, deck.splitlines()) if m and m.group(2) == FIGURES_FILE]
    if len(lines) != 1:
        raise BenchError(f"the deck has {len(lines)} lines 'print ... > {FIGURES_FILE}'; it needs one")
    names = tuple(lines[0].group(1).split())
    if len(set(n.lower() for n in names)) != len(names):
        raise BenchError(f"the deck prints a figure twice: {' '.join(names)}")
    return names


def check_includes(deck: str) -> None:
    """The deck's includes are the repair, the header and the cells, in that order, each once."""
    found = [m.group(1) for m in map(_INCLUDE.match, deck.splitlines()) if m]
    if tuple(found) != INCLUDES:
        raise BenchError(f"the deck includes {found}; a repaired bench includes exactly "
                         f"{list(INCLUDES)} in that order, the repair before the sign-off's models")
    if any(line.strip().lower().startswith(".lib") for line in deck.splitlines()):
        raise BenchError("the deck loads models itself; the sign-off's header brings them")


def expand_header(deck: str, header: str) -> str:
    """The deck with the header's lines in place of its include: what ngspice reads."""
    out = []
    for line in deck.splitlines():
        match = _INCLUDE.match(line)
        out.extend(header.splitlines() if match and match.group(1) == "header.spice" else [line])
    return "\n".join(out)


def _link(target: Path, place: Path) -> None:
    """Make `place` name `target`; the sign-off watches the target's opening."""
    if place.resolve() == target.resolve():
        return
    if place.is_symlink() or place.exists():
        place.unlink()
    place.symlink_to(target.resolve())


def run_bench(deck_path: str | os.PathLike, run_dir: str | os.PathLike, header: str | os.PathLike,
              cells: str | os.PathLike, card: str = "repaired",
              root: str | os.PathLike | None = None) -> BenchRun:
    """Run the deck in `run_dir` with `header` and `cells`; return its figures.

    card "repaired" writes every repair (model_repairs.spice) from the kit under `root` (else
    $PDK_ROOT), leaves the header's kit resistor models out, and requires ngspice's log to show
    the repairs in force; card "kit" writes a comment-only file in its place and keeps the header
    whole, so that the same deck runs on the kit's cards as is.
    """
    if card not in CARDS:
        raise BenchError(f"card {card!r}: use one of {', '.join(CARDS)}")
    deck_path, run_dir, header, cells = map(Path, (deck_path, run_dir, header, cells))
    for what, path in (("deck", deck_path), ("header", header), ("cells", cells)):
        if not path.is_file():
            raise BenchError(f"the {what} {path} is missing")
    if not run_dir.is_dir():
        raise BenchError(f"the run folder {run_dir} is missing")
    deck = deck_path.read_text()
    check_includes(deck)
    names = figure_names(deck)
    _link(header, run_dir / "header.spice")
    _link(cells, run_dir / "cells.spice")
    models_text = header.read_text()
    if card == "repaired":
        models_text = models.leave_out_kit_resistors(models_text)
        models.model_repairs(run_dir, root)
    else:
        (run_dir / REPAIR).write_text("* The kit's cards as is: no repair (durloom.bench.repaired --card kit).\n")
    figures_path = run_dir / FIGURES_FILE
    if figures_path.exists():
        figures_path.unlink()
    effective = expand_header(deck, models_text)
    run = spice.run_deck(effective, run_dir, name=deck_path.stem)
    models.check_repairs_taken(effective, run.log.read_text().splitlines(),
                               f".include {REPAIR}" if card == "repaired" else None,
                               models.ALL_REPAIRED_SUBCKTS, where=f"{deck_path.name} in {run_dir}")
    figures = spice.read_values(figures_path, names)
    return BenchRun(deck=effective, card=card, figures=figures, run=run)


def _environment(name: str) -> Path:
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"${name} is not set: run this module as a sign-off command bench, "
                         "or give --dir, --header and --cells")
    return Path(value)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m durloom.bench.repaired",
                                     description=__doc__.split("\n\n")[0])
    parser.add_argument("deck", type=Path)
    parser.add_argument("--card", choices=CARDS, default="repaired")
    parser.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", type=Path, help="model header (default $SIGNOFF_HEADER)")
    parser.add_argument("--cells", type=Path, help="cells' netlist (default $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    try:
        run_dir = args.dir or _environment("SIGNOFF_DIR")
        header = args.header or _environment("SIGNOFF_HEADER")
        cells = args.cells or _environment("SIGNOFF_NETLIST")
        result = run_bench(args.deck, run_dir, header, cells, card=args.card)
    except (spice.SpiceError, OSError) as err:
        print(f"durloom.bench.repaired: {args.deck}: {err}", file=sys.stderr)
        return 1
    for name, value in result.figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
