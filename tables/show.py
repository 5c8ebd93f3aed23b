"""Digest of the gm/ID and delay tables for citing in designs."""

import argparse
import csv
import sys
from pathlib import Path

from corners import corner as find_corner

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
GM_ID_TARGETS = (5, 10, 15, 20)
GMID_NUMBERS = ("l_um", "vgs", "id", "gm", "gds", "cgg", "gm_id", "id_w", "ft")
DELAY_COLUMNS = ("device_pair", "wn_um", "supply_v", "tpd_ps", "energy_fj")


class TableError(ValueError):
    pass


def read_table(path, columns):
    """Rows of a table as dicts; the header must be exactly columns."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing table {path} (run make tables)")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != tuple(columns):
            raise TableError(f"{path} header is {header}, expected {list(columns)}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(columns):
                raise TableError(f"{path} line {number} has {len(fields)} fields")
            rows.append(dict(zip(columns, fields)))
    if not rows:
        raise TableError(f"{path} has no rows")
    return rows


def gmid_table(tables, device, corner_name):
    rows = read_table(Path(tables) / f"gmid_{device}_{corner_name}.csv", GMID_NUMBERS)
    try:
        return [{key: float(value) for key, value in row.items()} for row in rows]
    except ValueError as error:
        raise TableError(f"gm/ID table of {device} at {corner_name}: {error}") from None


def delay_table(tables, corner_name):
    rows = read_table(Path(tables) / f"delay_{corner_name}.csv", DELAY_COLUMNS)
    try:
        return [
            {key: (value if key == "device_pair" else float(value)) for key, value in row.items()}
            for row in rows
        ]
    except ValueError as error:
        raise TableError(f"delay table at {corner_name}: {error}") from None


def at_gm_id(rows, length, target):
    """Operating point of one length at a gm/ID, interpolated in vgs.

    The search runs down from full gate drive and stops where gm/ID stops
    rising, so leakage near VGS 0 never answers for weak inversion.
    """
    sweep = sorted((row for row in rows if abs(row["l_um"] - length) < 1e-9), key=lambda row: row["vgs"])
    if not sweep:
        raise TableError(f"no rows at L {length}")
    downward = list(reversed(sweep))
    for upper, lower in zip(downward, downward[1:]):
        if lower["gm_id"] <= upper["gm_id"]:
            break
        if upper["gm_id"] <= target <= lower["gm_id"]:
            share = (target - upper["gm_id"]) / (lower["gm_id"] - upper["gm_id"])
            return {key: upper[key] + share * (lower[key] - upper[key]) for key in upper}
    raise TableError(f"gm/ID {target} is not reached at L {length}")


def gmid_digest(tables, corner_name):
    lines = [f"gm/ID at {corner_name} (W 1 um, |VDS| vdd/2, pmos as magnitudes)"]
    lines.append(f"{'device':<15}{'L um':>6}{'gm/ID':>7}{'VGS V':>8}{'ID/W uA/um':>12}{'fT GHz':>9}{'gm/gds':>8}")
    for device in DEVICES:
        rows = gmid_table(tables, device, corner_name)
        for length in sorted({row["l_um"] for row in rows}):
            for target in GM_ID_TARGETS:
                try:
                    point = at_gm_id(rows, length, target)
                except TableError:
                    continue
                lines.append(
                    f"{device:<15}{length:>6g}{target:>7}{point['vgs']:>8.3f}{point['id_w']:>12.4g}"
                    f"{point['ft'] / 1e9:>9.3g}{point['gm'] / point['gds']:>8.3g}"
                )
    return lines


def delay_digest(tables, corner_name):
    supply = find_corner(corner_name).vdd
    rows = delay_table(tables, corner_name)
    pairs = sorted({row["device_pair"] for row in rows})
    lines = [f"fanout-of-4 inverter at {corner_name} (Lmin, pmos 2x; energy of one rise and fall)"]
    lines.append(f"{'device pair':<25}{'Wn um':>7}{'supply V':>10}{'tpd ps':>11}{'energy fJ':>11}")
    for pair in pairs:
        for row in rows:
            if row["device_pair"] == pair and abs(row["supply_v"] - supply) < 1e-6:
                lines.append(
                    f"{pair:<25}{row['wn_um']:>7g}{row['supply_v']:>10g}{row['tpd_ps']:>11.4g}{row['energy_fj']:>11.4g}"
                )
    lines.append("ring stage supply at Wn 1 um")
    for pair in pairs:
        for row in sorted(rows, key=lambda row: row["supply_v"]):
            if row["device_pair"] == pair and row["wn_um"] == 1.0 and abs(row["supply_v"] - supply) > 1e-6:
                lines.append(
                    f"{pair:<25}{row['wn_um']:>7g}{row['supply_v']:>10g}{row['tpd_ps']:>11.4g}{row['energy_fj']:>11.4g}"
                )
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_027C_1v80")
    parser.add_argument("--tables", type=Path, default=ROOT / "build" / "tables")
    args = parser.parse_args(argv)
    try:
        find_corner(args.corner)
        lines = gmid_digest(args.tables, args.corner) + [""] + delay_digest(args.tables, args.corner)
    except (TableError, KeyError) as error:
        print(f"show: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
