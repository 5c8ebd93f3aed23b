from .run import Job, Runner, SimulationError, model_library, run_deck
from .wrdata import read_wrdata

__all__ = ["Job", "Runner", "SimulationError", "model_library", "run_deck", "read_wrdata"]
