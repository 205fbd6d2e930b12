"""First sizing of the current-reuse OTA."""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from durloom.study.gmid import GmidError
from durloom.study.ota_sizing_inputs import *  # noqa: F401,F403  (re-exported)
from durloom.study.ota_sizing_pair import *  # noqa: F401,F403  (re-exported)
from durloom.study.ota_sizing_pair import (N_DEV, N_TAIL, P_DEV, P_TAIL, SEARCH_GM_ID_N, SEARCH_GM_ID_P,  # noqa: F401
                                           SEARCH_L, TAIL_GM_ID, TAIL_L, UGF_CORNER, VDS_MARGIN)
from durloom.study.ota_sizing_report import size_ota, write_report
from durloom.study.tempco import _git_state


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m durloom.study.ota_sizing",
                                     description="First sizing of the current-reuse OTA from the gm/ID tables.")
    parser.add_argument("--tables", required=True, help="the gm/ID tables, e.g. build/gmid (make gmid)")
    parser.add_argument("--report", required=True, help="report folder, e.g. reports")
    parser.add_argument("--budget", default="reports/frontend_budget.json", help="the front-end budget")
    parser.add_argument("--spec", default="signoff/frontend.limits.toml", help="the specification")
    parser.add_argument("--bridge-rdac", default="reports/bridge_rdac.json",
                        help="the sign-off's bridge and RDAC figures (make transfer-report)")
    args = parser.parse_args(argv)
    words = list(argv if argv is not None else sys.argv[1:])
    # The command goes into committed files: no machine path in it.
    command = "python -m durloom.study.ota_sizing " + " ".join(
        w if not os.path.isabs(w) else os.path.relpath(w) for w in words)
    try:
        record = size_ota(args.tables, args.budget, args.spec, args.bridge_rdac, command, _git_state(Path.cwd()))
        md, js = write_report(record, args.report)
    except (GmidError, ValueError, OSError) as exc:
        print(f"ota_sizing: error: {exc}", file=sys.stderr)
        return 1
    print(f"ota_sizing: {md} and {js}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
