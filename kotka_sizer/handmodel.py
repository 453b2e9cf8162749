import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from kotka_sizer import ngspice, sweeps
from kotka_sizer.sweeps import Capacitor, Device, Forced, Point

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

LEVELS = (0.2, 0.4, 0.6)  # V, the levels of the supply-rejection bench
BASELINE = 0.2            # V, the level the reference cell is written at
TOP = 0.6                 # V, the top of the input span
STEP_V = 0.4              # full-span write step
HOLD_S = 10e-6
LOAD_F = 10e-12           # bus load a side
SETTLE_BAND = 512         # a read settles to 1/512 of its step
RIPPLE_HZ = 1e6
VREF_FOLLOWERS = 16       # Q6 gates on VREF in the tile
# Mirror gates on VBP besides the diode, as the supply-rejection bench draws
# them: Q7 and Q8 of three data cells and thirteen reference halves. The
# tile has 32.
VBP_GATES = 19

# Q2 hands half of its channel to either side when its gate falls. Q1 hands
# less than half to M, because its other side is the driven write line: the
# pedestal bench's slope with 10 uA followers, where A's travel after the
# write adds nothing, gives 0.24 to 0.27 at the seven corners with PHIFN
# lagging, so that Q1D takes its whole channel from M.
CHANNEL_SPLIT = 0.5
LINE_SPLIT = 0.25

# Vg points from 0 to the rail over which the gate capacitance is integrated.
CHARGE_POINTS = 13

GROUPS = ("mirror", "bias", "select", "well", "phisn", "phifn_inh")

# |VDS| and |VSB| of the followers' gm/ID tables, wide enough for every corner
FOLLOWER_VDS = (0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.2)
Q9_VSB = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7)


class HandModelError(Exception):
    pass


@dataclass
class Result:
    """The hand figures of one corner: scalars by name, and the supply-rejection share of each path."""
    corner: str
    figures: dict = field(default_factory=dict)
    paths: dict = field(default_factory=dict)  # group -> level -> complex share, referred to the input
    notes: dict = field(default_factory=dict)


def device(design, name):
    entry = design["device"][name]
    return Device(entry["model"], float(entry["w"]), float(entry["l"]), int(entry.get("ng", 1)))


def figure(figures, request, name, corner):
    """One figure of a sweep result, or an error that names the corner, the request and the figure."""
    found = figures.get((corner, request))
    if found is None:
        raise HandModelError(f"{corner}: no sweep result for {request}")
    value = found.get(name) if isinstance(found, dict) else getattr(found, name, None)
    if value is None:
        raise HandModelError(f"{corner}: the sweep of {request} has no figure {name}")
    value = float(value)
    if not math.isfinite(value):
        raise HandModelError(f"{corner}: the sweep of {request} gave {name} = {value}")
    return value


def _grid(vdd):
    return [vdd * index / (CHARGE_POINTS - 1) for index in range(CHARGE_POINTS)]


class Requests:
    """The single-device runs of the hand model at one corner, in the rounds that depend on each other."""

    def __init__(self, design, corner):
        self.design = design
        self.corner = corner
        bias = design["bias"]
        self.vlo = float(bias["vlo"])
        # The followers run at the write current while a write slews A, and
        # at the read current in hold and read.
        self.writing = float(bias["follower_ua"]) * 1e-6
        self.ratio = int(bias["read_ratio"])
        self.follower = self.writing / self.ratio
        self.sink = float(bias["sink_ua"]) * 1e-6
        vcas = getattr(corner, "params", {}).get("vbuf")
        if vcas is None:
            raise HandModelError(f"{corner.name}: no vbuf, the rail that VCAS is tied to")
        self.vcas = float(vcas)
        self.q = {name: device(design, name) for name in
                  ("Q1", "Q1D", "Q2", "Q2D", "Q3", "Q4", "Q5", "Q7", "Q9", "Q15", "QSINK")}
        vdd = corner.vdd
        q = self.q

        # ROUND 1: fixed biases, the diodes and the followers at the mirror's current
        self.q1_on = Point(q["Q1"], TOP, vdd, TOP, 0.0)
        self.q2_on = Point(q["Q2"], TOP, vdd, TOP, 0.0)
        self.capacitor = Capacitor(float(design["device"]["C"]["w"]), float(design["device"]["C"]["l"]))
        self.q5_start = {level: Forced(q["Q5"], 0.0, level, self.follower, None) for level in LEVELS}
        self.q5_write_start = {level: Forced(q["Q5"], 0.0, level, self.writing, None) for level in LEVELS}
        # A diode with its bulk on its source is a device whose gate and drain
        # sit at the rail's side and whose source the current sets, so the
        # mirror diodes are Forced requests with the gate on the drain.
        self.vbp_diode = Forced(q["Q7"], 0.0, 0.0, self.follower, None)
        self.vbp_write_diode = Forced(q["Q7"], 0.0, 0.0, self.writing, None)
        # The read branch carries the bus sink's current through the cascode.
        self.cascode = Forced(q["Q15"], vdd, self.vcas, self.sink, 0.0)
        self.vbn_diode = Forced(q["QSINK"], vdd, vdd, self.sink, None)
        self.q2_off = {level: Point(q["Q2"], level, 0.0, self.vlo, 0.0) for level in (BASELINE, TOP)}
        self.q4_off = {level: Point(q["Q4"], level, 0.0, self.vlo, 0.0) for level in (BASELINE, TOP)}
        self.q2d_on = {level: Point(q["Q2D"], level, vdd, level, 0.0) for level in LEVELS}
        self.charge = {(name, level): [Point(q[name], level, gate, level, 0.0) for gate in _grid(vdd)]
                       for name in ("Q1", "Q1D", "Q2", "Q2D") for level in (BASELINE, TOP)}

    def rounds(self):
        return [self.first, self.second, self.third, self.fourth, self.fifth, self.sixth]

    def first(self, get):
        requests = [self.q1_on, self.q2_on, self.capacitor, self.vbp_diode, self.vbn_diode]
        requests += [self.vbp_write_diode, self.cascode] + list(self.q5_write_start.values())
        requests += list(self.q5_start.values()) + list(self.q2_off.values()) + list(self.q4_off.values())
        requests += list(self.q2d_on.values())
        for points in self.charge.values():
            requests += points
        return requests

    # ROUND 2: Q7 at the follower's first level, for the current it really passes
    def second(self, get):
        vdd = self.corner.vdd
        self.vbp = vdd - get(self.vbp_diode, "vs")
        self.vbn = vdd - get(self.vbn_diode, "vs")
        self.q7_start = {level: Point(self.q["Q7"], get(self.q5_start[level], "vs"), self.vbp, vdd, vdd)
                         for level in LEVELS}
        self.vbp_point = Point(self.q["Q7"], self.vbp, self.vbp, vdd, vdd)
        self.vbp_write = vdd - get(self.vbp_write_diode, "vs")
        self.q7_write_start = {level: Point(self.q["Q7"], get(self.q5_write_start[level], "vs"), self.vbp_write, vdd,
                                            vdd) for level in LEVELS}
        return list(self.q7_start.values()) + [self.vbp_point] + list(self.q7_write_start.values())

    # ROUND 3: Q5 at Q7's current, which falls as Q7's drain-source voltage does
    def third(self, get):
        self.q5 = {level: Forced(self.q["Q5"], 0.0, level, abs(get(self.q7_start[level], "id")), None)
                   for level in LEVELS}
        self.q5_write = {level: Forced(self.q["Q5"], 0.0, level, abs(get(self.q7_write_start[level], "id")), None)
                         for level in LEVELS}
        return list(self.q5.values()) + list(self.q5_write.values())

    # ROUND 4: Q7 and Q9 at the follower's level
    def fourth(self, get):
        vdd = self.corner.vdd
        self.q7 = {level: Point(self.q["Q7"], get(self.q5[level], "vs"), self.vbp, vdd, vdd) for level in LEVELS}
        self.q7_write = {level: Point(self.q["Q7"], get(self.q5_write[level], "vs"), self.vbp_write, vdd, vdd)
                         for level in LEVELS}
        # Q9's drain sits at the cascode's source while it is read.
        drain = get(self.cascode, "vs")
        self.q9 = {level: Forced(self.q["Q9"], drain, get(self.q5[level], "vs"), self.sink, 0.0) for level in LEVELS}
        return list(self.q7.values()) + list(self.q9.values()) + list(self.q7_write.values())

    # ROUND 5: the bus sinks at the output levels, and Q9 as it is in a
    # write: with the selects off the sink holds the bus near ground, so Q9
    # is on with its drain at its source and its whole channel on A
    def fifth(self, get):
        self.sinks = {level: Point(self.q["QSINK"], get(self.q9[level], "vs"), self.vbn, 0.0, 0.0)
                      for level in LEVELS}
        self.q9_idle = Point(self.q["Q9"], 0.0, get(self.q5_write[0.4], "vs"), 0.0, 0.0)
        # Q5 in hold, its well on its source, for the gate's share of A
        self.q5_held = {level: Point(self.q["Q5"], 0.0, level, get(self.q5[level], "vs"), get(self.q5[level], "vs"))
                        for level in (BASELINE, TOP)}
        return list(self.sinks.values()) + [self.q9_idle] + list(self.q5_held.values())

    # ROUND 6: Q5 when a full-span write is read, A still rising
    def sixth(self, get):
        rise = follower_rise(self, get)
        self.q5_rising = Point(self.q["Q5"], 0.0, TOP, rise["source"], rise["source"])  # write mode
        return [self.q5_rising]


def approach(current, capacitance, gm, step_v, time_s):
    """Rate of rise of a follower's source and the distance it still has to go, time_s after its gate stepped.

    The follower passes I exp(-u), with u the distance still to go in units
    of I / gm, so the source slews at I / C while far away and closes in with
    C / gm. The equation du/dt = -(gm / C) (1 - exp(-u)) gives
    exp(u) = 1 + (exp(u0) - 1) exp(-t gm / C).
    """
    scale = current / gm
    start = step_v / scale
    # ln(exp(u)) in logs, because u0 runs to thousands for a small current
    term = start - time_s * gm / capacitance + math.log(-math.expm1(-start))
    grown = max(term, 0.0) + math.log1p(math.exp(-abs(term)))
    return current / capacitance * -math.expm1(-grown), scale * grown


def follower_rise(requests, get):
    """A at the instant a full-span write is read, S having stepped from the baseline to the top, in write mode."""
    q5, q7 = requests.q5_write, requests.q7_write
    capacitance = get(q5[TOP], "cgg") + get(q7[TOP], "cgd") + get(requests.q9_idle, "cgg")
    final = get(q5[TOP], "vs")
    rate, left = approach(abs(get(q7[TOP], "id")), capacitance, get(q5[TOP], "gm"),
                          final - get(q5[BASELINE], "vs"),
                          effective_gate_ns(requests.design["timing"]) * 1e-9)
    return {"rate": rate, "source": final - left, "capacitance": capacitance}


def gate_charge(figures, points, corner):
    """Charge that a gate takes from 0 to the rail, the trapezoid over cgg."""
    total = 0.0
    for before, after in zip(points, points[1:]):
        step = after.vg - before.vg
        total += step * (figure(figures, before, "cgg", corner) + figure(figures, after, "cgg", corner)) / 2
    return total


def effective_gate_ns(timing):
    """Time PHIF spends at its top level before the write bench reads S."""
    return float(timing["row_gate_ns"]) - (float(timing["phif_rise_ns"]) + float(timing["phif_fall_ns"])) / 2


def write_figures(tau_s, gate_ns, coupled_v=0.0):
    """Settling of a full-span step in the gate, and the error left with an offset that holds S above the line."""
    constants = gate_ns * 1e-9 / tau_s
    signed = coupled_v - STEP_V * math.exp(-constants)
    return {"write_tau_ns": tau_s * 1e9, "write_constants": constants, "write_settling_mv": 1e3 * STEP_V *
            math.exp(-constants), "write_coupled_mv": 1e3 * coupled_v, "write_signed_mv": 1e3 * signed,
            "write_error_mv": 1e3 * abs(signed)}


def ktc_uv(temp_c, capacitance):
    return 1e6 * math.sqrt(BOLTZMANN * (temp_c + KELVIN) / capacitance)


def droop_mv(leaving_a, capacitance):
    """Change of a node in the hold from the current that leaves it."""
    return -1e3 * leaving_a * HOLD_S / capacitance


def settling_ns(conductance, step_v=0.0, slew_a=None):
    """Slew of the step at the given current, then the time constants to 1/512."""
    slew = LOAD_F * abs(step_v) / slew_a if slew_a else 0.0
    return 1e9 * (slew + math.log(SETTLE_BAND) * LOAD_F / conductance)


def tracking(conductance, capacitance, drive):
    """Ripple of the diode's gate node at 1 MHz per volt on the terminals that drive it."""
    return drive / complex(conductance, 2 * math.pi * RIPPLE_HZ * capacitance)


def rejection_db(share):
    return 20 * math.log10(1 / abs(share))


def compute(design, corner, figures, requests, tables, reference_level=BASELINE):
    """Every hand figure of one corner from the sweep results of its requests' rounds.

    tables holds the gm/ID tables of Q5 and Q9 at the corner. reference_level
    is the level the reference cell is written at, one of LEVELS.
    """
    if reference_level not in LEVELS:
        raise HandModelError(f"the reference level {reference_level} V is not one of {LEVELS}")
    name = corner.name
    vdd = corner.vdd

    def get(request, what):
        return figure(figures, request, what, name)

    result = Result(name)
    out = result.figures

    # WRITE
    # The error is the RC settling, less the current that A's rise couples
    # into S through Q5's gate: a rising write turns Q5 off, Q7 then charges
    # A, and the switches hold S that current's IR drop above the line.
    capacitance = get(requests.capacitor, "c")
    resistance = 1 / get(requests.q1_on, "gds") + 1 / get(requests.q2_on, "gds")
    # Q5's well is on A, so S couples to A by all of Q5's gate but its drain side.
    rise = follower_rise(requests, get)
    coupling = get(requests.q5_rising, "cgg") - get(requests.q5_rising, "cgd")
    coupled = resistance * coupling * rise["rate"]
    out.update(write_figures(resistance * capacitance, effective_gate_ns(design["timing"]), coupled))
    out["capacitance_ff"] = capacitance * 1e15
    out["switch_resistance_kohm"] = resistance / 1e3
    out["follower_node_ff"] = rise["capacitance"] * 1e15
    out["follower_rise_v_per_us"] = rise["rate"] * 1e-6
    out["follower_coupling_ff"] = coupling * 1e15

    # NOISE
    k = float(design["reference"]["k"])
    out["ktc_uv"] = ktc_uv(corner.temp, capacitance)
    out["ktc_pair_uv"] = out["ktc_uv"] * math.sqrt(1 + 1 / k)

    # DROOP
    # Current leaving S: Q2 and Q4 from drain to source, Q5's gate current,
    # less the gate current that Q2D's gate (PHISN high) sends into S. When
    # WMODE falls after the write, A drops by the change of Q5's Vsg from the
    # write current to the read current, and Q5's gate couples that into S.
    for label, level in (("low", BASELINE), ("high", TOP)):
        leaving = (get(requests.q2_off[level], "id") + get(requests.q4_off[level], "id")
                   + get(requests.q5[level], "ig") - get(requests.q2d_on[level], "ig"))
        gate = get(requests.q5_held[level], "cgg") - get(requests.q5_held[level], "cgd")
        drop = get(requests.q5[level], "vs") - get(requests.q5_write[level], "vs")
        shift = gate * drop / (capacitance + gate)
        out[f"leakage_{label}_pa"] = leaving * 1e12
        out[f"mode_shift_{label}_mv"] = 1e3 * shift
        out[f"droop_{label}_mv"] = droop_mv(leaving, capacitance) + 1e3 * shift

    # PEDESTAL PER VOLT
    # A falling gate hands part of its channel to each side and a rising
    # dummy takes its whole channel, so only the change of the gate charge
    # with the level is left: the charge that is common to both levels is the
    # offset.
    def slope(device_name):
        low = gate_charge(figures, requests.charge[(device_name, BASELINE)], name)
        high = gate_charge(figures, requests.charge[(device_name, TOP)], name)
        return (high - low) / (TOP - BASELINE)

    per_volt = (-LINE_SPLIT * slope("Q1") + slope("Q1D") - CHANNEL_SPLIT * slope("Q2") + slope("Q2D")) / capacitance
    out["pedestal_per_v_mv"] = 1e3 * per_volt

    # LEVELS
    source = {level: get(requests.q5[level], "vs") for level in LEVELS}
    vbp = vdd - get(requests.vbp_diode, "vs")
    vbn = vdd - get(requests.vbn_diode, "vs")
    outputs = {level: get(requests.q9[level], "vs") for level in LEVELS}
    out["q5_vsg_top_v"] = source[TOP] - TOP
    out["q7_vds_top_v"] = vdd - source[TOP]
    out["follower_top_v"] = source[TOP]
    out["out_low_v"] = outputs[BASELINE]
    out["out_high_v"] = outputs[TOP]
    sink_gm = get(requests.sinks[BASELINE], "gm")
    out["sink_vdsat_v"] = 2 * requests.sink / sink_gm
    out["sink_margin_v"] = outputs[BASELINE] - out["sink_vdsat_v"]
    out["vbp_v"] = vbp
    out["vbn_v"] = vbn

    # FOLLOWERS
    gm5 = {level: get(requests.q5[level], "gm") for level in LEVELS}
    gds5 = {level: get(requests.q5[level], "gds") for level in LEVELS}
    gm7 = {level: get(requests.q7[level], "gm") for level in LEVELS}
    gmb7 = {level: get(requests.q7[level], "gmb") for level in LEVELS}
    gds7 = {level: get(requests.q7[level], "gds") for level in LEVELS}
    gm9 = {level: get(requests.q9[level], "gm") for level in LEVELS}
    gmb9 = {level: get(requests.q9[level], "gmb") for level in LEVELS}
    gds9 = {level: get(requests.q9[level], "gds") for level in LEVELS}
    gds_sink = {level: get(requests.sinks[level], "gds") for level in LEVELS}
    # The followers' gm from their gm/ID at the current density they run at
    q5, q9 = requests.q["Q5"], requests.q["Q9"]
    current5 = abs(get(requests.q7[TOP], "id"))
    try:
        out["q5_gm_id"] = tables["Q5"].gm_id(current5 / q5.w, source[TOP], 0.0)
        drain = get(requests.cascode, "vs")
        out["q9_gm_id"] = tables["Q9"].gm_id(requests.sink / q9.w, drain - outputs[TOP], outputs[TOP])
        q9_low = tables["Q9"].gm_id(requests.sink / q9.w, drain - outputs[BASELINE], outputs[BASELINE])
    except (KeyError, sweeps.SweepError) as error:
        raise HandModelError(f"{name}: gm/ID table: {error}") from None
    out["gm5_us"] = out["q5_gm_id"] * current5 * 1e6
    out["gm9_us"] = out["q9_gm_id"] * requests.sink * 1e6
    out["gm9_low_us"] = q9_low * requests.sink * 1e6
    out["q9_vgs_top_v"] = source[TOP] - outputs[TOP]

    # PER UNIT OF SIZE
    q1, q2 = requests.q["Q1"], requests.q["Q2"]
    out["q1_ron_kohm_um"] = q1.w / get(requests.q1_on, "gds") / 1e3
    out["q2_ron_kohm_um"] = q2.w / get(requests.q2_on, "gds") / 1e3
    for label, level in (("low", BASELINE), ("high", TOP)):
        out[f"q2_off_{label}_pa_per_um"] = get(requests.q2_off[level], "id") / q2.w * 1e12
    out["q5_gate_pa_per_um2"] = get(requests.q5[TOP], "ig") / (q5.w * q5.l) * 1e12
    for level in LEVELS:
        out[f"q7_gds_{int(round(level * 1000))}mv_us"] = gds7[level] * 1e6

    # READOUT INTO THE BUS LOAD
    node = {level: gm9[level] + gmb9[level] + gds9[level] + gds_sink[level] for level in LEVELS}
    step = outputs[TOP] - outputs[BASELINE]
    out["settle_rise_ns"] = settling_ns(node[TOP])
    out["settle_fall_ns"] = settling_ns(node[BASELINE], step, requests.sink)

    # SUPPLY REJECTION PER PATH
    # Each half's output ripple per volt of ripple on the group's terminals.
    # A ripple injected at A also reaches the half's storage node through
    # Q5's gate, so A moves by 1 / (1 - dA/dS * beta) more, where beta is the
    # gate's share of the node. The reference half is a data cell at the
    # baseline whose node is VREF: k capacitors with sixteen Q6 gates. The
    # difference of the outputs is referred to the input by the end-point
    # gain, as the bench does, because a difference of the two halves'
    # follower gains multiplies the large common ripple of A.
    # VBP follows each group through the diode's conductances and through
    # the gate capacitance of every mirror device to its source and well.
    diode, mirror = requests.vbp_point, requests.q7[BASELINE]

    def bulk(request):
        return get(request, "cgg") - get(request, "cgs") - get(request, "cgd")

    # In read mode the diode is read_ratio Q7s, each at the read current.
    # QMODE's resistance in series with all but one of them is left out.
    ratio = requests.ratio
    diode_conductance = ratio * (get(diode, "gm") + get(diode, "gds"))
    vbp_capacitance = ratio * get(diode, "cgg") + VBP_GATES * get(mirror, "cgg")
    omega = 2 * math.pi * RIPPLE_HZ
    mirror_gate = tracking(diode_conductance, vbp_capacitance, complex(0, omega * VBP_GATES * get(mirror, "cgs")))
    bias_gate = tracking(diode_conductance, vbp_capacitance,
                         ratio * complex(get(diode, "gm") + get(diode, "gmb") + get(diode, "gds"),
                                         omega * get(diode, "cgs")))
    well_gate = tracking(diode_conductance, vbp_capacitance,
                         complex(-ratio * get(diode, "gmb"), omega * (ratio * bulk(diode) + VBP_GATES * bulk(mirror))))
    gain = (outputs[TOP] - outputs[BASELINE]) / (TOP - BASELINE)
    out["gain"] = gain
    # The cascode's source follows its drain by gds over its source's
    # conductance, and Q9's drain hangs on that source.
    cascode = requests.cascode
    cascode_passes = get(cascode, "gds") / (get(cascode, "gm") + get(cascode, "gmb") + get(cascode, "gds"))
    out["cascode_passes"] = cascode_passes
    out["q9_drain_v"] = get(cascode, "vs")

    def half(level, node_capacitance, gates, dummies):
        follower = gm5[level] + gds5[level] + gds7[level]
        follows = gm5[level] / follower
        coupling = gates * get(requests.q5[level], "cgs")
        beta = coupling / (node_capacitance + coupling)
        feedback = 1 / (1 - follows * beta)
        # The bus's 10 pF turns the output's share by a few degrees, and the
        # two halves' shares by different amounts.
        output = complex(node[level], omega * LOAD_F)
        passes = gm9[level] / output
        at_a = {
            "mirror": gm7[level] + gmb7[level] + gds7[level] - gm7[level] * mirror_gate,
            "bias": -gm7[level] * bias_gate,
            "well": -gmb7[level] - gm7[level] * well_gate,
        }
        ripple = {group: passes * feedback * current / follower for group, current in at_a.items()}
        q2d = dummies * (get(requests.q2d_on[level], "cgs") + get(requests.q2d_on[level], "cgd"))
        ripple["phisn"] = passes * feedback * follows * q2d / (node_capacitance + coupling)
        ripple["select"] = gds9[level] / output * cascode_passes
        ripple["phifn_inh"] = 0.0
        return {group: complex(value) for group, value in ripple.items()}

    reference = half(reference_level, k * capacitance, VREF_FOLLOWERS, k)
    for level in LEVELS:
        cell = half(level, capacitance, 1, 1)
        for group in GROUPS:
            result.paths.setdefault(group, {})[level] = (cell[group] - reference[group]) / gain
    for level in LEVELS:
        total = sum(result.paths[group][level] for group in GROUPS)
        out[f"psrr_{int(round(level * 1000))}mv_db"] = rejection_db(total) if total else math.inf
    out["psrr_db"] = min(out[f"psrr_{int(round(level * 1000))}mv_db"] for level in LEVELS)
    return result


def run(design, corners, folder=None, jobs=None, measure=None, reference_level=BASELINE, table=None):
    """The hand model at every corner: three rounds of single-device sweeps, then the figures.

    Each round sends the requests of every corner to every corner, so that a
    round is one deck a corner and the corners run side by side.
    """
    measure = measure or sweeps.measure
    options = {"jobs": jobs}
    if folder is not None:
        options["folder"] = folder
    corners = list(corners)
    requests = {corner.name: Requests(design, corner) for corner in corners}

    def sweep(round_requests):
        union = list(dict.fromkeys(request for entries in round_requests.values() for request in entries))
        return dict(measure(corners, union, **options))

    figures = {}
    for step in range(len(next(iter(requests.values())).rounds())):
        round_requests = {}
        for corner in corners:
            entry = requests[corner.name]

            def get(request, what, corner_name=corner.name):
                return figure(figures, request, what, corner_name)

            round_requests[corner.name] = entry.rounds()[step](get)
        figures.update(sweep(round_requests))

    tables = follower_tables(design, corners, options.get("folder", "build/model"), jobs, table)
    return {corner.name: compute(design, corner, figures, requests[corner.name], tables[corner.name],
                                 reference_level)
            for corner in corners}


def follower_tables(design, corners, folder, jobs=None, table=None):
    """gm/ID tables of Q5 and Q9 at every corner, one finger wide, side by side."""
    table = table or sweeps.gmid_table
    wanted = {"Q5": (0.0,), "Q9": Q9_VSB}

    def one(corner, name):
        entry = device(design, name)
        return table(corner, entry.model, entry.l, FOLLOWER_VDS, wanted[name], folder=folder, jobs=1,
                     w=entry.w / entry.ng)

    with ThreadPoolExecutor(max_workers=jobs or ngspice.workers()) as pool:
        futures = [(corner.name, name, pool.submit(one, corner, name)) for corner in corners for name in wanted]
        found = {}
        for corner_name, name, future in futures:
            try:
                found.setdefault(corner_name, {})[name] = future.result()
            except sweeps.SweepError as error:
                raise HandModelError(f"{corner_name}: gm/ID table of {name}: {error}") from None
    return found
