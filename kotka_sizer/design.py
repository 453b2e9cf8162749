import math
import tomllib
from pathlib import Path

from kotka_sizer import clocks

ROOT = Path(__file__).resolve().parent.parent
CHOSEN = ROOT / "design" / "chosen.toml"

# Device ranges of the kits we size for, per finger, in um. MOS ranges are the
# valid ranges stated in the kit's corner model files; the cap_cmim side runs
# from the cmim PCell's minimum to its 8 pF maximum.
KITS = {
    "ihp-sg13g2": {
        "sg13_lv_nmos": {"w": (0.15, 10.0), "l": (0.13, 10.0)},
        "sg13_lv_pmos": {"w": (0.15, 10.0), "l": (0.13, 10.0)},
        "sg13_hv_nmos": {"w": (0.30, 10.0), "l": (0.45, 10.0)},
        "sg13_hv_pmos": {"w": (0.30, 10.0), "l": (0.40, 10.0)},
        "cap_cmim": {"w": (1.14, 73.0), "l": (1.14, 73.0)},
        "rppd": {"w": (0.5, 10.0), "l": (0.5, 100.0)},
        "npn13G2": {"nx": (1, 10)},
    },
}

KINDS = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_pmos": "pmos",
         "cap_cmim": "cap", "rppd": "res", "npn13G2": "npn"}

# Every device of the storage cell, with the model kind it must have.
CELL_DEVICES = {
    "Q1": "nmos", "Q1D": "nmos", "Q2": "nmos", "Q2D": "nmos", "Q3": "nmos", "Q4": "nmos",
    "C": "cap",
    "Q5": "pmos", "Q7": "pmos", "Q9": "nmos", "Q11": "pmos", "Q13": "pmos",
    "Q6": "pmos", "Q8": "pmos", "Q10": "nmos", "Q12": "pmos", "Q14": "pmos",
    "Q15": "nmos", "Q16": "nmos",
}
OPTIONAL = {"Q2D"}  # width 0 leaves the device out

# Devices that the tile places once at its edge, not in every cell.
EDGE_DEVICES = {"QSINK": "nmos", "QMODE": "pmos"}

# The write-line buffer: the npn follower, its base resistor, the mirror sink
# and the sink's diode.
BUFFER_DEVICES = {"QB": "npn", "RB": "res", "QBS": "nmos", "QBD": "nmos"}
DEVICES = CELL_DEVICES | EDGE_DEVICES | BUFFER_DEVICES

SECTIONS = {
    "bias": ("vlo", "follower_ua", "read_ratio", "sink_ua", "buffer_ua"),
    "timing": ("row_gate_ns", "row_gap_ns", "phif_rise_ns", "phif_fall_ns", "phifn_lag_ns", "phis_edge_ns",
               "inh_gap_ns", "mode_lead_ns"),
}

# The followers' current in hold and read is the write current over a whole
# ratio: the VBP diode of the tile edge is one Q7 in write mode and
# read_ratio Q7s in read mode.
READ_RATIO = (2, 8)

# The reference cell repeats the write path and capacitor of a data cell k times.
REFERENCE_SCALE = (1, 16)


class DesignError(Exception):
    pass


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def number(where, table, key, error=DesignError):
    """A finite number of a TOML table, or the given error naming the entry."""
    value = table.get(key)
    if value is None:
        raise error(f"{where}: no {key}")
    if not is_number(value):
        raise error(f"{where}: '{key}' must be a number, found {value!r}")
    return float(value)


def check_kit(path, data, error=DesignError):
    """The kit a file names, which must be one the sizer knows."""
    kit = data.get("kit")
    if kit not in KITS:
        raise error(f"{path}: unknown kit {kit!r}; known kits are {', '.join(sorted(KITS))}")
    return kit


def _check_device(path, name, kind, entry, ranges):
    where = f"{path}: device {name}"
    if not isinstance(entry, dict):
        raise DesignError(f"{where}: must be a table")
    model = entry.get("model")
    if model not in ranges:
        raise DesignError(f"{where}: model {model!r} is not a device of this kit")
    if KINDS[model] != kind:
        raise DesignError(f"{where}: model {model} is not a {kind}")
    if kind == "npn":
        return _check_npn(where, entry, ranges[model])
    known = {"model", "w", "l"} | ({"ng"} if kind in ("nmos", "pmos") else set())
    extra = set(entry) - known
    if extra:
        raise DesignError(f"{where}: unknown keys {sorted(extra)}")
    w = number(where, entry, "w")
    l = number(where, entry, "l")
    ng = 1
    if kind in ("nmos", "pmos"):
        ng = entry.get("ng")
        if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
            raise DesignError(f"{where}: 'ng' must be a whole number of at least 1, found {ng!r}")
    if w == 0 and name in OPTIONAL:
        return {"model": model, "w": 0.0, "l": l, "ng": ng}
    (wmin, wmax), (lmin, lmax) = ranges[model]["w"], ranges[model]["l"]
    finger = w / ng
    # The SG13_dev PCells draw no contacts on a finger off the 10 nm grid.
    for what, value in (("width per finger", finger), ("length", l)):
        if abs(value * 100 - round(value * 100)) > 1e-6:
            raise DesignError(f"{where}: {what} {value:g} um is not on the kit's 10 nm grid")
    if not wmin <= finger <= wmax:
        raise DesignError(
            f"{where}: width {finger:g} um per finger is outside the kit's {wmin:g} to {wmax:g} um for {model}")
    if not lmin <= l <= lmax:
        raise DesignError(f"{where}: length {l:g} um is outside the kit's {lmin:g} to {lmax:g} um for {model}")
    return {"model": model, "w": w, "l": l, "ng": ng}


def _check_npn(where, entry, ranges):
    extra = set(entry) - {"model", "nx"}
    if extra:
        raise DesignError(f"{where}: unknown keys {sorted(extra)}")
    nx = entry.get("nx")
    low, high = ranges["nx"]
    if isinstance(nx, bool) or not isinstance(nx, int) or not low <= nx <= high:
        raise DesignError(f"{where}: 'nx' must be a whole number of emitters from {low} to {high}, found {nx!r}")
    return {"model": entry["model"], "nx": nx}


def _table(path, data, section, keys):
    """A table of the design point that holds only the given keys, and its place for messages."""
    table = data.get(section)
    where = f"{path}: [{section}]"
    if not isinstance(table, dict):
        raise DesignError(f"{path}: no [{section}] table")
    extra = set(table) - set(keys)
    if extra:
        raise DesignError(f"{where}: unknown keys {sorted(extra)}")
    return table, where


def _reference(path, data, cell):
    table, where = _table(path, data, "reference", ("cell", "k"))
    name = table.get("cell")
    if not isinstance(name, str) or not name.isidentifier() or name == cell:
        raise DesignError(f"{where}: 'cell' must name the reference cell apart from {cell}, found {name!r}")
    k = number(where, table, "k")
    low, high = REFERENCE_SCALE
    if k != int(k) or not low <= k <= high:
        raise DesignError(f"{where}: k must be a whole number from {low} to {high}, found {k:g}")
    return {"cell": name, "k": int(k)}


def _tile(path, data, taken):
    table, where = _table(path, data, "tile", ("cell", "dummy"))
    names = {}
    for key in ("cell", "dummy"):
        name = table.get(key)
        if not isinstance(name, str) or not name.isidentifier() or name in taken:
            raise DesignError(f"{where}: '{key}' must name a cell apart from {', '.join(taken)}, found {name!r}")
        names[key] = name
        taken = taken + [name]
    return names


def _buffer(path, data, taken):
    table, where = _table(path, data, "buffer", ("cell",))
    name = table.get("cell")
    if not isinstance(name, str) or not name.isidentifier() or name in taken:
        raise DesignError(f"{where}: 'cell' must name the buffer apart from {', '.join(taken)}, found {name!r}")
    return {"cell": name}


def read_toml(path, error, what):
    """A TOML file, or the given error naming the file."""
    try:
        text = Path(path).read_text()
    except OSError as reason:
        raise error(f"{path}: cannot read {what} ({reason.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as reason:
        raise error(f"{path}: not valid TOML ({reason})") from None


def load(path=CHOSEN):
    path = Path(path)
    data = read_toml(path, DesignError, "the design point")

    kit = check_kit(path, data)
    cell = data.get("cell")
    if not isinstance(cell, str) or not cell.isidentifier():
        raise DesignError(f"{path}: 'cell' must name the cell, found {cell!r}")

    devices = data.get("device")
    if not isinstance(devices, dict):
        raise DesignError(f"{path}: no [device.*] tables")
    missing = [name for name in DEVICES if name not in devices]
    if missing:
        raise DesignError(f"{path}: devices missing: {', '.join(missing)}")
    unknown = [name for name in devices if name not in DEVICES]
    if unknown:
        raise DesignError(f"{path}: devices not in the storage cell or at the tile edge: {', '.join(unknown)}")
    checked = {name: _check_device(path, name, kind, devices[name], KITS[kit])
               for name, kind in DEVICES.items()}

    reference = _reference(path, data, cell)
    tile = _tile(path, data, [cell, reference["cell"]])
    design = {"kit": kit, "cell": cell, "device": checked, "reference": reference, "tile": tile,
              "buffer": _buffer(path, data, [cell, reference["cell"], tile["cell"], tile["dummy"]])}
    for section, keys in SECTIONS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise DesignError(f"{path}: no [{section}] table")
        design[section] = {key: number(f"{path}: [{section}]", table, key) for key in keys}
    ratio = design["bias"]["read_ratio"]
    low, high = READ_RATIO
    if ratio != int(ratio) or not low <= ratio <= high:
        raise DesignError(f"{path}: [bias]: read_ratio must be a whole number from {low} to {high}, found {ratio:g}")
    design["bias"]["read_ratio"] = int(ratio)
    timing = design["timing"]
    if not 0 <= timing["phifn_lag_ns"] < timing["row_gap_ns"]:
        raise DesignError(f"{path}: [timing]: phifn_lag_ns must be at least 0 and less than row_gap_ns "
                          f"({timing['row_gap_ns']:g}), found {timing['phifn_lag_ns']:g}")
    free = timing["row_gap_ns"] - (timing["phif_rise_ns"] + timing["phif_fall_ns"]) / 2
    if free <= clocks.LINE_EDGE_NS:
        raise DesignError(f"{path}: [timing]: row_gap_ns less half of phif_rise_ns and phif_fall_ns leaves "
                          f"{free:g} ns between one row's PHIF and the next, no more than the "
                          f"{clocks.LINE_EDGE_NS:g} ns step of the write line")
    return design
