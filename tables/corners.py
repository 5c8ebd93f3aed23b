from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str  # section of the kit's combined sky130.lib.spice
    vdd: float
    temperature: float


CORNERS = (
    Corner("tt_027C_1v80", "tt", 1.80, 27.0),
    Corner("ss_105C_1v71", "ss", 1.71, 105.0),
    Corner("ff_n40C_1v89", "ff", 1.89, -40.0),
)


def corner(name):
    for item in CORNERS:
        if item.name == name:
            return item
    known = ", ".join(item.name for item in CORNERS)
    raise KeyError(f"unknown corner {name!r} (known: {known})")


def selected(name=None):
    return CORNERS if name is None else (corner(name),)
