import fnmatch
from dataclasses import dataclass, field
from pathlib import Path

from kotka_sizer.design import ROOT, check_kit, number, read_toml

CONFIG = ROOT / "signoff" / "microstore.toml"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = ("typ", "bcs", "wcs")  # res, cap and hbt sections of the kit
STATISTICS = ("sigma", "mean", "sigma/mean", "3sigma")

CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap", "hbt", "params"}
ROW_KEYS = {"name", "figure", "min", "max", "unit", "about", "stretch", "samples", "statistic", "corners"}


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    params: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    samples: int = 0
    statistic: str | None = None
    corners: tuple | None = None  # None means every corner

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def key(self):
        return self.figure.split(".", 1)[1]


@dataclass
class Spec:
    path: Path
    kit: str
    corners: list
    rows: list

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise KeyError(name)

    def corners_of(self, row):
        if row.corners is None:
            return list(self.corners)
        return [self.corner(name) for name in row.corners]


@dataclass
class Config:
    path: Path
    spec: Spec
    benches: dict  # bench name -> deck path, relative to the root
    options: str   # [spice] options, as signoff applies them
    name: str = ""

    @property
    def pending_path(self):
        return self.path.parent / "pending"


def _number(where, table, key):
    return number(where, table, key, SpecError)


def _name(where, table):
    name = table.get("name")
    if not isinstance(name, str) or not name:
        raise SpecError(f"{where}: no name")
    return name


def _entry(path, what, index, table, keys):
    """The name of a corner or row, and the words that place it in error messages."""
    if not isinstance(table, dict):
        raise SpecError(f"{path}: {what} {index + 1} must be a table")
    name = _name(f"{path}: {what} {index + 1}", table)
    where = f"{path}: {what} '{name}'"
    extra = set(table) - keys
    if extra:
        raise SpecError(f"{where}: unknown keys {sorted(extra)}")
    return name, where


def _corner(path, index, table):
    name, where = _entry(path, "corner", index, table, CORNER_KEYS)
    process = table.get("process")
    if process not in PROCESSES:
        raise SpecError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
    levels = {}
    for key in ("res", "cap", "hbt"):
        levels[key] = table.get(key, "typ")
        if levels[key] not in LEVELS:
            raise SpecError(f"{where}: {key} {levels[key]!r} is not one of {', '.join(LEVELS)}")
    params = table.get("params", {})
    if not isinstance(params, dict):
        raise SpecError(f"{where}: params must be a table")
    params = {key: _number(f"{where}: params", params, key) for key in params}
    return Corner(name=name, process=process, vdd=_number(where, table, "vdd"), temp=_number(where, table, "temp"),
                  params=params, **levels)


def _row(path, index, table, corner_names):
    name, where = _entry(path, "row", index, table, ROW_KEYS)
    figure = table.get("figure")
    if not isinstance(figure, str) or figure.count(".") != 1 or not all(figure.split(".")):
        raise SpecError(f"{where}: figure must be BENCH.NAME, found {figure!r}")
    bounds = {key: _number(where, table, key) for key in ("min", "max") if key in table}
    if not bounds:
        raise SpecError(f"{where}: no bound (min or max)")
    if len(bounds) == 2 and bounds["min"] > bounds["max"]:
        raise SpecError(f"{where}: min {bounds['min']:g} is above max {bounds['max']:g}")

    samples = table.get("samples", 0)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0 or samples == 1:
        raise SpecError(f"{where}: samples must be a whole number of at least 2, found {samples!r}")
    statistic = table.get("statistic")
    if statistic is not None and (not samples or statistic not in STATISTICS):
        raise SpecError(f"{where}: statistic {statistic!r} needs samples and one of {', '.join(STATISTICS)}")

    corners = table.get("corners")
    if corners is not None:
        if not isinstance(corners, list) or not corners:
            raise SpecError(f"{where}: corners must be a list of corner names")
        unknown = [corner for corner in corners if corner not in corner_names]
        if unknown:
            raise SpecError(f"{where}: corners not in the specification: {unknown}")
        corners = tuple(corners)

    stretch = table.get("stretch", False)
    if not isinstance(stretch, bool):
        raise SpecError(f"{where}: stretch must be true or false")
    return Row(name=name, figure=figure, unit=str(table.get("unit", "")), about=str(table.get("about", "")),
               stretch=stretch, samples=samples, statistic=statistic, corners=corners, **bounds)


def _rows(path, tables, corner_names):
    if not isinstance(tables, list):
        raise SpecError(f"{path}: [[spec]] must be an array of tables")
    return [_row(path, index, table, corner_names) for index, table in enumerate(tables)]


def _unique(path, what, names):
    seen = set()
    for name in names:
        if name in seen:
            raise SpecError(f"{path}: {what} '{name}' is given twice")
        seen.add(name)


def load_limits(path):
    """The corners and rows of a limits file."""
    path = Path(path)
    data = read_toml(path, SpecError, "the file")
    kit = check_kit(path, data, SpecError)

    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise SpecError(f"{path}: no [[corner]] tables")
    corners = [_corner(path, index, table) for index, table in enumerate(tables)]
    _unique(path, "corner", [corner.name for corner in corners])

    rows = _rows(path, data.get("spec", []), {corner.name for corner in corners})
    _unique(path, "row", [row.name for row in rows])
    return Spec(path=path, kit=kit, corners=corners, rows=rows)


def load_config(path=CONFIG, root=ROOT):
    """The sign-off configuration: its included limits, own rows, benches and SPICE options."""
    path = Path(path)
    data = read_toml(path, SpecError, "the file")
    include = data.get("include")
    if not isinstance(include, str):
        raise SpecError(f"{path}: no include of a limits file")
    spec = load_limits(Path(root) / include)

    own = _rows(path, data.get("spec", []), {corner.name for corner in spec.corners})
    spec.rows = spec.rows + own
    _unique(path, "row", [row.name for row in spec.rows])

    benches = {}
    tables = data.get("bench", [])
    if not isinstance(tables, list):
        raise SpecError(f"{path}: [[bench]] must be an array of tables")
    for index, table in enumerate(tables):
        name = _name(f"{path}: bench {index + 1}", table)
        deck = table.get("deck")
        if not isinstance(deck, str):
            raise SpecError(f"{path}: bench '{name}': no deck")
        if name in benches:
            raise SpecError(f"{path}: bench '{name}' is given twice")
        benches[name] = deck

    options = data.get("spice", {}).get("options", "")
    if not isinstance(options, str):
        raise SpecError(f"{path}: [spice] options must be a string")
    name = data.get("name", path.stem)
    if not isinstance(name, str) or not name:
        raise SpecError(f"{path}: name must be a string")
    return Config(path=path, spec=spec, benches=benches, options=options, name=name)


# PENDING LIST

def load_pending(path):
    """{key: reason} of the open items; a missing file has none."""
    path = Path(path)
    if not path.exists():
        return {}
    try:
        text = path.read_text()
    except OSError as reason:
        raise SpecError(f"{path}: cannot read the pending list ({reason.strerror})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not 2 <= len(key.split(":")) <= 3 or not all(key.split(":")):
            raise SpecError(f"{path}:{number}: not a key of the form NAME:CHECK or NAME:CHECK:ITEM: {line.strip()!r}")
        found[key] = reason.strip()
    return found


def pending_key(pending, config_name, row_name):
    """The pending key under which a row of the specification stands open, or None."""
    for key in pending:
        parts = key.split(":")
        if parts[1] != "spec" or not fnmatch.fnmatchcase(config_name, parts[0]):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row_name, parts[2]):
            return key
    return None
