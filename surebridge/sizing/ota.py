"""Sizing of the two-stage Miller OTA"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import models
from . import gmid, mismatch

ROOT = Path(__file__).resolve().parents[2]
DESIGN_FILE = ROOT / "design" / "ota.toml"
LIMITS_FILE = ROOT / "signoff" / "ota.limits.toml"
COMMAND = "make sizing"

NFET, LVT = "nfet_01v8", "pfet_01v8_lvt"

# bench conditions of the specification
LOAD_C = 5e-12
LOAD_R = 100e3
VCM = 0.9
IBIAS = 1e-6
SLEW_TOP = 1.4
OUTPUT_EXTREMES = (0.4, 1.4)
SLEW_NEED = 0.5e6

# a current unit of the bias mirrors, and its unit fingers
N_UNIT = (1.0, 8.0)
P_UNIT = (0.5, 16.0)
UNIT_CURRENT = 0.25e-6

# the folded cascode turns a common current at its folding nodes into an
# output current by about this fraction, because the output side's cascode
# sees the high impedance of the first-stage output and the mirror side's a
# low one
FOLD_ASYMMETRY = 1 / 3

# worst of 40 Gaussian samples lies about this many sigma out
WORST_OF_40 = 2.5

# Capacitance of each inner node that the devices' intrinsic charge leaves
# out: the wiring from the C lines of the extracted block and the drain and
# source junctions from its diffusion areas at the kit's junction terms, read
# off the layout of this design point (signoff run of the working tree on
# 2026-12-24) and rounded
PARASITIC = {"tn": 0.12e-12, "fa": 0.11e-12, "fb": 0.11e-12, "x": 0.26e-12, "ga": 0.17e-12,
             "gb": 0.17e-12, "o1": 0.09e-12, "cz": 0.075e-12, "out": 0.16e-12}

# the follower's loop is swept over this range, 50 points a decade
LOOP_SWEEP_HZ = (1e2, 1e9)


class SizingError(ValueError):
    """A design point that the tables or the rules cannot carry."""


@dataclass(frozen=True)
class Part:
    """One device of the design as a primitive cell, with its role and current."""
    name: str
    role: str
    generator: str
    params: dict
    current: float = 0.0

    @property
    def device(self):
        return self.params["device"]

    @property
    def width(self):
        return self.params["w"] * self.params["nf"]

    @property
    def length(self):
        return self.params["l"]

    def cell(self):
        """The name the primitive's generator gives this cell."""
        from .. import cells
        return cells.GENERATORS[self.generator](**self.params).name


def fet(name, role, generator, device, w, l, nf, current=0.0, **extra):
    params = {"device": device, "w": w, "l": l, "nf": nf, **extra}
    return Part(name, role, generator, params, current)


@dataclass
class Design:
    """Currents in A, the Miller capacitor as the unit counts of a MIM array
    whose capacitors are joined in parallel, and the nulling resistor in
    string segments."""
    tail_n: float
    tail_p: float
    fold: float
    out: float
    parts: dict
    cc_units: tuple
    cc_unit: tuple
    rz_segments: int
    rz_segment: tuple
    notes: list = field(default_factory=list)

    @property
    def cascode(self):
        """Current in each cascode at 0.9 V, where the n pair carries both tails."""
        return self.fold - (self.tail_n + self.tail_p) / 2

    def part(self, name):
        return self.parts[name]


def design():
    """The design point of the OTA."""
    tail_n, tail_p, fold, out = 1.0e-6, 1.0e-6, 1.5e-6, 8.0e-6
    n_w, n_l = N_UNIT
    p_w, p_l = P_UNIT
    parts = [
        # input pairs and the folding pairs of sources and sinks
        fet("n_pair", "n input pair", "pair", NFET, 5.0, 2.0, 8),
        fet("p_pair", "lvt input pair, n-well on its source", "pair", LVT, 5.0, 2.0, 8),
        fet("sources", "top folding sources", "pair", LVT, 0.75, p_l, 4, fold),
        fet("sinks", "bottom folding sinks, a low-voltage cascode mirror", "pair", NFET, 12.0, 16.0, 8),
        fet("top_cas_a", "top cascode, mirror side", "mos", LVT, 4.0, 2.0, 4, dummies=1),
        fet("top_cas_b", "top cascode, output side", "mos", LVT, 4.0, 2.0, 4, dummies=1),
        fet("bot_cas_a", "bottom cascode, mirror side", "mos", NFET, 2.0, 2.0, 2, dummies=1),
        fet("bot_cas_b", "bottom cascode, output side", "mos", NFET, 2.0, 2.0, 2, dummies=1),
        # tails and the current switch that steers the p tail into the n tail
        fet("tail_n", "n tail", "mos", NFET, n_w, n_l, 4, tail_n, dummies=1),
        fet("tail_cas", "n tail cascode", "mos", NFET, 4.0, 1.0, 4, dummies=1),
        fet("tail_p", "p tail", "mos", LVT, p_w, p_l, 4, tail_p, dummies=1),
        fet("switch", "current switch of the p tail", "mos", LVT, 5.0, 1.0, 32, dummies=1),
        Part("steer", "mirror of the switched p tail into the n tail", "mirror",
             {"device": NFET, "w": n_w, "l": n_l, "nf": 4, "ratios": [1]}, tail_p),
        fet("ref_replica", "replica of an n input finger", "mos", NFET, 5.0, 4.0, 1),
        fet("ref_triode", "triode device under the replica", "mos", NFET, 1.0, 1.0, 1),
        # bias: IBIAS diode, its n legs, the p reference and the cascode biases
        fet("bias_n", "IBIAS diode", "mos", NFET, n_w, n_l, 4, IBIAS, dummies=1),
        fet("feed_vbp", "n leg feeding the p reference", "mos", NFET, n_w, n_l, 1, UNIT_CURRENT, dummies=1),
        fet("feed_vcp", "n leg feeding the top cascode bias", "mos", NFET, n_w, n_l, 1, UNIT_CURRENT, dummies=1),
        fet("bias_p", "p reference diode", "mos", LVT, p_w, p_l, 1, UNIT_CURRENT, dummies=1),
        fet("feed_vcn", "p leg feeding the bottom cascode bias", "mos", LVT, p_w, p_l, 1, UNIT_CURRENT, dummies=1),
        fet("feed_vct", "p leg feeding the tail cascode bias", "mos", LVT, p_w, p_l, 1, UNIT_CURRENT, dummies=1),
        fet("feed_ref", "p leg feeding the switch reference", "mos", LVT, p_w, p_l, 1, UNIT_CURRENT, dummies=1),
        fet("vcp_diode", "top cascode bias diode", "mos", LVT, 4.0, 4.0, 1),
        fet("vcp_triode", "top cascode bias triode device", "mos", LVT, 1.0, 16.0, 1),
        fet("vcn_diode", "bottom cascode bias diode", "mos", NFET, 2.0, 2.0, 1),
        fet("vcn_triode", "bottom cascode bias triode device", "mos", NFET, 1.0, 12.0, 1),
        fet("vct_diode", "tail cascode bias diode", "mos", NFET, 4.0, 1.0, 1),
        fet("vct_triode", "tail cascode bias triode device", "mos", NFET, 1.0, 8.0, 1),
        # second stage
        fet("cs", "second stage", "mos", NFET, 2.5, 0.5, 16, out, dummies=1),
        fet("load", "second stage load", "mos", LVT, 4 * p_w, p_l, 8, out, dummies=1),
    ]
    return Design(tail_n=tail_n, tail_p=tail_p, fold=fold, out=out,
                  parts={part.name: part for part in parts},
                  cc_units=(2, 3), cc_unit=(7.5, 7.5), rz_segments=2, rz_segment=(0.35, 6.0))


# device tables
@dataclass
class Op:
    """A device's operating point: current, gm, gds, the intrinsic Cgg, Cgs,
    Cdd and Cdg (the drain's transcapacitance to the gate, negative in
    saturation), vdsat and gate voltage."""
    current: float
    gm: float
    gds: float
    cgg: float
    vdsat: float
    vgs: float
    gm_id: float
    cgs: float = 0.0
    cdd: float = 0.0
    cdg: float = 0.0


def operating_point(part, corner, current, vsb=0.0):
    """A part's operating point from the tables at its length and current density."""
    table = gmid.load(part.device, corner, 0.3 if vsb >= 0.15 else 0)
    point = table.at_id_w(part.length, current / part.width)
    gm = point.gm_id * current
    return Op(current, gm, gm / point.gm_gds, point.cgg_w * part.width, point.vdsat, point.vgs, point.gm_id,
              abs(point.cgs_w) * part.width, abs(point.cdd_w) * part.width, point.cdg_w * part.width)


def body_factor(part, corner, current):
    """gmb / gm of a device: the shift of its gate voltage at a fixed current
    between the tables at 0 and 0.3 V of source-body bias, per volt."""
    density = current / part.width
    low = gmid.load(part.device, corner, 0).at_id_w(part.length, density).vgs
    high = gmid.load(part.device, corner, 0.3).at_id_w(part.length, density).vgs
    return (high - low) / 0.3


def triode_current(part, corner, vgs, vds):
    """Current of a device at a gate and a drain voltage: the table's
    saturated current at the gate voltage times the square law's share
    1 - (1 - vds / vdsat)^2 below the saturation voltage."""
    point = gmid.load(part.device, corner, 0).at_vgs(part.length, vgs)
    share = 1 - (1 - vds / point.vdsat) ** 2 if vds < point.vdsat else 1.0
    return point.id_w * part.width * share


def bias_drop(diode, triode, corner, leg):
    """Drop across the triode device of a cascode bias, whose gate rides on
    the diode stacked over it: found by bisection where the triode device
    carries the leg's current. The diode's source sits the drop off its
    body."""
    low, high = 0.0, corner.vdd / 2
    for _ in range(60):
        drop = (low + high) / 2
        gate = drop + gate_voltage(diode, corner, leg, vsb=drop)
        if triode_current(triode, corner, gate, drop) < leg:
            low = drop
        else:
            high = drop
    return (low + high) / 2


def tail_drop(design, corner):
    """Drain voltage of the n tail and the steering mirror's output, under
    the tail cascode: the tail bias's drop and diode, less the cascode's
    gate voltage at both tails."""
    leg = design.part("feed_vct").current
    drop = bias_drop(design.part("vct_diode"), design.part("vct_triode"), corner, leg)
    diode = gate_voltage(design.part("vct_diode"), corner, leg, vsb=drop)
    return drop + diode - gate_voltage(design.part("tail_cas"), corner, design.tail_n + design.tail_p, vsb=drop)


def source_drop(design, corner):
    """Voltage across the folding sources, set by the top cascode's bias: the
    triode device's drop and the bias diode's gate voltage, less the
    cascode's own. The cascode's source sits about this drop below its
    n-well on VDD, so it takes the body effect as the diode does."""
    leg = design.part("feed_vcp").current
    drop = bias_drop(design.part("vcp_diode"), design.part("vcp_triode"), corner, leg)
    diode = gate_voltage(design.part("vcp_diode"), corner, leg, vsb=drop)
    return drop + diode - gate_voltage(design.part("top_cas_b"), corner, design.cascode, vsb=0.3)


def inversion(part, corner, current):
    """Inversion coefficient and slope factor of a device at a current, from
    its table's gm/ID in saturation: gm/ID n Ut = 2 / (1 + sqrt(1 + 4 IC)),
    with n = 1 + gmb/gm."""
    slope = 1 + body_factor(part, corner, current)
    ut = gmid.thermal_voltage(corner.temp)
    ratio = 2 / (operating_point(part, corner, current).gm_id * slope * ut) - 1
    return max(ratio ** 2 - 1, 0.0) / 4, slope, ut


def pinch(coefficient):
    """ln^2(1 + e^(x/2)) of the EKV model, and its derivative."""
    soft = math.log1p(math.exp(coefficient / 2))
    return soft ** 2, soft / (1 + math.exp(-coefficient / 2))


def drain_share(part, corner, current, vds, reference):
    """The share of its saturated current that a device carries at a low
    drain voltage, and its output conductance there. The EKV model's
    reverse current takes the first part, from the inversion coefficient
    at the current; channel-length modulation the rest, over the drop
    from the drain voltage of the diode that it mirrors (reference)."""
    coefficient, slope, ut = inversion(part, corner, current)
    forward = 2 * math.log(math.expm1(math.sqrt(coefficient)))
    reverse, derivative = pinch(forward - vds / ut)
    point = operating_point(part, corner, current)
    modulation = point.gds / current * max(reference - vds, 0.0)
    share = (1 - reverse / coefficient) * (1 - modulation)
    return share, current / coefficient * derivative / ut + point.gds


def operating_currents(design, corner):
    """The n pair's current a side, the cascodes' and the folding sources'
    at 0.9 V, where the tails and the sources lose the share that their low
    drain voltages take: the n tail and the steering mirror sit under the
    tail cascode, the sources under the top cascodes."""
    reference = gate_voltage(design.part("bias_n"), corner, design.part("bias_n").current)
    tail, _ = drain_share(design.part("tail_n"), corner, design.tail_n, tail_drop(design, corner), reference)
    reference = gate_voltage(design.part("bias_p"), corner, design.part("bias_p").current)
    source, _ = drain_share(design.part("sources"), corner, design.fold, source_drop(design, corner), reference)
    half = (design.tail_n + design.tail_p) / 2 * tail
    fold = design.fold * source
    return half, fold - half, fold


def source_conductance(design, corner, source):
    """Output conductance of one folding source at the drop that the top
    cascode's bias leaves it."""
    reference = gate_voltage(design.part("bias_p"), corner, design.part("bias_p").current)
    return drain_share(design.part("sources"), corner, design.fold, source_drop(design, corner), reference)[1]


def gate_voltage(part, corner, current, vsb=0.0):
    """A part's gate-source voltage at a current, carried below the table's
    least current density along the weak-inversion slope of its first point;
    from the 0.3 V table where its source sits 0.15 V or more off its body."""
    table = gmid.load(part.device, corner, 0.3 if vsb >= 0.15 else 0)
    density = current / part.width
    least = table.at_vgs(part.length, table.vgs_range(part.length)[0])
    if density >= least.id_w:
        return table.at_id_w(part.length, density).vgs
    return least.vgs + math.log(density / least.id_w) / least.gm_id


def parallel(*resistances):
    return 1 / sum(1 / r for r in resistances)


def mim_capacitance(design, corner):
    """The Miller capacitor: MIM units at the kit's 2 fF/um2 with 0.15 um of
    growth, times the corner's capacitance factor."""
    w, l = design.cc_unit
    factor = {"high": 1.14, "low": 0.86, None: 1.0}[corner.cap]
    return sum(design.cc_units) * 2e-15 * (w + 0.15) * (l + 0.15) * factor


def nulling_resistance(design, corner):
    """The nulling resistor: res_xhigh_po at 2 kOhm/sq over the drawn segments,
    times the corner's resistance factor."""
    w, l = design.rz_segment
    factor = {"high": 1.2, "low": 0.8, None: 1.0}[corner.res]
    return design.rz_segments * 2000 * l / w * factor


def stage_points(design, corner):
    """Operating points of the folding sources, the output side's cascodes,
    the sinks, and the second stage's device and load."""
    return (operating_point(design.part("sources"), corner, design.fold),
            operating_point(design.part("top_cas_b"), corner, design.cascode),
            operating_point(design.part("bot_cas_b"), corner, design.cascode),
            operating_point(design.part("sinks"), corner, design.cascode),
            operating_point(design.part("cs"), corner, design.out),
            operating_point(design.part("load"), corner, design.out))


# predictions
def predict(design, corner):
    """Every row's predicted figure at one corner, with the quantities behind them."""
    half = (design.tail_n + design.tail_p) / 2
    n_in = operating_point(design.part("n_pair"), corner, half, vsb=0.3)
    n_in_low = operating_point(design.part("n_pair"), corner, half, vsb=0.0)
    source, top_cas, bot_cas, sink, cs, load = stage_points(design, corner)
    tail = operating_point(design.part("tail_n"), corner, design.tail_n + design.tail_p)
    tail_cas = operating_point(design.part("tail_cas"), corner, design.tail_n + design.tail_p)
    cc = mim_capacitance(design, corner)
    rz = nulling_resistance(design, corner)

    # gain: cascoded first stage into the second stage's own load and the bench's
    gm1 = n_in.gm
    up = top_cas.gm / top_cas.gds * parallel(1 / source.gds, 1 / n_in.gds)
    down = bot_cas.gm / bot_cas.gds / sink.gds
    r1 = parallel(up, down)
    a2 = cs.gm * parallel(1 / cs.gds, 1 / load.gds, LOAD_R)
    gain = gm1 * r1 * a2

    # gbw and phase: Miller pole, second-stage pole, nulling zero, mirror doublet
    c1 = cs.cgg + bot_cas.cgg / 2
    p2 = second_pole(cs.gm, cc, c1, LOAD_C)
    zero = 1 / (2 * math.pi * cc * (rz - 1 / cs.gm)) if rz > 1 / cs.gm else math.inf
    mirror_pole = sink.gm / (2 * math.pi * 2 * sink.cgg)
    p1 = 1 / (2 * math.pi * r1 * cc * a2)
    loop_db, gbw, phase = follower_loop(design, corner)

    # common-mode and supply rejection, nominal: common currents at the folding nodes
    g_tail = tail.gds * tail_cas.gds / tail_cas.gm
    cmrr = 20 * math.log10(2 * gm1 / (FOLD_ASYMMETRY * (g_tail / 2 + n_in.gds * g_tail / gm1)))
    # the cascode bias follows VDD, so a source's drain-source voltage moves
    # only by the top cascode's own share of a supply step
    psrr = 20 * math.log10(2 * gm1 / (FOLD_ASYMMETRY * 2 * source.gds * top_cas.gds / top_cas.gm))

    # offset: every load's current mismatch over gm1, and the pair's own
    shares = offset_shares(design, corner, n_in, source, sink, top_cas, bot_cas)
    sigma = math.sqrt(sum(share ** 2 for share in shares.values()))

    # common-mode rejection over mismatch: gm1 moves with the common mode
    # through the n pair's body effect, and with it each load's share
    body = abs(n_in.gm_id - n_in_low.gm_id) / n_in.gm_id / 0.3
    load_sigma = math.sqrt(sum(share ** 2 for name, share in shares.items() if name != "n_pair"))
    cm_slope = body * load_sigma
    cmrr_mismatch = -20 * math.log10(WORST_OF_40 * cm_slope) if cm_slope else math.inf

    # supply current, and slew between 10 % and 90 % of the step from 0.4 V
    # to 1.4 V: the first stage's tails into Cc, or the load's current less
    # the bench resistor's into the load and Cc
    idd = supply_current(design)
    slew_first = (design.tail_n + design.tail_p) / cc
    slew_second = rising_slew(design.out, LOAD_C + cc)
    slew = min(slew_first, slew_second)

    rows = {
        "dc_gain": 20 * math.log10(gain), "gbw": gbw / 1e6, "phase_margin": phase,
        "cmrr": min(cmrr, cmrr_mismatch), "psrr": psrr, "offset": 3 * sigma * 1e6,
        "supply_current": idd * 1e6, "slew": slew / 1e6,
        "swing": follower_range(design, corner)["range"],
        # two followers a bridge's Ud apart: each one's gain error, and the
        # change of the offset between the two common modes
        "bridge": 100 * (1 / gain + 10 ** (-cmrr / 20)),
    }
    detail = {
        "gm1_us": gm1 * 1e6, "a1_db": 20 * math.log10(gm1 * r1), "a2_db": 20 * math.log10(a2),
        "p1_hz": p1, "p2_mhz": p2 / 1e6, "zero_mhz": zero / 1e6, "mirror_pole_mhz": mirror_pole / 1e6,
        "loop_db": loop_db,
        "cc_pf": cc * 1e12, "rz_kohm": rz / 1e3, "cmrr_nominal_db": cmrr,
        "cmrr_mismatch_db": cmrr_mismatch, "cm_slope_uv_per_v": cm_slope * 1e6,
        "body_per_v": body, "offset_sigma_uv": sigma * 1e6,
        "shares_uv": {name: share * 1e6 for name, share in shares.items()},
        "slew_first": slew_first / 1e6, "slew_second": slew_second / 1e6,
        "loop": {"r1": r1, "a2": a2, "p1": p1, "p2": p2, "zero": zero, "mirror_pole": mirror_pole},
    }
    return rows, detail


# the follower's loop, node by node
NODES = ("tn", "fa", "fb", "x", "ga", "gb", "o1", "cz", "out")


@dataclass
class Loop:
    """Small-signal values of the follower's loop at one corner: each
    device's operating point, the Miller capacitor and the nulling
    resistor, and each node's capacitance to ground."""
    pair: Op
    pair_body: float
    top_cas: Op
    bot_cas: Op
    top_body: float
    bot_body: float
    sink: Op
    source_g: float
    cs: Op
    load: Op
    cc: float
    rz: float
    caps: dict


def loop_values(design, corner):
    """The follower's small-signal values at 0.9 V, where the n pair carries
    both tails, at the currents that the tails and sources really carry."""
    half, cascode, fold = operating_currents(design, corner)
    pair = operating_point(design.part("n_pair"), corner, half, vsb=0.3)
    source = operating_point(design.part("sources"), corner, fold)
    top_cas = operating_point(design.part("top_cas_b"), corner, cascode)
    bot_cas = operating_point(design.part("bot_cas_b"), corner, cascode)
    sink = operating_point(design.part("sinks"), corner, cascode)
    cs = operating_point(design.part("cs"), corner, design.out)
    load = operating_point(design.part("load"), corner, design.out)
    caps = {
        "tn": PARASITIC["tn"],
        "fa": PARASITIC["fa"] + top_cas.cgs + pair.cdd + source.cdd,
        "fb": PARASITIC["fb"] + top_cas.cgs + pair.cdd + source.cdd,
        "x": PARASITIC["x"] + 2 * sink.cgg + top_cas.cdd + bot_cas.cdd,
        "ga": PARASITIC["ga"] + sink.cdd + bot_cas.cgs,
        "gb": PARASITIC["gb"] + sink.cdd + bot_cas.cgs,
        "o1": PARASITIC["o1"] + cs.cgg + top_cas.cdd + bot_cas.cdd,
        "cz": PARASITIC["cz"],
        "out": PARASITIC["out"] + LOAD_C + cs.cdd + load.cdd,
    }
    return Loop(pair, body_factor(design.part("n_pair"), corner, half), top_cas, bot_cas,
                body_factor(design.part("top_cas_b"), corner, cascode),
                body_factor(design.part("bot_cas_b"), corner, cascode), sink,
                source_conductance(design, corner, source), cs, load, mim_capacitance(design, corner),
                nulling_resistance(design, corner), caps)


def loop_gain(values, frequency):
    """The follower's loop gain at one frequency, broken at INN with INP
    held: -v(OUT) / v(INN) of the nodal equations.

    The n pair splits the input between its two halves through the tail
    node, whose own capacitance and the pair's body effect hold it below
    half the input. The INP half folds through the output side's cascode
    straight into the first stage's output; the INN half folds into the
    mirror's diode node and returns through the sinks. A long device's
    drain answers its gate late: its transcapacitance Cdg takes current
    against gm, a right-half-plane zero at gm / |Cdg|, which is what turns
    the slow mirror's rest against the direct half near the crossing.
    """
    index = {node: number for number, node in enumerate(NODES)}
    matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)
    drive = np.zeros(len(NODES), dtype=complex)
    s = 2j * math.pi * frequency

    def admittance(a, b, value):
        for node in (a, b):
            if node is not None:
                matrix[index[node], index[node]] += value
        if a is not None and b is not None:
            matrix[index[a], index[b]] -= value
            matrix[index[b], index[a]] -= value

    def transconductance(out_of, into, control, value):
        # value * v(control) leaves node out_of and enters node into
        for node, sign in ((out_of, 1), (into, -1)):
            if node is not None and control is not None:
                matrix[index[node], index[control]] += sign * value

    for node, capacitance in values.caps.items():
        admittance(node, None, s * capacitance)

    # n pair: INN (driven, 1 V) on the fa half, INP (held) on the fb half
    pair = values.pair
    through = pair.gm + s * pair.cdg
    for drain, gate in (("fa", 1.0), ("fb", 0.0)):
        transconductance(drain, "tn", "tn", -(through + pair.gm * values.pair_body))
        drive[index[drain]] -= through * gate
        drive[index["tn"]] += through * gate
        admittance(drain, "tn", pair.gds)
        admittance("tn", None, s * pair.cgs)
        drive[index["tn"]] += s * pair.cgs * gate

    # folding sources and top cascodes, gates held, bodies on VDD
    for fold, drain in (("fa", "x"), ("fb", "o1")):
        admittance(fold, None, values.source_g)
        transconductance(fold, drain, fold, values.top_cas.gm * (1 + values.top_body))
        admittance(fold, drain, values.top_cas.gds)

    # bottom cascodes, gates held, bodies on VSS, and the sinks on the diode node x
    for drain, source in (("x", "ga"), ("o1", "gb")):
        transconductance(drain, source, source, -values.bot_cas.gm * (1 + values.bot_body))
        admittance(drain, source, values.bot_cas.gds)
        transconductance(source, None, "x", values.sink.gm + s * values.sink.cdg)
        admittance(source, None, values.sink.gds)

    # second stage with the bench's load, the nulling resistor and the Miller capacitor
    transconductance("out", None, "o1", values.cs.gm + s * values.cs.cdg)
    admittance("out", None, values.cs.gds + values.load.gds + 1 / LOAD_R)
    admittance("o1", "cz", 1 / values.rz)
    admittance("cz", "out", s * values.cc)

    voltages = np.linalg.solve(matrix, drive)
    return -voltages[index["out"]]


def follower_loop(design, corner):
    """DC loop gain in dB, unity-gain frequency in Hz and phase margin in
    degrees of the follower's loop, on a sweep of 50 points a decade
    interpolated in log f, from the first fall through 0 dB."""
    values = loop_values(design, corner)
    low, high = LOOP_SWEEP_HZ
    frequencies = np.logspace(math.log10(low), math.log10(high), int(50 * math.log10(high / low)) + 1)
    loop = np.array([loop_gain(values, frequency) for frequency in frequencies])
    gain = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) >= 90:
        raise SizingError(f"the loop's phase at {low:g} Hz is {phase[0]:.1f} deg: the loop is not negative")
    falls = np.nonzero((gain[:-1] >= 0) & (gain[1:] < 0))[0]
    if not len(falls):
        raise SizingError(f"the loop gain never falls through 0 dB up to {high:g} Hz")
    k = falls[0]
    fraction = gain[k] / (gain[k] - gain[k + 1])
    unity = math.exp(math.log(frequencies[k]) + fraction * math.log(frequencies[k + 1] / frequencies[k]))
    margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])
    return float(gain[0]), unity, float(margin)


def second_pole(gm2, cc, c1, cl):
    """The second pole in Hz of a Miller-compensated pair of stages: gm2 over
    the load, the Miller capacitor and the first stage's output capacitance
    in series and parallel; gm2 / (2 pi CL) when c1 is small against cc."""
    return gm2 * cc / (cl * cc + cl * c1 + cc * c1) / (2 * math.pi)


def rising_slew(current, capacitance, low=0.4, high=SLEW_TOP):
    """Slew in V/s between 10 % and 90 % of a step from low to high of an
    output whose source current is fixed and which the bench's resistor
    pulls towards VCM: the capacitance charges by the current less the
    resistor's, so the rate falls as the output rises. It is current /
    capacitance when the resistor's current is small against it, and zero
    when the current cannot hold the 90 % level."""
    start, end = low + 0.1 * (high - low), high - 0.1 * (high - low)
    pull = lambda v: (v - VCM) / LOAD_R
    if current <= pull(end):
        return 0.0
    charge_time = capacitance * LOAD_R * math.log((current - pull(start)) / (current - pull(end)))
    return (end - start) / charge_time


def response(frequency, gain, p1, p2, zero, mirror_pole):
    """The open-loop gain at a frequency: a Miller pole, a second-stage
    pole, the nulling zero, and the mirror's half of the first stage's
    current, which falls away above the mirror pole."""
    s = 2j * math.pi * frequency
    mirror = (1 + 1 / (1 + s / (2 * math.pi * mirror_pole))) / 2
    lead = 1 + s / (2 * math.pi * zero) if math.isfinite(zero) else 1
    return gain * mirror * lead / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def crossing(gain, p1, p2, zero, mirror_pole):
    """Unity-gain frequency in Hz and phase margin in degrees of response,
    found on a logarithmic sweep and refined by bisection."""
    frequencies = [10 ** (k / 50) for k in range(0, 501)]
    previous = frequencies[0]
    for frequency in frequencies:
        if abs(response(frequency, gain, p1, p2, zero, mirror_pole)) < 1:
            low, high = previous, frequency
            break
        previous = frequency
    else:
        raise SizingError("the open-loop gain stays above 1 up to 10 GHz")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(response(middle, gain, p1, p2, zero, mirror_pole)) >= 1:
            low = middle
        else:
            high = middle
    phase = math.degrees(math.atan2(response(low, gain, p1, p2, zero, mirror_pole).imag,
                                    response(low, gain, p1, p2, zero, mirror_pole).real))
    return low, 180 + phase


def offset_shares(design, corner, n_in, source, sink, top_cas, bot_cas):
    """Each device's share of the input offset sigma in V: its threshold
    sigma from the kit's mismatch terms, times its gm over gm1 (once for a
    pair, whose two halves each draw). A folding source below its saturation
    voltage draws the square law's share of its gm, vsd / vdsat, and passes
    a cascode's threshold on through its triode conductance."""
    gm1 = n_in.gm
    drop = source_drop(design, corner)
    below = {"top_cas": source_conductance(design, corner, source), "bot_cas": sink.gds}
    shares = {}
    for name, op in (("n_pair", n_in), ("sources", source), ("sinks", sink)):
        part = design.part(name)
        sigma = mismatch.device_sigma(part.device, part.params["w"], part.length, part.params["nf"]).vt
        gm = op.gm * min(1.0, drop / op.vdsat) if name == "sources" else op.gm
        shares[name] = math.sqrt(2) * sigma * (gm / gm1 if name != "n_pair" else 1)
    for name in ("top_cas", "bot_cas"):
        part = design.part(name + "_b")
        sigma = mismatch.device_sigma(part.device, part.params["w"], part.length, part.params["nf"]).vt
        # a cascode's threshold moves its source, and with it the current of
        # the device below it through that device's output conductance
        shares[name] = math.sqrt(2) * sigma * below[name] / gm1
    return shares


def budget(design):
    """Current from VDD branch by branch, in A, with the bias current excluded.
    The n legs' currents are drawn through the p diode and legs, except the
    vcp feed, whose diode hangs from VDD."""
    branches = {"folding sources": 2 * design.fold, "p tail": design.tail_p, "output stage": design.out}
    for name in ("bias_p", "feed_vcn", "feed_vct", "feed_ref", "feed_vcp"):
        branches[design.part(name).role] = design.part(name).current
    return branches


def output_need(design, corner):
    """The output stage's least current: the bench resistor's at 1.4 V and
    the load and Miller capacitors slewed at 0.5 V/us."""
    return (SLEW_TOP - VCM) / LOAD_R + (LOAD_C + mim_capacitance(design, corner)) * SLEW_NEED


# parts whose offset study alters one side only, and the part of the same
# size that draws the other side's mismatch
SIDES = {"n_pair": "n_pair", "p_pair": "p_pair", "sources": "sources", "sinks": "sinks",
         "top_cas_a": "top_cas_b", "bot_cas_a": "bot_cas_b", "cs": None, "load": None}


def simulated_shares(design, sensitivities):
    """Each part's share of the offset sigma in V from the offset study's
    sensitivities (V of offset per V of threshold on one side): the
    sensitivity times the threshold sigma of that side from the kit's
    mismatch terms, and times sqrt(2) where a second side of the same size
    draws its own mismatch against it."""
    shares = {}
    for name, partner in SIDES.items():
        if name not in sensitivities:
            raise SizingError(f"the offset study gave no sensitivity for {name}")
        part = design.part(name)
        side = mismatch.device_sigma(part.device, part.params["w"], part.length, part.params["nf"]).vt
        shares[name] = abs(sensitivities[name]) * side * (math.sqrt(2) if partner else 1)
    return shares


def read_sensitivities(path):
    """The offset study's sensitivities from its run log, in V per V."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^dvos_(\w+)_uv_per_mv\s*=\s*(\S+)\s*$", line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SizingError(f"{path}: {line.strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise SizingError(f"{path}: {line.strip()!r} is not finite")
            found[match.group(1)] = value / 1e3
    missing = sorted(set(SIDES) - set(found))
    if missing:
        raise SizingError(f"{path}: no sensitivity for {', '.join(missing)}")
    return found


def part_currents(design):
    """Each part's drain current in A at 0.9 V common mode, a side for a
    pair, where the switch has handed the p tail to the n pair."""
    both = design.tail_n + design.tail_p
    currents = {"n_pair": both / 2, "p_pair": 0.0, "sources": design.fold, "sinks": design.cascode,
                "top_cas_a": design.cascode, "top_cas_b": design.cascode, "bot_cas_a": design.cascode,
                "bot_cas_b": design.cascode, "tail_n": design.tail_n, "tail_cas": both, "tail_p": design.tail_p,
                "switch": design.tail_p, "steer": design.tail_p}
    for part in design.parts.values():
        currents.setdefault(part.name, part.current or UNIT_CURRENT)
    return currents


def design_table(design, corner):
    """Rows of the design point: part, cell, W/L a finger, fingers, current and gm/ID."""
    rows = []
    for name, current in part_currents(design).items():
        part = design.part(name)
        # the triode devices sit far from the tables' drain voltage
        saturated = current and not name.endswith("_triode")
        gm_id = operating_point(part, corner, current, vsb=0.3 if name == "n_pair" else 0).gm_id if saturated else None
        rows.append((name, part.cell(), f"{part.params['w']:g}/{part.length:g}", part.params["nf"], current, gm_id))
    return rows


def supply_current(design):
    """Current from VDD with the bias current excluded."""
    return sum(budget(design).values())


def follower_range(design, corner):
    """The input range of a unity-gain follower: the p pair works down to
    VSS and the n pair up to VDD, so the output stage's own headroom sets
    both ends, and the hand-over between the pairs must leave no gap."""
    cs = operating_point(design.part("cs"), corner, design.out)
    load = operating_point(design.part("load"), corner, design.out)
    low = cs.vdsat + 0.05
    high = corner.vdd - load.vdsat - 0.05
    return {"low": low, "high": high, "range": high - low}


def input_range(design, corner):
    """gm1, GBW and phase margin over the follower's input range, region by
    region: the p pair alone below the n pair's least common mode, both
    pairs on their own tails up to the switch's hand-over, and the n pair
    on both tails above it. A region that the boundaries leave empty is
    printed as such, since neither pair then carries its whole tail."""
    loop = predict(design, corner)[1]["loop"]
    n_both = operating_point(design.part("n_pair"), corner, (design.tail_n + design.tail_p) / 2, vsb=0.3)
    n_own = operating_point(design.part("n_pair"), corner, design.tail_n / 2, vsb=0.3)
    p_own = operating_point(design.part("p_pair"), corner, design.tail_p / 2)
    edges = handover(design, corner)
    limits = follower_range(design, corner)
    regions = [
        ("p pair alone", limits["low"], edges["n_pair_least_v"], p_own.gm),
        ("both pairs", edges["n_pair_least_v"], edges["handover_v"], n_own.gm + p_own.gm),
        ("n pair on both tails", edges["handover_v"], limits["high"], n_both.gm),
    ]
    found = []
    for label, low, high, gm1 in regions:
        if high <= low:
            found.append({"region": label, "low": low, "high": high, "empty": True})
            continue
        gbw, phase = crossing(gm1 * loop["r1"] * loop["a2"], loop["p1"], loop["p2"], loop["zero"],
                              loop["mirror_pole"])
        found.append({"region": label, "low": low, "high": high, "empty": False, "gm1_us": gm1 * 1e6,
                      "gbw_mhz": gbw / 1e6, "pm_deg": phase})
    return found


def handover(design, corner):
    """The common mode where the switch takes the p tail: the replica's gate
    voltage, an n input finger over a triode device."""
    replica = operating_point(design.part("ref_replica"), corner, UNIT_CURRENT, vsb=0.3)
    n_in = operating_point(design.part("n_pair"), corner, (design.tail_n + design.tail_p) / 2, vsb=0.3)
    # the n pair needs its gate voltage and its tail's saturation above VSS
    tail = operating_point(design.part("tail_n"), corner, design.tail_n + design.tail_p)
    tail_cas = operating_point(design.part("tail_cas"), corner, design.tail_n + design.tail_p)
    n_least = n_in.vgs + tail.vdsat + tail_cas.vdsat

    # the switch takes half the p tail where its gate-source voltage at half
    # the tail equals the pair's at a quarter a side, less the gap of vsw to
    # the common mode; the triode device under the replica adds about 50 mV
    vsw = replica.vgs + 0.05
    switch = gate_voltage(design.part("switch"), corner, design.tail_p / 2)
    pair = gate_voltage(design.part("p_pair"), corner, design.tail_p / 4)
    return {"switch_ref_v": vsw, "n_pair_least_v": n_least, "handover_v": vsw + switch - pair}


def headroom(design, corner):
    """Each stack's room at both output extremes: the voltage left over the
    saturation voltages of its devices."""
    source, top_cas, bot_cas, sink, cs, load = stage_points(design, corner)
    first_out = cs.vgs
    rows = {}
    rows["first stage, top stack (source, cascode) to its output"] = \
        corner.vdd - first_out - source.vdsat - top_cas.vdsat
    rows["first stage, bottom stack (sink, cascode) under its output"] = first_out - sink.vdsat - bot_cas.vdsat
    # the output extremes of the slew step and of a 1 V swing about 0.9 V
    for output in OUTPUT_EXTREMES:
        rows[f"second stage at an output of {output:.2f} V, load"] = corner.vdd - output - load.vdsat
        rows[f"second stage at an output of {output:.2f} V, common source"] = output - cs.vdsat
    return rows


# limits
def limits(path=LIMITS_FILE):
    """Rows of the specification: name, figure, min, max, unit."""
    data = tomllib.loads(Path(path).read_text())
    return [(row["name"], row.get("min"), row.get("max"), row.get("unit", ""), row.get("stretch", False))
            for row in data["spec"]]


def margin(value, low, high):
    """Distance inside the nearer limit; negative for a miss."""
    found = []
    if low is not None:
        found.append(value - low)
    if high is not None:
        found.append(high - value)
    return min(found)


def worst(values):
    """The corner and value of the least margin: (corner, value, margin)."""
    return min(values, key=lambda item: item[2])


def report(design, corners=models.CI_CORNERS):
    """Every row at every corner, with its margin, and the studies."""
    lines = []
    predictions = {corner.name: predict(design, corner) for corner in corners}
    lines.append(f"{'row':18s}" + "".join(f"{corner.name:>22s}" for corner in corners) + "   worst")
    misses = []
    for name, low, high, unit, stretch in limits():
        if name not in predictions[corners[0].name][0]:
            continue
        cells, margins = [], []
        for corner in corners:
            value = predictions[corner.name][0][name]
            room = margin(value, low, high)
            margins.append((corner.name, value, room))
            cells.append(f"{value:10.3g} {unit:5s}({room:+.3g})")
        where, value, room = worst(margins)
        verdict = "met" if room >= 0 else ("missed (stretch)" if stretch else "MISSED")
        if room < 0 and not stretch:
            misses.append(name)
        lines.append(f"{name:18s}" + "".join(f"{cell:>22s}" for cell in cells) + f"   {where} {verdict}")
    lines.append("")
    lines.append(f"design point at {corners[0].name}: part, cell, W/L of a finger in um, fingers (a side for a "
                 "pair), current in uA (a side), gm/ID in 1/V")
    for name, cell, size, fingers, current, gm_id in design_table(design, corners[0]):
        lines.append(f"  {name:12s} {cell:36s} {size:8s} {fingers:3d} {current * 1e6:6.2f} "
                     + (f"{gm_id:6.1f}" if gm_id else "     -"))
    lines.append("")
    lines.append("supply current, branch by branch: " +
                 ", ".join(f"{name} {current * 1e6:.2f} uA" for name, current in budget(design).items()) +
                 f"; {supply_current(design) * 1e6:.2f} uA in all")
    for corner in corners:
        lines.append(f"{corner.name}: output stage {design.out * 1e6:.2f} uA against the "
                     f"{output_need(design, corner) * 1e6:.2f} uA that 1.4 V into the bench and 0.5 V/us need")
    for corner in corners:
        rows, detail = predictions[corner.name]
        lines.append("")
        lines.append(f"{corner.name}: " + ", ".join(f"{key} {value:.3g}" for key, value in detail.items()
                                                     if not isinstance(value, dict)))
        lines.append(f"{corner.name}: offset shares, uV sigma: " +
                     ", ".join(f"{key} {value:.0f}" for key, value in detail["shares_uv"].items()))
        extent = follower_range(design, corner)
        lines.append(f"{corner.name}: follower range {extent['low']:.3f} to {extent['high']:.3f} V "
                     f"({extent['range']:.3f} V)")
        edges = handover(design, corner)
        lines.append(f"{corner.name}: switch reference {edges['switch_ref_v']:.3f} V, hand-over at "
                     f"{edges['handover_v']:.3f} V, n pair on above {edges['n_pair_least_v']:.3f} V")
        for region in input_range(design, corner):
            span = f"{region['low']:.2f} to {region['high']:.2f} V"
            if region["empty"]:
                lines.append(f"{corner.name}: input range, {region['region']}: empty ({span})")
            else:
                lines.append(f"{corner.name}: input range, {region['region']}, {span}: gm1 {region['gm1_us']:.1f} uS, "
                             f"gbw {region['gbw_mhz']:.2f} MHz, phase margin {region['pm_deg']:.1f} deg")
        for label, room in headroom(design, corner).items():
            lines.append(f"{corner.name}: headroom {label}: {room:.3f} V")
    return lines, misses


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, float):
        return f"{value:g}" if "e" not in f"{value:g}" else repr(value)
    return str(value)


def inline(table):
    return "{ " + ", ".join(f"{key} = {toml_value(value)}" for key, value in table.items()) + " }"


def miller_cell(design):
    w, l = design.cc_unit
    return {"generator": "mim", "params": {"w": w, "l": l, "counts": list(design.cc_units)}}


def nulling_cell(design):
    w, l = design.rz_segment
    return {"generator": "rstring", "params": {"w": w, "l": l, "segments": [design.rz_segments]}}


def cells_of(design):
    """Every primitive cell the design names: (name, generator, params), each once."""
    from .. import cells
    found = {}
    entries = [(part.generator, part.params) for part in design.parts.values()]
    entries += [(extra["generator"], extra["params"]) for extra in (miller_cell(design), nulling_cell(design))]
    for generator, params in entries:
        name = cells.GENERATORS[generator](**params).name
        found.setdefault(name, (generator, params))
    return [(name, generator, params) for name, (generator, params) in found.items()]


def render(design):
    """design/ota.toml: the currents, every part as a primitive cell, the
    Miller capacitor and the nulling resistor."""
    lines = ["# generated by surebridge/sizing/ota.py (python -m surebridge.sizing.ota --write); "
             "do not edit", "",
             "[currents]",
             f"tail_n_ua = {design.tail_n * 1e6:g}", f"tail_p_ua = {design.tail_p * 1e6:g}",
             f"fold_ua = {design.fold * 1e6:g}", f"out_ua = {design.out * 1e6:g}",
             f"ibias_ua = {IBIAS * 1e6:g}", ""]
    for part in design.parts.values():
        lines += ["[[part]]", f'name = "{part.name}"', f'role = "{part.role}"', f'cell = "{part.cell()}"',
                  f'generator = "{part.generator}"', f"params = {inline(part.params)}",
                  f"current_ua = {part.current * 1e6:g}", ""]
    for key, extra in (("miller", miller_cell(design)), ("nulling", nulling_cell(design))):
        from .. import cells
        name = cells.GENERATORS[extra["generator"]](**extra["params"]).name
        lines += [f"[{key}]", f'cell = "{name}"', f'generator = "{extra["generator"]}"',
                  f"params = {inline(extra['params'])}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surebridge.sizing.ota")
    parser.add_argument("--write", action="store_true", help=f"write {DESIGN_FILE.relative_to(ROOT)}")
    parser.add_argument("--out", type=Path, help="write the design point here instead, and print no report")
    parser.add_argument("--shares", type=Path, metavar="LOG",
                        help="compare the offset shares with those of an offset study's run log")
    args = parser.parse_args(argv)
    point = design()
    if args.shares:
        try:
            simulated = simulated_shares(point, read_sensitivities(args.shares))
        except SizingError as err:
            print(f"error: {err}", file=sys.stderr)
            return 2
        predicted = predict(point, models.TT)[1]["shares_uv"]
        names = {"top_cas_a": "top_cas", "bot_cas_a": "bot_cas"}
        for name, share in simulated.items():
            guess = predicted.get(names.get(name, name))
            guess = f"{guess:7.1f}" if guess is not None else "      -"
            print(f"{name:10s} predicted {guess} uV, from the study {share * 1e6:7.1f} uV", flush=True)
        total = math.sqrt(sum(share ** 2 for share in simulated.values()))
        print(f"{'all':10s} predicted {predict(point, models.TT)[1]['offset_sigma_uv']:7.1f} uV, "
              f"from the study {total * 1e6:7.1f} uV", flush=True)
        return 0
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(render(point))
        print(f"wrote {args.out}", flush=True)
        return 0
    if args.write:
        DESIGN_FILE.parent.mkdir(exist_ok=True)
        DESIGN_FILE.write_text(render(point))
        print(f"wrote {DESIGN_FILE.relative_to(ROOT)}", flush=True)
    lines, misses = report(point)
    for line in lines:
        print(line, flush=True)
    print("predicted misses: " + (", ".join(misses) or "none"), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
