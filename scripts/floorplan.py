"""Floorplan of the analog top: block sizes, a placement, each net's length and wire load.

Each block's size is counted from its netlist in analog/ (devices' footprints times a routing overhead),
dco_core's from the outline and pin labels of its drawn GDS; place() below sets the placement; each net
between blocks gets a length from its pins' box and a load from the kit's metal capacitance. It prints
the block and load tables of doc/floorplan.md and the analog top's cw_ lines, and draws doc/floorplan.png.

    python3 scripts/floorplan.py [--png doc/floorplan.png] [--gds build/layout/dco_core.gds]
                                 [--check analog/pundex_analog.spice] [--scale 2]
"""

import argparse
import ast
import math
import operator
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


class FloorplanError(Exception):
    pass


# ---------------------------------------------------------------------------------------------
# netlists

def read_lines(text):
    """SPICE text as logical lines: comments and inline '$' comments removed, '+' lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise FloorplanError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
        ast.USub: operator.neg, ast.UAdd: operator.pos}
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number with an optional scale suffix (1.5, 4u, 2meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise FloorplanError(f"not a number: {text!r}")
    return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)


def evaluate(text, params):
    """A parameter value: a number, a parameter's name or a {braced} arithmetic expression of them."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    elif text.lower() in params:
        return params[text.lower()]
    else:
        return number(text)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise FloorplanError(f"unknown parameter {node.id!r} in {text!r}")
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](walk(node.operand))
        raise FloorplanError(f"unsupported expression {text!r}")

    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise FloorplanError(f"unparsable expression {text!r}") from None
    return walk(tree)


def split_params(words):
    """Instance words into positional words and name=value pairs (spaces around '=' allowed)."""
    joined = re.sub(r"\s*=\s*", "=", " ".join(words))
    positional, named = [], {}
    for word in joined.split():
        if "=" in word:
            name, value = word.split("=", 1)
            named[name.lower()] = value
        else:
            positional.append(word)
    return positional, named


def parse_subckts(text):
    """Every .subckt in the text: name -> {'params': defaults, 'lines': element lines}."""
    subckts, current = {}, None
    for line in read_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise FloorplanError(f".subckt {words[1]} inside .subckt {current}")
            if len(words) < 2:
                raise FloorplanError(f"nameless .subckt: {line!r}")
            current = words[1].lower()
            _, named = split_params(words[2:])
            subckts[current] = {"params": named, "lines": []}
        elif head == ".ends":
            if current is None:
                raise FloorplanError(f".ends outside a .subckt: {line!r}")
            current = None
        elif current is not None:
            subckts[current]["lines"].append(line)
    if current is not None:
        raise FloorplanError(f".subckt {current} has no .ends")
    return subckts


def read_netlists(folder):
    subckts = {}
    names = sorted(name for name in os.listdir(folder) if name.endswith(".spice"))
    if not names:
        raise FloorplanError(f"no netlists in {folder}")
    for name in names:
        with open(os.path.join(folder, name)) as handle:
            for key, value in parse_subckts(handle.read()).items():
                if key in subckts:
                    raise FloorplanError(f".subckt {key} is defined twice ({name})")
                subckts[key] = value
    return subckts


# ---------------------------------------------------------------------------------------------
# footprints, by the method of the floorplan's description

# a transistor takes (W + 0.27) x (L + 1.1) um: diffusion, contacts and spacing at its ends
FET_DW, FET_DL = 0.27, 1.1
# a short poly resistor (W + 0.8) x (L + 2.5) um; one longer than a strip is snaked as the kit's
# xhigh_po generator in Magic draws it (snake 1, guard 0): strips of at most 108.4 um at W + 0.48 um
# pitch, 2.68 um of contact heads along an even count of strips and 5.36 along an odd count, whose
# ends lie on opposite sides (drawn: 40 strips of 108.4 um at W 0.35, 32.72 x 111.08 um; 10, 7.82 x
# 111.08; 5, 3.67 x 113.76; 3 of 90.33, 2.01 x 95.69)
RES_DW, RES_DL = 0.8, 2.5
SNAKE_SPACE, SNAKE_HEADS_EVEN, SNAKE_HEADS_ODD, SNAKE_STRIP = 0.48, 2.68, 5.36, 108.4
# a MIM capacitor takes its plates plus 0.25 um a side; the two MIM layers stack
MIM_EDGE = 0.25
MIM_LAYERS = {"sky130_fd_pr__cap_mim_m3_1": "capm", "sky130_fd_pr__cap_mim_m3_2": "capm2"}
RES_WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}


def snake_outline(width, length):
    """The kit generator's snake of a long resistor: (across, along) in um."""
    strips = math.ceil(length / SNAKE_STRIP - 1e-9)
    heads = SNAKE_HEADS_EVEN if strips % 2 == 0 else SNAKE_HEADS_ODD
    return strips * (width + SNAKE_SPACE) - SNAKE_SPACE, length / strips + heads


def resistor_area(width, length):
    """A poly resistor's footprint in um2: straight up to one strip, snaked beyond."""
    if width <= 0 or length <= 0:
        raise FloorplanError(f"resistor of W {width} L {length}")
    if length <= SNAKE_STRIP:
        return (width + RES_DW) * (length + RES_DL)
    across, along = snake_outline(width, length)
    return across * along


class Tally:
    """A block's devices: counts and footprints in um2."""

    def __init__(self):
        self.fets = 0
        self.fet_area = 0.0
        self.resistors = 0
        self.res_area = 0.0
        self.cells = 0
        self.cell_area = 0.0
        self.mim = {"capm": 0.0, "capm2": 0.0}
        self.mim_count = 0

    def add(self, other, times=1):
        self.fets += other.fets * times
        self.fet_area += other.fet_area * times
        self.resistors += other.resistors * times
        self.res_area += other.res_area * times
        self.cells += other.cells * times
        self.cell_area += other.cell_area * times
        for layer in self.mim:
            self.mim[layer] += other.mim[layer] * times
        self.mim_count += other.mim_count * times

    @property
    def mim_area(self):
        """The MIM footprint: the two layers stack, so the larger layer's area."""
        return max(self.mim.values())


def multiplier(named, params):
    m = evaluate(named["m"], params) if "m" in named else None
    mult = evaluate(named["mult"], params) if "mult" in named else None
    if m is not None and mult is not None and m != mult:
        raise FloorplanError(f"m {m} and mult {mult} differ")
    value = m if m is not None else (mult if mult is not None else 1.0)
    if value < 1 or value != int(value):
        raise FloorplanError(f"multiplier {value} is not a whole number")
    return int(value)


def tally(subckts, name, cell_sizes, params=None, stack=()):
    """The devices of subcircuit name, its instances counted through."""
    key = name.lower()
    if key not in subckts:
        raise FloorplanError(f"no .subckt {name}")
    if key in stack:
        raise FloorplanError(f".subckt {name} instantiates itself")
    scope = {k: evaluate(v, {}) for k, v in subckts[key]["params"].items()}
    scope.update(params or {})
    total = Tally()
    for line in subckts[key]["lines"]:
        words = line.split()
        kind = words[0][0].lower()
        if words[0].startswith("."):
            continue
        if kind in "cvlie":
            continue  # ideal wire loads and sources: not devices
        if kind == "r":
            raise FloorplanError(f"ideal resistor in {name}: {line!r}")
        if kind != "x":
            raise FloorplanError(f"unknown element in {name}: {line!r}")
        positional, named = split_params(words[1:])
        model = positional[-1].lower()
        if model.startswith("sky130_fd_pr__") and "fet" in model:
            count = multiplier(named, scope)
            w = evaluate(named["w"], scope)
            length = evaluate(named["l"], scope)
            total.fets += count
            total.fet_area += count * (w + FET_DW) * (length + FET_DL)
        elif model.startswith("sky130_fd_pr__res_"):
            count = multiplier(named, scope)
            suffix = model.rsplit("_", 1)[-1]
            w = evaluate(named["w"], scope) if "w" in named else RES_WIDTHS.get(suffix)
            if w is None:
                raise FloorplanError(f"resistor without a width: {line!r}")
            total.resistors += count
            total.res_area += count * resistor_area(w, evaluate(named["l"], scope))
        elif model in MIM_LAYERS:
            count = multiplier(named, scope)
            w = evaluate(named["w"], scope)
            length = evaluate(named["l"], scope)
            total.mim[MIM_LAYERS[model]] += count * (w + 2 * MIM_EDGE) * (length + 2 * MIM_EDGE)
            total.mim_count += count
        elif model.startswith("sky130_fd_sc_"):
            if model not in cell_sizes:
                raise FloorplanError(f"kit cell {model} is not in the LEF")
            width, height = cell_sizes[model]
            total.cells += 1
            total.cell_area += width * height
        elif model in subckts:
            inner = {k: evaluate(v, scope) for k, v in named.items()}
            total.add(tally(subckts, model, cell_sizes, inner, stack + (key,)))
        else:
            raise FloorplanError(f"unknown model {model} in {name}")
    return total


def lef_sizes(path):
    """Kit cell sizes (um) from a LEF: MACRO name ... SIZE w BY h."""
    sizes, macro = {}, None
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if len(words) >= 2 and words[0] == "MACRO":
                    macro = words[1].lower()
                elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
                    sizes[macro] = (number(words[1]), number(words[3].rstrip(";")))
                    macro = None
    except OSError as err:
        raise FloorplanError(f"LEF: {err}") from None
    if not sizes:
        raise FloorplanError(f"no cell sizes in {path}")
    return sizes


# ---------------------------------------------------------------------------------------------
# block outlines

# routing overhead on the device footprint: matched DAC arrays, analog blocks with guard rings,
# small fast blocks whose wiring dominates; kit cells take the same overhead as their block
OVERHEAD = {"dac": 2.0, "analog": 2.5, "fast": 3.0}


def estimated_area(devices, kind):
    """A block's area (um2): its devices' footprint times the overhead, or its MIM if that is larger
    (the MIM sits on metal3 to metal5 over the devices)."""
    if kind not in OVERHEAD:
        raise FloorplanError(f"unknown block kind {kind!r}")
    footprint = devices.fet_area + devices.res_area + devices.cell_area
    if footprint <= 0:
        raise FloorplanError("a block with no devices")
    return max(OVERHEAD[kind] * footprint, devices.mim_area)


def outline(area, width):
    """An estimated block's width and height (um) at a chosen width, the height rounded up."""
    if width <= 0:
        raise FloorplanError(f"width {width}")
    return float(width), float(math.ceil(area / width - 1e-9))


# sky130 GDS: a metal's text labels are on datatype 5
LABEL_LAYERS = {(67, 5), (68, 5), (69, 5), (70, 5), (71, 5)}


def drawn_block(path):
    """A drawn block's outline (width, height), its pin labels (name -> (x, y) from its lower left
    corner) and the box of the top cell's own metal under each label, from its GDS's one top cell."""
    if not os.path.exists(path):
        raise FloorplanError(f"{path} is missing; build the layout first (make layout)")
    import klayout.db as db
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FloorplanError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise FloorplanError(f"{path}: empty top cell")
    pins, rails = {}, {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in LABEL_LAYERS:
            continue
        drawing = layout.find_layer(info.layer, 20)
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.dtext
            name = text.string.lower()
            if name in pins:
                continue
            pins[name] = (text.x - box.left, text.y - box.bottom)
            if drawing is None:
                continue
            at = db.DPoint(text.x, text.y)
            for metal in top.shapes(drawing).each():
                if metal.is_box() or metal.is_polygon() or metal.is_path():
                    if metal.dpolygon.inside(at) if not metal.is_box() else metal.dbox.contains(at):
                        found = metal.dbbox()
                        rails[name] = ((found.left - box.left, found.bottom - box.bottom),
                                       (found.right - box.left, found.top - box.bottom))
                        break
    return (box.width(), box.height()), pins, rails


def orient(point, size, orientation):
    """A point of a block of size (w, h) in the placed orientation, from the placed lower left;
    R90 turns the block a quarter counter-clockwise, MX mirrors it top to bottom."""
    x, y = point
    w, h = size
    if orientation == "R0":
        return x, y
    if orientation == "R90":
        return h - y, x
    if orientation == "R180":
        return w - x, h - y
    if orientation == "R270":
        return y, w - x
    if orientation == "MX":
        return x, h - y
    if orientation == "MY":
        return w - x, y
    raise FloorplanError(f"unknown orientation {orientation!r}")


def oriented_size(size, orientation):
    return (size[1], size[0]) if orientation in ("R90", "R270") else size


# ---------------------------------------------------------------------------------------------
# metal capacitance from the kit's Magic technology file

def metal_caps(path, layers=("allm2", "allm3", "allm4")):
    """Area (aF/um2), fringe (aF/um) and sidewall (C aF/um, offset um) of each metal, from the
    first (nominal) variant of the extract section's default capacitances."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as err:
        raise FloorplanError(f"technology file: {err}") from None
    start = text.find("\nextract")
    if start < 0:
        raise FloorplanError(f"{path} has no extract section")
    caps = {layer: {} for layer in layers}
    for line in text[start:].splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "end":
            break
        if words[0] == "variants" and any(caps[layer] for layer in layers):
            break  # the nominal variant's block is over
        if len(words) >= 4 and words[1] in caps:
            entry = caps[words[1]]
            if words[0] == "defaultareacap" and len(words) == 4:
                entry.setdefault("area", number(words[3]))
            elif words[0] == "defaultperimeter" and len(words) == 4:
                entry.setdefault("fringe", number(words[3]))
            elif words[0] == "defaultsidewall" and len(words) == 5:
                entry.setdefault("side", (number(words[3]), number(words[4])))
    for layer in layers:
        if set(caps[layer]) != {"area", "fringe", "side"}:
            raise FloorplanError(f"{path}: {layer} lacks {sorted({'area', 'fringe', 'side'} - set(caps[layer]))}")
    return caps


def wire_cap(caps, layer, width, space=None):
    """A wire's capacitance (fF/um): area x width + 2 x fringe + 2 x sidewall at the given space
    to a neighbour each side (none without one), with no credit for shielded fringe."""
    entry = caps[layer]
    side = 0.0 if space is None else entry["side"][0] / (space + entry["side"][1])
    return (entry["area"] * width + 2 * entry["fringe"] + 2 * side) / 1000.0


def routes(caps):
    """The route make-ups of the top, in fF/um."""
    return {
        # half metal2 and half metal3, 0.3 um wide, a neighbour or shield 0.3 um away each side
        "signal": (wire_cap(caps, "allm2", 0.3, 0.3) + wire_cap(caps, "allm3", 0.3, 0.3)) / 2,
        # half metal2 (0.14 um wide, 0.14 apart) and half metal3 (0.3, 0.3)
        "bus": (wire_cap(caps, "allm2", 0.14, 0.14) + wire_cap(caps, "allm3", 0.3, 0.3)) / 2,
        # metal4, 5 um wide for the ring's 4 mA, nothing beside it
        "strap": wire_cap(caps, "allm4", 5.0),
    }


# ---------------------------------------------------------------------------------------------
# net lengths

PIN_ESCAPE = 5.0    # um a pin: via stack and escape from the block's edge


def steiner(points):
    """Rectilinear Steiner length estimate: the half-perimeter of the pins' box, exact for two and
    three pins, times 1.1 for four or more."""
    if len(points) < 2:
        raise FloorplanError(f"a net with {len(points)} pin")
    xs = [p[0] for p in points]
    ys = [p[1] for p in points]
    half = (max(xs) - min(xs)) + (max(ys) - min(ys))
    return half * (1.1 if len(points) >= 4 else 1.0)


def nearest_on_segment(segment, box):
    """The point of an axis-parallel segment nearest a box (x0, y0, x1, y1)."""
    (ax, ay), (bx, by) = segment
    x = min(max((box[0] + box[2]) / 2, min(ax, bx)), max(ax, bx))
    y = min(max((box[1] + box[3]) / 2, min(ay, by)), max(ay, by))
    return x, y


def net_length(pins):
    """A net's length (um): Steiner estimate over its pins plus the escape at each. A pin is a point
    or a segment (a rail along a block's edge), taken at its point nearest the other pins."""
    points = [p for p in pins if not isinstance(p[0], tuple)]
    segments = [p for p in pins if isinstance(p[0], tuple)]
    if not points:
        raise FloorplanError("a net of rails alone")
    box = (min(p[0] for p in points), min(p[1] for p in points), max(p[0] for p in points),
           max(p[1] for p in points))
    points += [nearest_on_segment(s, box) for s in segments]
    return steiner(points) + PIN_ESCAPE * len(points)


# ---------------------------------------------------------------------------------------------
# the placement

CHANNEL = 6.0       # um between blocks
VRING_CHANNEL = 10.0  # the channel west of dco_core: the 5 um vring strap and the ck, ckb pair beside it

# estimated blocks: kind of overhead and the chosen width (the height follows from the area)
ESTIMATED = {
    "dac_int": ("dac", 160.0),
    "dac_band": ("dac", 160.0),
    "bias_gen": ("analog", 129.0),
    "level_restore": ("fast", 19.0),
    "out_buf": ("fast", 25.0),
    "div_prog": ("fast", 49.0),
    "bbpd": ("fast", 25.0),
}
DRAWN = {"dco_core": ("build/layout/dco_core.gds", "R90")}


def place(sizes, core_pins):
    """Lower left corners (um) of every block from their sizes (w, h); the logic lies south of y 0.

    West column: dac_int on the logic's edge, dac_band at the top, and between them bias_gen and the
    clock group (restorer at the height of the ring's outputs, out_buf under it), all facing
    dco_core across the vring channel; bias_gen's top is level with the restorer's, or bias_gen rests a
    channel above dac_int where it is too tall for that.  Under dco_core: the divider and the detector, on the
    logic's edge, the detector under prop_pulse's corner.
    """
    w = {name: size[0] for name, size in sizes.items()}
    h = {name: size[1] for name, size in sizes.items()}
    column = max(w["dac_int"], w["dac_band"])
    core_x = column + VRING_CHANNEL
    core_y = max(h["div_prog"], h["bbpd"]) + CHANNEL
    at = {"dco_core": (core_x, core_y), "div_prog": (core_x, 0.0), "dac_int": (column - w["dac_int"], 0.0)}
    # the detector beside the divider, its top a channel under dco_core, its up and dn pins under dco_core's
    at["bbpd"] = (core_x + w["div_prog"] + CHANNEL, core_y - CHANNEL - h["bbpd"])
    # the restorer centred on the ring's outputs, out_buf under it, bias_gen west of both
    ph = core_y + (core_pins["ph_p"][1] + core_pins["ph_n"][1]) / 2
    at["level_restore"] = (column - w["level_restore"], ph - h["level_restore"] / 2)
    at["out_buf"] = (column - w["out_buf"], at["level_restore"][1] - CHANNEL - h["out_buf"])
    # bias_gen's top level with the restorer's, unless that would put it into dac_int: then it rests a channel
    # above dac_int and dac_band moves up over it
    at["bias_gen"] = (column - w["out_buf"] - CHANNEL - w["bias_gen"],
                      max(at["level_restore"][1] + h["level_restore"] - h["bias_gen"], h["dac_int"] + CHANNEL))
    low = at["out_buf"][1]
    if h["dac_int"] + CHANNEL > low + 1e-9:
        raise FloorplanError(f"dac_int ({h['dac_int']} um high) does not fit under the clock group at {low} um")
    top = max(at["level_restore"][1] + h["level_restore"], at["bias_gen"][1] + h["bias_gen"])
    at["dac_band"] = (column - w["dac_band"], top + CHANNEL)
    return at


# pins of the estimated blocks: the side they face and where along it, as a fraction from the
# side's south or west end; the logic's pins lie on its north edge under the pin they feed
PINS = {
    "dac_int": {"vring": ("e", 0.9), "pb": ("n", 0.55), "pcas": ("n", 0.5), "code": ("s", 0.5)},
    "dac_band": {"vring": ("e", 0.1), "pb": ("s", 0.55), "pcas": ("s", 0.5), "code": ("w", 0.1)},
    "bias_gen": {"pb": ("e", 0.5), "pcas": ("e", 0.4), "nb": ("n", 0.9)},
    "level_restore": {"ph_p": ("e", 0.4), "ph_n": ("e", 0.6), "ck": ("s", 0.7), "ckb": ("s", 0.3)},
    "out_buf": {"ck": ("n", 0.7), "ckb": ("n", 0.3)},
    "div_prog": {"ck": ("n", 0.05), "fb": ("e", 0.8), "code": ("s", 0.5), "clk_div": ("s", 0.7),
                 "ck_sd": ("s", 0.8)},
    "bbpd": {"fb": ("w", 0.8), "ref": ("s", 0.4), "dec": ("s", 0.6), "up": ("n", 0.3), "dn": ("n", 0.1)},
}


def edge_point(corner, size, side, along):
    x, y = corner
    w, h = size
    if not 0 <= along <= 1:
        raise FloorplanError(f"pin at {along} of a side")
    return {"n": (x + along * w, y + h), "s": (x + along * w, y), "e": (x + w, y + along * h),
            "w": (x, y + along * h)}[side]


# nets between blocks: name, route, pins (block, pin) and the net it runs beside, if any (the pair
# takes the longer of its two lengths); "logic" is a pin on the logic's north edge
# under the net's first pin; "rail:" marks a drawn block's rail, reached at its nearest point.
# Static nets (rst_n, en, dco_en, cal, win, gate_en, bias_ok, gate_on, cnt0..cnt9) carry no load.
NETS = (
    ("vring", "strap", (("dac_int", "vring"), ("dac_band", "vring"), ("dco_core", "rail:vring"))),
    ("ph_p", "signal", (("dco_core", "ph_p"), ("level_restore", "ph_p"))),
    ("ph_n", "signal", (("dco_core", "ph_n"), ("level_restore", "ph_n")), "ph_p"),
    ("ck", "signal", (("level_restore", "ck"), ("out_buf", "ck"), ("div_prog", "ck"))),
    # ckb runs beside ck to the divider, which does not take it, so both phases carry one load
    ("ckb", "signal", (("level_restore", "ckb"), ("out_buf", "ckb"), ("div_prog", "ck")), "ck"),
    # the detector's two inputs carry one wire load: fb, from the divider beside the detector, takes ref's
    # length in a detour (unequal loads move the detector's decision point; design notes, Floorplan)
    ("fb", "signal", (("div_prog", "fb"), ("bbpd", "fb")), "ref"),
    ("ref", "signal", (("bbpd", "ref"), ("logic", ""))),
    ("up", "signal", (("bbpd", "up"), ("dco_core", "up"))),
    # dn runs beside up as a matched pair, so the detector's two outputs carry one load
    ("dn", "signal", (("bbpd", "dn"), ("dco_core", "dn")), "up"),
    ("dec", "signal", (("bbpd", "dec"), ("logic", ""))),
    ("clk_div", "signal", (("div_prog", "clk_div"), ("logic", ""))),
    ("ck_sd", "signal", (("div_prog", "ck_sd"), ("logic", ""))),
    ("pb", "signal", (("bias_gen", "pb"), ("dac_band", "pb"), ("dac_int", "pb"), ("dco_core", "pb"))),
    ("pcas", "signal", (("bias_gen", "pcas"), ("dac_band", "pcas"), ("dac_int", "pcas"))),
    ("nb", "signal", (("bias_gen", "nb"), ("dco_core", "nb"))),
    ("t0..t126, sd", "bus", (("dac_int", "code"), ("logic", ""))),
    ("b0..b5", "bus", (("dac_band", "code"), ("logic", ""))),
    ("kp0..kp2", "bus", (("dco_core", "kp1"), ("logic", ""))),
    ("n0..n4", "bus", (("div_prog", "code"), ("logic", ""))),
)


def expand(name):
    """The nets of a table row: 't0..t126, sd' -> t0 ... t126 sd."""
    nets = []
    for part in name.split(","):
        part = part.strip()
        match = re.fullmatch(r"([a-z_]+?)(\d+)\.\.\1(\d+)", part)
        if match:
            nets += [f"{match.group(1)}{i}" for i in range(int(match.group(2)), int(match.group(3)) + 1)]
        elif re.fullmatch(r"[a-z_][a-z_0-9]*", part):
            nets.append(part)
        else:
            raise FloorplanError(f"net name {part!r}")
    return nets


def build(root=ROOT, gds=None, tech=None, lef=None, scale=1.0):
    """Blocks (outline, place, devices) and nets (length, load) of the analog top; scale multiplies
    every estimated block's area (and its chosen width by its square root), for the loads' spread."""
    if scale <= 0:
        raise FloorplanError(f"scale {scale}")
    pdk = os.environ.get("PDK_ROOT")
    if (tech is None or lef is None) and not pdk:
        raise FloorplanError("PDK_ROOT is not set")
    tech = tech or os.path.join(pdk, "sky130A", "libs.tech", "magic", "sky130A.tech")
    lef = lef or os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
    subckts = read_netlists(os.path.join(root, "analog"))
    cells = lef_sizes(lef)
    blocks = {}
    for name, (kind, width) in ESTIMATED.items():
        devices = tally(subckts, name, cells)
        area = scale * estimated_area(devices, kind)
        blocks[name] = {"kind": kind, "devices": devices, "area": area, "size": outline(area, width * math.sqrt(scale)),
                        "pins": {}, "orientation": "R0"}
    for name, (path, orientation) in DRAWN.items():
        size, labels, rails = drawn_block(gds or os.path.join(root, path))
        placed = oriented_size(size, orientation)
        pins = {pin: orient(at, size, orientation) for pin, at in labels.items()}
        for pin, (a, b) in rails.items():
            pins["rail:" + pin] = (orient(a, size, orientation), orient(b, size, orientation))
        blocks[name] = {"kind": "drawn", "devices": tally(subckts, name, cells), "area": size[0] * size[1],
                        "size": placed, "drawn": size, "pins": pins, "orientation": orientation}
    corners = place({name: block["size"] for name, block in blocks.items()}, blocks["dco_core"]["pins"])
    for name, block in blocks.items():
        block["at"] = corners[name]
    for name, pins in PINS.items():
        for pin, (side, along) in pins.items():
            blocks[name]["pins"][pin] = edge_point(blocks[name]["at"], blocks[name]["size"], side, along)
    per_um = routes(metal_caps(tech))
    nets = []
    for spec in NETS:
        name, route, ends = spec[:3]
        beside = spec[3] if len(spec) > 3 else None
        pins = []
        for block, pin in ends:
            if block == "logic":
                first = pins[0]
                pins.append((first[0], -CHANNEL))
                continue
            if pin not in blocks[block]["pins"]:
                raise FloorplanError(f"{block} has no pin {pin} for {name}")
            at = blocks[block]["pins"][pin]
            x0, y0 = blocks[block]["at"] if blocks[block]["kind"] == "drawn" else (0.0, 0.0)
            if pin.startswith("rail:"):
                pins.append(((at[0][0] + x0, at[0][1] + y0), (at[1][0] + x0, at[1][1] + y0)))
            else:
                pins.append((at[0] + x0, at[1] + y0))
        length = net_length(pins)
        nets.append({"name": name, "route": route, "pins": pins, "length": length, "beside": beside,
                     "blocks": [b for b, _ in ends]})
    match_pairs(nets)
    for net in nets:
        net["load"] = net["length"] * per_um[net["route"]]
    return blocks, nets, per_um


def match_pairs(nets):
    """A net run beside another takes the longer of the two lengths, and so does its partner."""
    for net in nets:
        if net["beside"] is not None:
            partner = [other for other in nets if other["name"] == net["beside"]]
            if len(partner) != 1 or partner[0] is net:
                raise FloorplanError(f"{net['name']} runs beside {net['beside']}, which is not one other net")
            longer = max(net["length"], partner[0]["length"])
            net["length"] = partner[0]["length"] = longer


# ---------------------------------------------------------------------------------------------
# outputs

ROUTE_NAMES = {"signal": "signal", "bus": "code bus", "strap": "vring strap"}


def load_table(nets):
    """The nets' table in Markdown: blocks, length, route and load."""
    rows = ["| net | blocks | length (um) | route | load (fF) |", "|---|---|---|---|---|"]
    for net in nets:
        blocks = ", ".join(dict.fromkeys(b for b in net["blocks"]))
        each = " each" if len(expand(net["name"])) > 1 else ""
        rows.append(f"| {net['name']} | {blocks} | {net['length']:.0f}{each} | {ROUTE_NAMES[net['route']]} | "
                    f"{net['load']:.1f}{each} |")
    return "\n".join(rows)


def block_table(blocks):
    rows = ["| block | devices | device area (um2) | MIM (um2) | overhead | width x height (um) | lower left (um) |",
            "|---|---|---|---|---|---|---|"]
    for name, block in blocks.items():
        d = block["devices"]
        parts = [f"{d.fets} transistors"]
        if d.resistors:
            parts.append(f"{d.resistors} resistor{'s' if d.resistors > 1 else ''}")
        if d.cells:
            parts.append(f"{d.cells} kit cells")
        if d.mim_count:
            parts.append(f"{d.mim_count} MIM")
        footprint = d.fet_area + d.res_area + d.cell_area
        w, h = block["size"]
        if block["kind"] == "drawn":
            over = f"drawn, {block['area'] / footprint:.1f}"
            size = f"{w:.1f} x {h:.1f} ({block['orientation']})"
        else:
            over = f"{OVERHEAD[block['kind']]:g} ({w * h / footprint:.2f})"
            size = f"{w:.0f} x {h:.0f}"
        x, y = block["at"]
        rows.append(f"| {name} | {', '.join(parts)} | {footprint:.0f} | {d.mim_area:.0f} | {over} | {size} | "
                    f"{x:.0f}, {y:.0f} |")
    return "\n".join(rows)


def cw_lines(nets, per_um):
    """The analog top's wire-load lines, one capacitor a net, from the nets' loads."""
    text = ("* wire loads between the blocks' pins, from the floorplan of the analog top\n"
            "* (scripts/floorplan.py prints these lines): metal2 and metal3 with a neighbour each side come to\n"
            f"* {per_um['signal']:.3f} fF/um, {per_um['bus']:.3f} at bus pitch, the 5 um metal4 vring strap to "
            f"{per_um['strap']:.3f}\n")
    for net in nets:
        names = expand(net["name"])
        if len(names) > 1:
            text += f"\n* {net['name']}: {net['length']:.0f} um each from {net['blocks'][0]} to the logic\n"
        for name in names:
            line = f"cw_{name} {name} vgnd {net['load']:.1f}f"
            if len(names) == 1:
                line += f" $ {net['length']:.0f} um"
                if net["route"] == "strap":
                    line += " of 5 um metal4 strap"
                if net["beside"]:
                    line += f", run beside {net['beside']} for one load"
            text += line + "\n"
    return text


def read_cw(path):
    """The cw_ capacitors of a netlist: net -> value in F."""
    loads = {}
    with open(path) as handle:
        for line in read_lines(handle.read()):
            words = line.split()
            if words[0].lower().startswith("cw_"):
                if len(words) < 4 or words[2] != "vgnd":
                    raise FloorplanError(f"{path}: cw_ line {line!r}")
                loads[words[1]] = number(words[3])
    return loads


def check_top(nets, path):
    """Differences between a netlist's cw_ lines and the floorplan's loads (0.05 fF rounding)."""
    have = read_cw(path)
    want = {name: round(net["load"], 1) * 1e-15 for net in nets for name in expand(net["name"])}
    problems = [f"{name}: {have[name] * 1e15:.2f} fF in the netlist, {want[name] * 1e15:.1f} in the floorplan"
                for name in sorted(want) if name in have and abs(have[name] - want[name]) > 0.051e-15]
    problems += [f"{name}: no cw_ line" for name in sorted(set(want) - set(have))]
    problems += [f"{name}: not in the floorplan" for name in sorted(set(have) - set(want))]
    return problems


COLOURS = {"dac": "#cfe0f3", "analog": "#d7ecd2", "fast": "#f6e3c6", "drawn": "#e5d4ef"}
ROUTE_STYLE = {"strap": ("tab:red", 3.0), "signal": ("tab:blue", 1.0), "bus": ("tab:green", 1.0)}


def draw(blocks, nets, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    right = max(b["at"][0] + b["size"][0] for b in blocks.values())
    top = max(b["at"][1] + b["size"][1] for b in blocks.values())
    fig, axis = plt.subplots(figsize=(6.4, 7.2))
    axis.add_patch(Rectangle((0, -CHANNEL - 40), right, 40, facecolor="#dddddd", edgecolor="black", lw=0.8))
    axis.text(right / 2, -CHANNEL - 20, "logic (synthesised; size a place-holder)", ha="center", va="center",
              fontsize=8)
    for name, block in blocks.items():
        (x, y), (w, h) = block["at"], block["size"]
        axis.add_patch(Rectangle((x, y), w, h, facecolor=COLOURS[block["kind"]], edgecolor="black", lw=0.8))
        label = name if block["kind"] != "drawn" else f"{name}\n(drawn, {block['orientation']})"
        axis.text(x + w / 2, y + h / 2, label.replace("_", "_\n") if w < 30 else label, ha="center",
                  va="center", fontsize=5.5 if w < 30 else 8)
    for net in nets:
        colour, width = ROUTE_STYLE[net["route"]]
        points = []
        for pin in net["pins"]:
            if isinstance(pin[0], tuple):
                others = [p for p in net["pins"] if not isinstance(p[0], tuple)]
                box = (min(p[0] for p in others), min(p[1] for p in others), max(p[0] for p in others),
                       max(p[1] for p in others))
                pin = nearest_on_segment(pin, box)
            points.append(pin)
        first = points[0]
        for other in points[1:]:
            axis.plot([first[0], first[0], other[0]], [first[1], other[1], other[1]], color=colour, lw=width)
        axis.plot([p[0] for p in points], [p[1] for p in points], "o", color=colour, ms=2)
    for route, (colour, width) in ROUTE_STYLE.items():
        axis.plot([], [], color=colour, lw=width, label={"strap": "vring strap", "signal": "signal and bias",
                                                          "bus": "code lines"}[route])
    axis.legend(loc="upper center", bbox_to_anchor=(0.5, -0.08), ncol=3, fontsize=7, frameon=False)
    axis.set_xlim(-10, right + 10)
    axis.set_ylim(-CHANNEL - 50, top + 10)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"PUNDEX analog top, estimated floorplan ({right:.0f} x {top:.0f} um)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=100, metadata={"Description": "Generated by scripts/floorplan.py; do not edit"})
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--png", help="draw the floorplan into this PNG")
    parser.add_argument("--gds", help="dco_core's GDS (default build/layout/dco_core.gds)")
    parser.add_argument("--check", metavar="NETLIST", help="compare a netlist's cw_ lines with the loads")
    parser.add_argument("--scale", type=float, default=1.0,
                        help="multiply every estimated block's area, to see how the loads follow")
    args = parser.parse_args(argv)
    try:
        blocks, nets, per_um = build(gds=args.gds, scale=args.scale)
        print(block_table(blocks))
        print()
        right = max(b["at"][0] + b["size"][0] for b in blocks.values())
        top = max(b["at"][1] + b["size"][1] for b in blocks.values())
        print(f"top: {right:.0f} x {top:.0f} um, {right * top:.0f} um2, "
              f"{sum(b['area'] for b in blocks.values()):.0f} um2 of blocks")
        print()
        print(load_table(nets))
        print()
        print(cw_lines(nets, per_um), end="")
        if args.png:
            draw(blocks, nets, args.png)
        if args.check:
            problems = check_top(nets, args.check)
            for problem in problems:
                print(f"floorplan: {args.check}: {problem}", file=sys.stderr)
            if problems:
                return 1
    except FloorplanError as err:
        print(f"floorplan: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
