# ==========================================================================
# sweep_table.py    Link and trim runs of a sweep gathered in one table
# ==========================================================================

import argparse
import csv
import re
import sys
from pathlib import Path

from .waveform import InputError

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

LINK_FIGURES  = ("code", "trim_phase_signed_deg", "coil_pp_ma", "tank_beyond_rail_v",
                 "pd_misreads", "pd_votes", "search_odd_halves", "trim_settle_pct")
TRIM_FIGURES  = ("code", "phase_signed_deg")
WHERE         = re.compile(r"^(?P<corner>[a-z_]+?)_l1_(?P<l1>[\d.]+u)(?:_.*)?_vdd_(?P<vdd>[\d.]+)$")


def figures(path, names):
    """name = value lines of a log, each wanted name exactly once."""
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise InputError(f"{path}: {match.group(1)} is printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise InputError(f"{path}: {match.group(1)} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return found


def where(folder):
    match = WHERE.match(folder.name)
    if not match:
        raise InputError(f"{folder}: not a corner_l1_..._vdd_ run folder")
    return match.group("corner"), match.group("l1"), match.group("vdd")


def gather(root):
    """One row for each link run under root, beside the trim run of the
    same corner, coil and supply."""
    root = Path(root)
    links = sorted(root.glob("*/spec/link/*/"))
    if not links:
        raise InputError(f"{root}: no link run")
    trims = {where(folder): folder for folder in root.glob("*/spec/trim/*/")}
    rows = []
    for folder in links:
        key = where(folder)
        link = figures(folder / "run.log", ("code",)) | figures(folder / "post.log",
                                                              LINK_FIGURES[1:])
        if key not in trims:
            raise InputError(f"no trim run beside {folder}")
        trim = figures(trims[key] / "command.log", TRIM_FIGURES)
        rows.append({"corner": key[0], "l1": key[1], "vdd": key[2],
                     **{name: link[name] for name in LINK_FIGURES},
                     "model_code": trim["code"], "model_phase_deg": trim["phase_signed_deg"]})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dockcoil.sweep_table")
    parser.add_argument("root", type=Path)
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args(argv)
    try:
        rows = gather(arguments.root)
    except (InputError, OSError) as error:
        print(f"dockcoil.sweep_table: {error}", file=sys.stderr)
        return 1
    with arguments.out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"{len(rows)} rows in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
