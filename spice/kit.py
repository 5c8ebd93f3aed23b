import os
import re
from pathlib import Path

from .run import SimulationError


def kit_cells(netlist_text, names):
    """The kit's subcircuits among names that a deck's netlist lacks, as SPICE text."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    library = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    try:
        text = library.read_text()
    except OSError as err:
        raise SimulationError(f"{library}: {err}") from None
    cells = []
    for name in names:
        if re.search(rf"^\.subckt\s+{name}\s", netlist_text, re.M | re.I):
            continue
        found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
        if not found:
            raise SimulationError(f"no {name} in {library}")
        cells.append(found.group(0))
    return "\n".join(cells)
