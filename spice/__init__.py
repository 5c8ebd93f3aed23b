from .run import Job, Runner, SimulationError, model_library, run_deck
from .kit import kit_cells
from .wrdata import read_wrdata

__all__ = ["Job", "Runner", "SimulationError", "kit_cells", "model_library", "run_deck", "read_wrdata"]
