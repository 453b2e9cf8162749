import hashlib
import json
import math
import os
import re
import shutil
import tempfile
import threading
from bisect import bisect_left
from dataclasses import asdict, dataclass, is_dataclass
from pathlib import Path

from kotka_sizer import netlist, ngspice

TEMPLATE = "sweep.sp.j2"
GMID_TEMPLATE = "sweep_gmid.sp.j2"
GMID_OUTPUT = "gmid.txt"

MOS_FIGURES = ("id", "ig", "vs", "gm", "gmb", "gds", "cgg", "cgs", "cgd")
CAPACITOR_FIGURES = ("c",)
RAW_MOS = MOS_FIGURES + ("sdint",)

# PSP operating-point values saved in a gm/ID sweep, and the table's columns
GMID_SOURCES = ("ids", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol")
GMID_COLUMNS = ("id", "gm", "gds", "gmb", "cgg")

# The default reltol left the solved source of a Forced request 4 uV off.
OPTIONS = "reltol=1e-6"


class SweepError(Exception):
    pass


# REQUESTS

@dataclass(frozen=True)
class Device:
    model: str            # "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos"
    w: float              # um, total over fingers
    l: float              # um
    ng: int = 1


@dataclass(frozen=True)
class Point:
    device: Device
    vd: float
    vg: float
    vs: float
    vb: float


@dataclass(frozen=True)
class Forced:
    device: Device
    vd: float
    vg: float
    current: float                # A, out of an NMOS source, into a PMOS source
    vb: float | None = None       # None ties the bulk to the source


@dataclass(frozen=True)
class Capacitor:
    w: float              # um
    l: float              # um


class Figures(dict):
    """Figures of one request, as figures["gm"] or figures.gm."""

    def __getattr__(self, name):
        try:
            return self[name]
        except KeyError:
            raise AttributeError(name) from None


def polarity(model):
    name = model.lower()
    if "pmos" in name:
        return "p"
    if "nmos" in name:
        return "n"
    raise SweepError(f"model {model} is neither an nmos nor a pmos")


def label(request):
    """A short description of a request for messages and deck comments."""
    if isinstance(request, Capacitor):
        return f"cap_cmim {request.w:g} x {request.l:g} um"
    device = request.device
    head = f"{device.model} {device.w:g}/{device.l:g} um ng {device.ng}"
    if isinstance(request, Point):
        return f"{head} at vd {request.vd:g}, vg {request.vg:g}, vs {request.vs:g}, vb {request.vb:g} V"
    bulk = "bulk on source" if request.vb is None else f"vb {request.vb:g} V"
    return f"{head} at vd {request.vd:g}, vg {request.vg:g} V, {request.current:g} A forced, {bulk}"


def _is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _finite(request, names):
    for name in names:
        value = getattr(request, name)
        if not _is_number(value):
            raise SweepError(f"{request!r}: {name} must be a finite number, found {value!r}")


def check(request):
    """Raise SweepError unless the request can be put in a deck."""
    if isinstance(request, Capacitor):
        _finite(request, ("w", "l"))
        if request.w <= 0 or request.l <= 0:
            raise SweepError(f"{label(request)}: sides must be positive")
        return
    if not isinstance(request, (Point, Forced)):
        raise SweepError(f"{request!r} is not a Point, Forced or Capacitor request")
    device = request.device
    if not isinstance(device, Device) or not isinstance(device.model, str):
        raise SweepError(f"{request!r}: device must be a Device with a model name")
    _finite(device, ("w", "l"))
    if device.w <= 0 or device.l <= 0:
        raise SweepError(f"{label(request)}: width and length must be positive")
    if isinstance(device.ng, bool) or not isinstance(device.ng, int) or device.ng < 1:
        raise SweepError(f"{label(request)}: ng must be a whole number of at least 1")
    try:
        polarity(device.model)
    except SweepError as error:
        raise SweepError(f"{label(request)}: {error}") from None
    if isinstance(request, Point):
        _finite(request, ("vd", "vg", "vs", "vb"))
    else:
        _finite(request, ("vd", "vg", "current"))
        if request.vb is not None:
            _finite(request, ("vb",))
        if request.current <= 0:
            raise SweepError(f"{label(request)}: the forced current is a magnitude and must be positive")


# DECKS

def _um(value):
    return f"{float(value)!r}u"


def _value(value):
    return repr(float(value))


def _item(index, request):
    """The values of one request as the deck template takes them."""
    if isinstance(request, Capacitor):
        return {"index": index, "kind": "capacitor", "label": label(request),
                "w": _um(request.w), "l": _um(request.l)}
    device = request.device
    forced = isinstance(request, Forced)
    vb = request.vb
    return {
        "index": index, "kind": "mos", "label": label(request),
        "model": device.model.lower(), "polarity": polarity(device.model),
        "w": _um(device.w), "l": _um(device.l), "ng": device.ng,
        "vd": _value(request.vd), "vg": _value(request.vg),
        "vs": None if forced else _value(request.vs),
        "current": _value(request.current) if forced else None,
        "vb": None if vb is None else _value(vb),
        "bulk": f"s{index}" if vb is None else f"b{index}",
    }


def render(corner_name, requests):
    """The deck of one corner's requests."""
    items = [_item(index, request) for index, request in enumerate(requests)]
    return netlist.environment().get_template(TEMPLATE).render(corner=corner_name, items=items)


# FIGURES

def _raw(figures, index, names):
    values = {}
    for name in names:
        key = f"r{index}_{name}"
        if key not in figures:
            return None, name
        values[name] = figures[key]
    return values, None


def figures_of(figures, index, request):
    """The Figures of request number index from the deck's printed figures.

    PSP gives its operating-point values in its own orientation, which swaps
    drain and source when the bias is reversed (sdint = -1). gm, gmb and gds
    are turned into the derivatives of the drain current (into the drain
    terminal) by the gate, bulk and drain voltages, so a reversed device has a
    negative gm, and cgs and cgd trade places.
    """
    names = CAPACITOR_FIGURES if isinstance(request, Capacitor) else RAW_MOS
    raw, missing = _raw(figures, index, names)
    if raw is None:
        raise SweepError(f"{label(request)}: the deck printed no {missing}")
    if isinstance(request, Capacitor):
        return Figures(raw)

    orientation = raw.pop("sdint")
    if orientation == -1:
        raw["gds"] = raw["gm"] + raw["gds"] + raw["gmb"]
        raw["gm"], raw["gmb"] = -raw["gm"], -raw["gmb"]
        raw["cgs"], raw["cgd"] = raw["cgd"], raw["cgs"]
    elif orientation != 1:
        raise SweepError(f"{label(request)}: the device reported orientation {orientation:g}, not 1 or -1")
    return Figures({name: raw[name] + 0.0 for name in MOS_FIGURES})  # no -0 for the zero gate current of hv


# CACHE

def _code():
    """What a cached figure depends on besides its corner and request."""
    parts = [Path(__file__).read_bytes(), str(ngspice.KIT).encode()]
    parts += [(netlist.TEMPLATES / name).read_bytes() for name in (TEMPLATE, GMID_TEMPLATE)]
    return hashlib.sha256(b"\0".join(parts)).hexdigest()


def _plain(value):
    if is_dataclass(value):
        return {"type": type(value).__name__, **{key: _plain(item) for key, item in vars(value).items()}}
    if isinstance(value, dict):
        return {str(key): _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    return value


def _corner_key(corner):
    return asdict(corner) if is_dataclass(corner) else {"name": corner.name, "repr": repr(corner)}


class Cache:
    """One JSON file an entry, named by the hash of its corner, request and code."""

    def __init__(self, folder):
        self.folder = Path(folder) / "cache"
        self.code = _code()

    def path(self, corner, what):
        text = json.dumps({"corner": _corner_key(corner), "what": _plain(what), "code": self.code},
                          sort_keys=True, default=repr)
        digest = hashlib.sha256(text.encode()).hexdigest()
        return self.folder / corner.name / f"{digest}.json"

    def get(self, corner, what):
        path = self.path(corner, what)
        try:
            entry = json.loads(path.read_text())
        except (OSError, ValueError):
            return None
        if entry.get("what") != _plain(what) or not isinstance(entry.get("value"), dict):
            return None
        return entry["value"]

    def put(self, corner, what, value):
        path = self.path(corner, what)
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".part")
        with os.fdopen(handle, "w") as stream:
            json.dump({"corner": _corner_key(corner), "what": _plain(what), "value": value}, stream)
        os.replace(temporary, path)


def _cached_figures(value, request):
    names = CAPACITOR_FIGURES if isinstance(request, Capacitor) else MOS_FIGURES
    if set(value) != set(names) or not all(isinstance(value[name], float) and math.isfinite(value[name])
                                           for name in names):
        return None
    return Figures(value)


# RUNS

def _check_command(command):
    if shutil.which(command) is None and not Path(command).is_file():
        raise SweepError(f"{command} is not on PATH")


def _run_folder(folder, corner):
    runs = Path(folder) / "run"
    runs.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{corner.name}-", dir=runs))


def _blamed(reason, requests):
    """The requests that an ngspice message names by instance or figure, else all of them."""
    named = {int(number) for number in re.findall(r"\bx?r(\d+)(?:_|\b)", reason.lower())}
    chosen = [requests[number] for number in sorted(named) if number < len(requests)]
    return chosen or list(requests)


def _describe(requests, most=3):
    text = "; ".join(label(request) for request in requests[:most])
    if len(requests) > most:
        text += f"; and {len(requests) - most} more"
    return text


_STARTED = [0]
_STARTED_LOCK = threading.Lock()


def runs_started():
    """How many sweep decks this process has started, cached figures not counted."""
    return _STARTED[0]


def _run(batches, jobs):
    with _STARTED_LOCK:
        _STARTED[0] += len(batches)
    try:
        return ngspice.run_batches(batches, jobs_at_once=jobs or ngspice.workers())
    except ngspice.RunnerError as error:
        raise SweepError(str(error)) from None


def measure(corners, requests, folder="build/model", jobs=None, ngspice_command="ngspice"):
    """{(corner.name, request): Figures} for every corner and request."""
    requests = list(dict.fromkeys(requests))
    for request in requests:
        check(request)
    cache = Cache(folder)

    outcome = {}
    pending = {}
    for corner in corners:
        for request in requests:
            value = cache.get(corner, request)
            figures = None if value is None else _cached_figures(value, request)
            if figures is None:
                pending.setdefault(corner.name, (corner, []))[1].append(request)
            else:
                outcome[(corner.name, request)] = figures
    if not pending:
        return outcome
    _check_command(ngspice_command)

    batches = []
    folders = {}
    for name, (corner, missing) in pending.items():
        circuit, commands = netlist.split_deck(render(name, missing))
        folders[name] = _run_folder(folder, corner)
        batch = ngspice.Batch(folders[name], circuit, "", corner, {}, options=OPTIONS, ngspice=ngspice_command)
        batches.append((name, batch, [ngspice.Candidate({}, commands)]))
    results = _run(batches, jobs)

    errors = []
    for name, (corner, missing) in pending.items():
        result = results[name][0]
        where = f"{name}, run in {folders[name]}"
        if result.failed:
            errors.append(f"{where}: {result.reason} ({_describe(_blamed(result.reason, missing))})")
            continue
        try:
            found = {request: figures_of(result.figures, index, request) for index, request in enumerate(missing)}
        except SweepError as error:
            errors.append(f"{where}: {error}")
            continue
        for request, figures in found.items():
            cache.put(corner, request, dict(figures))
            outcome[(name, request)] = figures
        shutil.rmtree(folders[name], ignore_errors=True)
    if errors:
        raise SweepError("\n".join(errors))
    return outcome


# GM/ID TABLES

@dataclass
class GmidTable:
    """ID, GM, GDS, GMB and CGG of one device against |VGS|, for each pair of |VDS| and |VSB|.

    Values are magnitudes for the whole device of width w (um), and current
    densities are in A/um. ID is PSP's channel current. CGG is PSP's cgg with
    both overlaps and without the gate-bulk overlap, which the AC figure of
    measure holds (0.05 % of it for sg13_lv_pmos 4/0.25 um, 6 % for
    sg13_hv_nmos 1/0.45 um).
    """
    corner: str
    model: str
    l: float
    w: float
    ng: int
    vds: tuple
    vsb: tuple
    vgs: tuple
    curves: dict   # (vds, vsb) -> {column: tuple over vgs}

    def curve(self, vds, vsb):
        """The columns at one swept pair of |VDS| and |VSB|."""
        return self.curves[(_grid(self.vds, vds, "vds"), _grid(self.vsb, vsb, "vsb"))]

    def where(self, vds, vsb):
        return f"{self.model} L {self.l:g} um at {self.corner}, |VDS| {vds:g} V, |VSB| {vsb:g} V"

    def _on_curve(self, values, id_w, vds, vsb):
        """values, given at each VGS point, at the current density id_w, linear in log(ID/W)."""
        curve = self.curve(vds, vsb)
        density = [current / self.w for current in curve["id"]]
        if density[0] <= 0 or any(high <= low for low, high in zip(density, density[1:])):
            raise SweepError(f"{self.where(vds, vsb)}: ID does not rise with VGS over the whole sweep")
        if not density[0] <= id_w <= density[-1]:
            raise SweepError(f"{self.where(vds, vsb)}: ID/W {id_w:g} A/um is outside the table's "
                             f"{density[0]:g} to {density[-1]:g} A/um")
        index = max(1, bisect_left(density, id_w))
        low, high = math.log(density[index - 1]), math.log(density[index])
        fraction = (math.log(id_w) - low) / (high - low)
        return values[index - 1] + fraction * (values[index] - values[index - 1])

    def _lookup(self, column, id_w, vds, vsb):
        """A lookup at id_w, linear in |VDS| and |VSB| between the swept values."""
        result = 0.0
        for drain, drain_weight in _neighbours(self.vds, vds, "vds"):
            for bulk, bulk_weight in _neighbours(self.vsb, vsb, "vsb"):
                curve = self.curve(drain, bulk)
                if column == "gm_id":
                    values = [gm / current for gm, current in zip(curve["gm"], curve["id"])]
                else:
                    values = self.vgs
                result += drain_weight * bulk_weight * self._on_curve(values, id_w, drain, bulk)
        return result

    def gm_id(self, id_w, vds, vsb):
        """gm/ID (1/V) at a current density ID/W (A/um)."""
        return self._lookup("gm_id", id_w, vds, vsb)

    def vgs_at(self, id_w, vds, vsb):
        """|VGS| (V) at a current density ID/W (A/um)."""
        return self._lookup("vgs", id_w, vds, vsb)

    def to_json(self):
        return {"corner": self.corner, "model": self.model, "l": self.l, "w": self.w, "ng": self.ng,
                "vds": list(self.vds), "vsb": list(self.vsb), "vgs": list(self.vgs),
                "curves": [{"vds": vds, "vsb": vsb, **{name: list(values) for name, values in curve.items()}}
                           for (vds, vsb), curve in self.curves.items()]}

    @classmethod
    def from_json(cls, data):
        curves = {(entry["vds"], entry["vsb"]): {name: tuple(entry[name]) for name in GMID_COLUMNS}
                  for entry in data["curves"]}
        return cls(corner=data["corner"], model=data["model"], l=data["l"], w=data["w"], ng=data["ng"],
                   vds=tuple(data["vds"]), vsb=tuple(data["vsb"]), vgs=tuple(data["vgs"]), curves=curves)


def _neighbours(axis, value, name):
    """The swept values around value with their weights for a linear interpolation."""
    ordered = sorted(axis)
    for point in ordered:
        if abs(point - value) < 1e-9:
            return [(point, 1.0)]
    if not ordered[0] < value < ordered[-1]:
        raise SweepError(f"{name} {value:g} V is outside the swept {ordered[0]:g} to {ordered[-1]:g} V")
    index = bisect_left(ordered, value)
    low, high = ordered[index - 1], ordered[index]
    fraction = (value - low) / (high - low)
    return [(low, 1.0 - fraction), (high, fraction)]


def _grid(axis, value, name):
    for point in axis:
        if abs(point - value) < 1e-9:
            return point
    raise SweepError(f"{name} {value:g} V was not swept (swept: {', '.join(f'{point:g}' for point in axis)})")


def _voltages(values, name):
    values = [values] if isinstance(values, (int, float)) else list(values)
    if not values:
        raise SweepError(f"no {name} given")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SweepError(f"{name} must be magnitudes in V, found {value!r}")
    return tuple(dict.fromkeys(float(value) for value in values))


def _read_table(path, names, points):
    """Rows of a wrdata file whose header must name exactly the saved vectors."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SweepError(f"{path}: no table ({error.strerror})") from None
    if not lines or lines[0].split() != names:
        raise SweepError(f"{path}: the table header does not name the saved vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(token) for token in line.split()]
        except ValueError:
            raise SweepError(f"{path}: line {number} is not a row of numbers") from None
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise SweepError(f"{path}: line {number} has not {len(names)} finite numbers")
        rows.append(row)
    if len(rows) != points:
        raise SweepError(f"{path}: {len(rows)} rows, but the sweep reported {points} points")
    return rows


def gmid_table(corner, model, l, vds, vsb, vgs_step=0.01, folder="build/model", jobs=None, w=1.0, ng=1,
               ngspice_command="ngspice"):
    """A DC sweep of |VGS| from 0 to vdd at each |VDS| and |VSB| (lists allowed) of a w um wide device.

    The pairs of |VDS| and |VSB| are spread over up to jobs decks, which run side by side.
    """
    sign = 1.0 if polarity(model) == "n" else -1.0
    model = model.lower()
    vds, vsb = _voltages(vds, "vds"), _voltages(vsb, "vsb")
    for name, value in (("l", l), ("w", w), ("vgs_step", vgs_step)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SweepError(f"{model}: {name} must be a positive number, found {value!r}")
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        raise SweepError(f"{model}: ng must be a whole number of at least 1, found {ng!r}")
    what = {"gmid": model, "l": float(l), "w": float(w), "ng": ng, "vds": vds, "vsb": vsb, "step": float(vgs_step)}
    cache = Cache(folder)
    stored = cache.get(corner, what)
    if stored is not None:
        try:
            return GmidTable.from_json(stored)
        except (KeyError, TypeError, ValueError):
            pass
    _check_command(ngspice_command)

    pairs = [(drain, bulk) for drain in vds for bulk in vsb]
    parts = max(1, min(jobs or ngspice.workers(), len(pairs)))
    chunks = [pairs[start::parts] for start in range(parts)]
    batches, folders, layouts = [], {}, {}
    for number, chunk in enumerate(chunks):
        items = [{"index": index, "label": f"|VDS| {drain:g} V, |VSB| {bulk:g} V",
                  "vd": _value(sign * drain), "vb": _value(-sign * bulk)} for index, (drain, bulk) in enumerate(chunk)]
        vectors = ["v(g)"] + [f"@n.xr{item['index']}.n{model}[{name}]" for item in items for name in GMID_SOURCES]
        deck = netlist.environment().get_template(GMID_TEMPLATE).render(
            corner=corner.name, model=model, items=items, w=_um(w), l=_um(l), ng=ng, vectors=vectors,
            stop=_value(sign * corner.vdd), step=_value(sign * vgs_step), output=GMID_OUTPUT)
        circuit, commands = netlist.split_deck(deck)
        key = f"{corner.name}.{number}"
        folders[key] = _run_folder(folder, corner)
        layouts[key] = (chunk, ["v-sweep", *vectors])  # wrdata writes the sweep scale first
        batch = ngspice.Batch(folders[key], circuit, "", corner, {}, options=OPTIONS, ngspice=ngspice_command)
        batches.append((key, batch, [ngspice.Candidate({}, commands)]))
    results = _run(batches, jobs)

    curves, vgs = {}, None
    for key, (chunk, names) in layouts.items():
        result = results[key][0]
        where = f"gm/ID table of {model} L {l:g} um at {corner.name}, run in {folders[key]}"
        if result.failed:
            raise SweepError(f"{where}: {result.reason}")
        if "points" not in result.figures:
            raise SweepError(f"{where}: the deck printed no points")
        rows = _read_table(folders[key] / GMID_OUTPUT, names, int(result.figures["points"]))
        sweep = tuple(abs(row[1]) for row in rows)
        if abs(sweep[-1] - corner.vdd) > vgs_step / 2:
            raise SweepError(f"{where}: the sweep ends at {sweep[-1]:g} V, not at vdd {corner.vdd:g} V")
        if vgs is not None and sweep != vgs:
            raise SweepError(f"{where}: the decks swept different VGS points")
        vgs = sweep
        for position, pair in enumerate(chunk):
            first = 2 + position * len(GMID_SOURCES)
            values = {name: [row[first + offset] for row in rows] for offset, name in enumerate(GMID_SOURCES)}
            values["cgg"] = [sum(parts) for parts in zip(values["cgg"], values["cgsol"], values["cgdol"])]
            curves[pair] = {column: tuple(values[source]) for column, source in zip(GMID_COLUMNS, GMID_SOURCES)}
    table = GmidTable(corner=corner.name, model=model, l=float(l), w=float(w), ng=ng, vds=vds, vsb=vsb, vgs=vgs,
                      curves={pair: curves[pair] for pair in pairs})
    cache.put(corner, what, table.to_json())
    for path in folders.values():
        shutil.rmtree(path, ignore_errors=True)
    return table
