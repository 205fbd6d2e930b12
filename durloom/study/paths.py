"""Paths as the study's committed files print them: no machine path in a report."""

from __future__ import annotations

import os
from pathlib import Path

__all__ = ["shown_path"]


def shown_path(path: str | os.PathLike, kit_root: str | os.PathLike | None = None) -> str:
    """A path as a committed file prints it: under the kit's root as $PDK_ROOT/..., else relative
    to the working folder. No machine path goes into a report."""
    here = Path(os.path.abspath(path))
    if kit_root is not None:
        for root in {Path(os.path.abspath(kit_root)), Path(kit_root).resolve()}:
            for candidate in (here, here.resolve()):
                if candidate.is_relative_to(root):
                    rel = candidate.relative_to(root).as_posix()
                    return "$PDK_ROOT" if rel == "." else "$PDK_ROOT/" + rel
    return Path(os.path.relpath(here, Path.cwd())).as_posix()
