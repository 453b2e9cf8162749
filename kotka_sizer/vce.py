import re

# An npn13G2 of the kit, in any of its forms, as the model of an instance line.
NPN = re.compile(r"^npn13g2\w*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)

LARGEST = "vce_max_v"


class VceError(Exception):
    pass


def _instances(lines):
    """(name, model) of every instance line, continuation lines joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = []
    for line in joined:
        words = [word for word in line.split() if "=" not in word]
        if len(words) >= 3 and words[0][0] in "xX":
            found.append((words[0], words[-1]))
    return found


def _split(text):
    """The top-level lines of a netlist and {subcircuit: its lines}."""
    top, bodies, current = [], {}, None
    for line in text.splitlines():
        opened = SUBCKT.match(line)
        if opened:
            current = opened.group(1).lower()
            bodies[current] = []
        elif ENDS.match(line):
            current = None
        elif current is not None:
            bodies[current].append(line)
        else:
            top.append(line)
    return top, bodies


def devices(circuit, cells=""):
    """Instance paths of every npn13G2 that a bench's circuit holds, through the subcircuits it instantiates.

    A path joins the instance names from the bench down, lower case, with
    dots (xbuf.xqb), as ngspice names them.
    """
    top, bodies = _split(circuit)
    for name, lines in _split(cells)[1].items():
        bodies.setdefault(name, lines)

    def walk(lines, prefix, seen):
        paths = []
        for instance, model in _instances(lines):
            path = prefix + instance.lower()
            if NPN.match(model):
                paths.append(path)
            elif model.lower() in bodies and model.lower() not in seen:
                paths += walk(bodies[model.lower()], path + ".", seen | {model.lower()})
        return paths
    return walk(top, "", frozenset())


def figure_name(path):
    """The figure under which a bench prints one device's largest VCE."""
    return "vce_" + path.replace(".", "_") + "_v"


def largest(figures, paths):
    """The largest VCE of the devices, which the bench must print each and as vce_max_v.

    Raises VceError when a device's figure or vce_max_v is missing, or when
    vce_max_v is not the largest of the devices' figures.
    """
    if not paths:
        raise VceError("no npn13G2 to take a VCE of")
    missing = [figure_name(path) for path in paths if figure_name(path) not in figures]
    if missing:
        raise VceError(f"the run printed no {', '.join(missing)}")
    if LARGEST not in figures:
        raise VceError(f"the run printed no {LARGEST}")
    value = max(figures[figure_name(path)] for path in paths)
    if abs(figures[LARGEST] - value) > 1e-9 * max(1.0, abs(value)):
        raise VceError(f"{LARGEST} = {figures[LARGEST]:g} is not the largest device VCE, {value:g}")
    return value


def check(result, paths):
    """Fail a run of a bench that holds an npn13G2 but lacks its VCE figures; returns the result."""
    if result.failed or not paths:
        return result
    try:
        largest(result.figures, paths)
    except VceError as error:
        result.failed, result.reason, result.figures = True, f"VCE monitor: {error}", {}
    return result
