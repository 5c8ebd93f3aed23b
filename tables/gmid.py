"""gm/ID tables of the kit's core transistors from ngspice dc sweeps."""

import argparse
import csv
import math
import sys
import resource
from pathlib import Path

# the shared runner sits in the project's root
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from corners import selected  # noqa: E402
from spice import SimulationError, model_library, read_wrdata, run_deck  # noqa: E402

DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
LENGTHS_UM = (0.15, 0.3, 0.5, 1.0)
WIDTH_UM = 1.0
DIFFUSION_UM = 0.29
STEP_V = 0.01
COLUMNS = ("l_um", "vgs", "id", "gm", "gds", "cgg", "gm_id", "id_w", "ft")
BOLTZMANN_OVER_Q = 8.617333e-5


def is_pmos(device):
    return device.startswith("pfet")


def sweeps():
    """Instance index, device and length of every swept transistor."""
    index = 0
    for device in DEVICES:
        for length in LENGTHS_UM:
            index += 1
            yield index, device, length


def probe(index, device, quantity):
    return f"@m.x{index}.msky130_fd_pr__{device}[{quantity}]"


def vectors(index, device):
    return [f"i(vdrain{index})"] + [probe(index, device, q) for q in ("id", "gm", "gds", "cgg")]


def deck(corner):
    area = DIFFUSION_UM * WIDTH_UM
    perimeter = 2 * (DIFFUSION_UM + WIDTH_UM)
    junctions = f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
    lines = [
        f"gm/ID sweeps at {corner.name}",
        f".lib {model_library()} {corner.process}",
        f".temp {corner.temperature:g}",
        ".option numdgt=7",
        f"vsupply vdd 0 {corner.vdd:g}",
        "vgate gate_n 0 0",
        "* pmos gates follow vdd - vgate",
        "egate gate_p 0 vdd gate_n 1",
    ]
    for index, device, length in sweeps():
        drain = corner.vdd / 2
        gate, source = ("gate_p", "vdd") if is_pmos(device) else ("gate_n", "0")
        lines.append(f"vdrain{index} drain{index} 0 {drain:g}")
        lines.append(
            f"x{index} drain{index} {gate} {source} {source} sky130_fd_pr__{device} "
            f"w={WIDTH_UM:g} l={length:g} {junctions}"
        )
    lines += [".control", "set wr_vecnames", "set wr_singlescale"]
    saved = ["v(gate_n)"]
    for index, device, _ in sweeps():
        saved += vectors(index, device)
    lines.append("save " + " ".join(saved))
    lines.append(f"dc vgate 0 {corner.vdd:g} {STEP_V:g}")
    for index, device, _ in sweeps():
        lines.append(f"wrdata sweep{index}.txt v(gate_n) " + " ".join(vectors(index, device)))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def table(columns, index, device, length, corner):
    """Rows of the gm/ID table from one device's sweep, magnitudes for pmos."""
    terminal = columns[f"i(vdrain{index})"]
    drain_current = columns[probe(index, device, "id")]
    gm = columns[probe(index, device, "gm")]
    gds = columns[probe(index, device, "gds")]
    cgg = columns[probe(index, device, "cgg")]
    ut = BOLTZMANN_OVER_Q * (corner.temperature + 273.15)
    rows = []
    for k, vgs in enumerate(columns["v(gate_n)"]):
        current = abs(drain_current[k])
        if current <= 0 or cgg[k] <= 0 or gm[k] < 0:
            raise SimulationError(f"{device} L {length} at vgs {vgs:g}: id {current:g}, gm {gm[k]:g}, cgg {cgg[k]:g}")
        # the probe must be the current that the drain source sees
        if current > 1e-7 and abs(abs(terminal[k]) - current) > 0.02 * current:
            raise SimulationError(f"{device} L {length} at vgs {vgs:g}: probe id {current:g} but drain carries {terminal[k]:g}")
        # the probe gm is the core's, about 5 % above the terminal slope in strong inversion
        sweep = columns["v(gate_n)"]
        if 0 < k < len(sweep) - 1 and current > 1e-7 and sweep[k + 1] - sweep[k - 1] < 2.5 * STEP_V:
            slope = abs(terminal[k + 1] - terminal[k - 1]) / (sweep[k + 1] - sweep[k - 1])
            if abs(slope / gm[k] - 1) > 0.15:
                raise SimulationError(f"{device} L {length} at vgs {vgs:g}: probe gm {gm[k]:g} but id rises {slope:g} per volt")
        gm_id = gm[k] / current
        if gm_id > 1.02 / ut:
            raise SimulationError(f"{device} L {length} at vgs {vgs:g}: gm/ID {gm_id:g} exceeds 1/UT")
        rows.append((
            length, vgs, current, gm[k], gds[k], cgg[k], gm_id,
            current / WIDTH_UM * 1e6, gm[k] / (2 * math.pi * cgg[k]),
        ))
    if rows[-1][2] < 100 * rows[0][2]:
        raise SimulationError(f"{device} L {length}: id does not rise with vgs")
    return rows


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    with open(partial, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])
    partial.replace(path)


def build(corner, output):
    work = output / "work" / f"gmid_{corner.name}"
    for stale in work.glob("sweep*.txt"):
        stale.unlink()
    run_deck(deck(corner), work, "gmid")
    by_device = {device: [] for device in DEVICES}
    for index, device, length in sweeps():
        names = ["v(gate_n)"] + vectors(index, device)
        columns = read_wrdata(work / f"sweep{index}.txt", names)
        if len(columns["v(gate_n)"]) < round(corner.vdd / STEP_V):
            raise SimulationError(f"{device} L {length}: sweep stopped after {len(columns['v(gate_n)'])} points")
        by_device[device] += table(columns, index, device, length, corner)
    written = []
    for device, rows in by_device.items():
        path = output / f"gmid_{device}_{corner.name}.csv"
        write_csv(path, rows)
        written.append(path)
    return written


def ngspice_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="one corner by name (default: every corner)")
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "tables")
    args = parser.parse_args(argv)
    try:
        for corner in selected(args.corner):
            paths = build(corner, args.output)
            print(f"{corner.name}: {len(paths)} tables, {ngspice_seconds():.1f} s ngspice CPU so far")
    except (SimulationError, KeyError, OSError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
