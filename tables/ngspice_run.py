import math
import os
import shutil
import subprocess
from pathlib import Path

SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(RuntimeError):
    pass


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SimulationError(f"no kit model library at {path}")
    return path


def run_deck(deck, work_dir, name, timeout=600):
    """Write deck to work_dir/name.sp, run it in batch and return the log text."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    # the kit needs hsa compatibility, which only .spiceinit can select
    (work_dir / ".spiceinit").write_text(SPICE_INIT)
    deck_path = work_dir / f"{name}.sp"
    deck_path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", deck_path.name],
        cwd=work_dir,
        capture_output=True,
        text=True,
        timeout=timeout,
    )
    log = result.stdout + result.stderr
    (work_dir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck_path}; see {name}.log")
    for line in log.splitlines():
        lowered = line.lower()
        if "fatal" in lowered or "timestep too small" in lowered or lowered.startswith("error"):
            raise SimulationError(f"ngspice reported '{line.strip()}' on {deck_path}")
    return log


def read_wrdata(path, names):
    """Read a wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict of column lists keyed by the header's names (the scale
    first). Every name in names must be present and every value finite.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing simulator output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no data rows")
    header = lines[0]
    if len(set(header)) != len(header):
        raise SimulationError(f"{path} repeats a column name")
    missing = [name for name in names if name not in header]
    if missing:
        raise SimulationError(f"{path} lacks columns {missing}")
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SimulationError(f"{path} line {number} has {len(fields)} fields, header has {len(header)}")
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise SimulationError(f"{path} line {number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise SimulationError(f"{path} line {number}: {name} is {field}")
            columns[name].append(value)
    return columns
