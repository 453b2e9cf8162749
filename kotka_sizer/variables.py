import copy
import re
from dataclasses import dataclass
from pathlib import Path

from kotka_sizer import design as design_module
from kotka_sizer.netlist import Expr

VARIABLES = design_module.ROOT / "design" / "variables.toml"


class VariableError(Exception):
    pass


@dataclass(frozen=True)
class Variable:
    name: str
    sets: tuple  # dotted paths into the design point
    min: float
    max: float
    whole: bool = False  # takes whole numbers only


def _lookup(design, path):
    table = design
    *parents, key = path.split(".")
    for part in parents:
        table = table.get(part) if isinstance(table, dict) else None
    if not isinstance(table, dict) or key not in table:
        raise KeyError(path)
    return table, key


def _kit_range(design, path):
    """The kit's range for a device width or length, over all fingers."""
    match = re.fullmatch(r"device\.(\w+)\.([wl])", path)
    if not match:
        return None
    name, key = match.groups()
    device = design["device"][name]
    low, high = design_module.KITS[design["kit"]][device["model"]][key]
    fingers = device.get("ng", 1) if key == "w" else 1
    return low * fingers, high * fingers


def load(path=VARIABLES, design=None):
    """The variables of a file, checked against the kit and the design point."""
    path = Path(path)
    design = design if design is not None else design_module.load()
    data = design_module.read_toml(path, VariableError, "the variables")
    if not data:
        raise VariableError(f"{path}: no variables")

    variables = {}
    claimed = {}
    for name, table in data.items():
        where = f"{path}: variable {name}"
        if not isinstance(table, dict):
            raise VariableError(f"{where}: must be a table")
        extra = set(table) - {"sets", "min", "max", "whole"}
        if extra:
            raise VariableError(f"{where}: unknown keys {sorted(extra)}")
        sets = table.get("sets")
        if not isinstance(sets, list) or not sets or not all(isinstance(item, str) for item in sets):
            raise VariableError(f"{where}: 'sets' must list the design entries it sets")
        low = design_module.number(where, table, "min", VariableError)
        high = design_module.number(where, table, "max", VariableError)
        if low >= high:
            raise VariableError(f"{where}: min {low:g} is not below max {high:g}")
        whole = table.get("whole", False)
        if not isinstance(whole, bool):
            raise VariableError(f"{where}: 'whole' must be true or false, found {whole!r}")
        if whole and (low != int(low) or high != int(high)):
            raise VariableError(f"{where}: a whole variable needs whole bounds, found {low:g} to {high:g}")

        values = []
        for target in sets:
            if target in claimed:
                raise VariableError(f"{where}: {target} is set by {claimed[target]} too")
            claimed[target] = name
            try:
                table_of, key = _lookup(design, target)
            except KeyError:
                raise VariableError(f"{where}: {target} is not an entry of the design point") from None
            values.append(table_of[key])
            kit = _kit_range(design, target)
            if kit and not (kit[0] - 1e-9 <= low and high <= kit[1] + 1e-9):
                raise VariableError(
                    f"{where}: bounds {low:g} to {high:g} leave the kit's {kit[0]:g} to {kit[1]:g} for {target}")
        if len(set(values)) != 1:
            raise VariableError(f"{where}: the design point gives its entries different values {values}")
        if not low <= values[0] <= high:
            raise VariableError(f"{where}: the design point's {values[0]:g} is outside {low:g} to {high:g}")
        if whole and values[0] != int(values[0]):
            raise VariableError(f"{where}: the design point's {values[0]:g} is not a whole number")
        variables[name] = Variable(name=name, sets=tuple(sets), min=low, max=high, whole=whole)
    return variables


def defaults(variables, design):
    """The design point's value of every variable."""
    values = {}
    for variable in variables.values():
        table, key = _lookup(design, variable.sets[0])
        values[variable.name] = float(table[key])
    return values


def check(candidate, variables, where="candidate"):
    """A candidate names known variables, each inside its bounds."""
    unknown = sorted(set(candidate) - set(variables))
    if unknown:
        raise VariableError(f"{where}: unknown variables {unknown}")
    for name, value in candidate.items():
        variable = variables[name]
        if not design_module.is_number(value):
            raise VariableError(f"{where}: {name} must be a number, found {value!r}")
        if not variable.min <= value <= variable.max:
            raise VariableError(
                f"{where}: {name} = {value:g} is outside its bounds {variable.min:g} to {variable.max:g}")
        if variable.whole and value != int(value):
            raise VariableError(f"{where}: {name} = {value:g} is not a whole number")


def apply(design, candidate, variables):
    """A copy of the design point with the candidate's values in place."""
    changed = copy.deepcopy(design)
    for name, value in candidate.items():
        for target in variables[name].sets:
            table, key = _lookup(changed, target)
            table[key] = float(value)
    return changed


def parametrize(design, variables):
    """A copy of the design point whose variable entries render as ngspice parameters."""
    changed = copy.deepcopy(design)
    for variable in variables.values():
        for target in variable.sets:
            table, key = _lookup(changed, target)
            table[key] = Expr(variable.name, table[key])
    return changed


def check_used(variables, texts, where="templates"):
    """Every variable must reach the rendered netlists, or the search would move nothing."""
    used = set()
    for text in texts:
        for expression in re.findall(r"\{([^{}]*)\}", text):
            used.update(re.findall(r"[A-Za-z_]\w*", expression))
    unused = sorted(set(variables) - used)
    if unused:
        raise VariableError(f"{where}: variables that no netlist uses: {', '.join(unused)}")
