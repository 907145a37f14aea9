"""Sizing of the RMS detector from the averaging function and the kit's devices."""

import argparse
import csv
import json
import math
import os
import pathlib
import re
import sys
import tomllib
from dataclasses import asdict, dataclass

import numpy as np
from scipy.integrate import solve_ivp

from rastercells import ideal, tech
from rastercells.averaging import WINDOW, averaging
from rastercells.primitives.dnw_ring import dnw_ring
from rastercells.primitives.guard_ring import guard_ring
from rastercells.primitives.mos import footprint, island, junctions
from rastercells.units import UnitError, spice_number

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rms_detector.limits.toml"
DEVICE_TABLE = ROOT / "benches" / "characterise" / "devices.csv"
LEAKAGE_TABLE = ROOT / "benches" / "characterise" / "leakage.csv"
OUTPUT = ROOT / "build" / "sizing.json"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# the design's own margins
INVERSION_MAX = 0.1
RECOVERY_SHARE = 0.1
LEAKAGE_SHARE = 0.01
SETTLE_MAX = 1.3
DIP_MARGIN = 0.2
RECOVERED = 0.9
BALANCE_MAX = 0.01

# Below this drain current the hot corners' junction leakage bends a diode
# sweep, so gm/Id there is no measure of the channel.
LEAKAGE_FREE = 1e-9

# gm/Id falls to this share of its weak-inversion value at an inversion
# coefficient of 1, in the EKV interpolation 2 / (1 + sqrt(1 + 4 IC)).
SPECIFIC_SHARE = 2 / (1 + math.sqrt(5))

# The reference copy of IBIAS in log_square measured up to 0.692 dB high (ff_hot)
# in the whole sign-off run of 2026-12-22, because its mirror outputs sit at a
# larger drain voltage than their diodes. The filter's tails are copied the same
# way, so their currents may be this much high.
COPY_ERROR = 10 ** (0.692 / 20) - 1

# Wiring capacitance that each filter node keeps when its capacitor is opened,
# and that adds to it otherwise, from signoff extract of lowpass2 on
# 2026-12-23. Most of it is the MiM array's own wiring and the mirrors' tracks.
# The input's is from signoff extract of the six-finger log_square on
# 2026-12-22, which gave its IN net 11 fF.
WIRING = {"S1": 220e-15, "S2": 350e-15}
INPUT_WIRING = 15e-15

# The filter's Q comes out this much above the node model's, from the charge
# of the feedback copy's gates and the level shift nodes, over five corners of
# lowpass2's bench on the schematic (signoff sim, 2026-12-23, 1.09 to 1.13).
# The capacitors aim at the specification's Q divided by it.
Q_RAISE = 1.11

# The combined library's threshold mismatch, in V·um.
THRESHOLD_MISMATCH = {"nfet_g5v0d10v5": 8.2e-3, "pfet_g5v0d10v5": 12e-3}

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"

# Width per finger that the characterisation table was swept at.
TABLE_WIDTH = 10.0


class SizingError(ValueError):
    pass


def biquad_capacitors(q, k, scale):
    """C1 and C2 of the biquad whose node 2 has a tail.

    k is the inverse of one junction's voltage per e-fold of current and scale
    (the thesis' λ) is a current divided by the angular frequency it sets.
    With Ti = Ci/(k·I0), the product C1·C2 sets ω0 and the ratio sets Q = √(C1/C2).
    """
    if q <= 0 or k <= 0 or scale <= 0:
        raise SizingError(f"Q = {q}, k = {k} and λ = {scale} must all be positive")
    return k * scale * q, k * scale / q


def quality(ratio):
    """Q of the biquad from the ratio C1/C2 of its capacitors."""
    if not (isinstance(ratio, (int, float)) and math.isfinite(ratio) and ratio > 0):
        raise SizingError(f"capacitor ratio C1/C2 = {ratio!r} is not a positive number")
    return math.sqrt(ratio)


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


# limits and corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    cap: str
    ibias: float


def read_limits(path=LIMITS):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SizingError(f"no limits file at {path}")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} is not valid TOML: {error}") from None
    corners = []
    for entry in limits.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                                  entry.get("cap", "nom"), float(entry["params"]["ibias"])))
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"corner {entry.get('name', '?')} in {path} lacks or garbles {error}") from None
    if not corners:
        raise SizingError(f"{path} names no corner")
    rows = {row["name"]: row for row in limits.get("spec", [])}
    for name in ("reading_error", "crest_error", "settling_sine", "settling_pulse", "supply_current", "area", "mismatch_spread"):
        if name not in rows or "max" not in rows[name]:
            raise SizingError(f"{path} has no row {name} with a max")
    return corners, rows


def levels(row):
    """The rms levels of a limits row, in A."""
    values = row.get("at", {}).get("irms", [])
    values = values if isinstance(values, list) else [values]
    return [_si(value) for value in values]


def frequency(row):
    return _si(row.get("at", {}).get("fin", ""))


def _si(text):
    try:
        return spice_number(text)
    except UnitError:
        raise SizingError(f"{text!r} is not a number with an SI prefix") from None


# characterisation tables

def _read_table(path, columns):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SizingError(f"no characterisation table at {path}; run make characterise")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise SizingError(f"{path} holds no rows")
    reader = csv.DictReader(lines)
    missing = [column for column in columns if column not in (reader.fieldnames or [])]
    if missing:
        raise SizingError(f"{path} lacks the column {', '.join(missing)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        parsed = dict(row)
        for column in columns:
            if column in ("corner", "device"):
                continue
            try:
                parsed[column] = float(row[column])
            except (TypeError, ValueError):
                raise SizingError(f"{path} row {number}: {column} = {row[column]!r} is not a number") from None
            if not math.isfinite(parsed[column]):
                raise SizingError(f"{path} row {number}: {column} = {row[column]!r} is not finite")
        rows.append(parsed)
    return rows


class DeviceTable:
    """Diode-connected sweeps of each device at each corner, interpolated in ln I."""

    COLUMNS = ("corner", "device", "w_um", "l_um", "current_a", "vgs_v", "n", "gm_over_id", "cgg_f")

    def __init__(self, path=DEVICE_TABLE):
        self.path = pathlib.Path(path)
        self.curves = {}
        for row in _read_table(self.path, self.COLUMNS):
            key = (row["corner"], row["device"], row["l_um"])
            if row["w_um"] != TABLE_WIDTH:
                raise SizingError(f"{self.path} sweeps {row['device']} at W = {row['w_um']} um, not {TABLE_WIDTH} um")
            self.curves.setdefault(key, []).append(row)
        for key, rows in self.curves.items():
            rows.sort(key=lambda row: row["current_a"])
            currents = [row["current_a"] for row in rows]
            if len(currents) < 4 or len(set(currents)) != len(currents) or currents[0] <= 0:
                raise SizingError(f"{self.path}: the sweep of {key[1]} at L = {key[2]} um, {key[0]} is empty, too short or repeats a current")

    def _curve(self, corner, device, l):
        key = (corner, device, float(l))
        if key not in self.curves:
            raise SizingError(f"{self.path} has no sweep of {device} at L = {l} um at {corner}")
        return self.curves[key]

    def figure(self, name, corner, device, w, l, fingers, current):
        """A column's value for a device of the given size at its drain current."""
        rows = self._curve(corner, device, l)
        scaled = current * TABLE_WIDTH / (w * fingers)
        currents = np.log([row["current_a"] for row in rows])
        if not currents[0] <= math.log(scaled) <= currents[-1]:
            raise SizingError(f"{current:.3g} A in {device} W = {w} um x {fingers} at {corner} lies outside the sweep of {self.path}")
        value = float(np.interp(math.log(scaled), currents, [row[name] for row in rows]))
        if name == "cgg_f":
            value *= w * fingers / TABLE_WIDTH
        return value

    def curve(self, corner, device, w, l, fingers):
        rows = self._curve(corner, device, l)
        scale = w * fingers / TABLE_WIDTH
        return Curve([row["vgs_v"] for row in rows], [row["current_a"] * scale for row in rows])

    def specific_current(self, corner, device, w, l, fingers):
        """Drain current at an inversion coefficient of 1.

        It is the current at which gm/Id has fallen to SPECIFIC_SHARE of its
        largest value in the sweep at LEAKAGE_FREE and above.
        """
        rows = [row for row in self._curve(corner, device, l) if row["current_a"] >= LEAKAGE_FREE]
        if len(rows) < 3:
            raise SizingError(f"{self.path}: the sweep of {device} at L = {l} um, {corner} has too few points above {LEAKAGE_FREE:g} A")
        ratio = np.array([row["gm_over_id"] for row in rows])
        top = int(np.argmax(ratio))
        share = ratio[top:] / ratio[top]
        below = np.nonzero(share <= SPECIFIC_SHARE)[0]
        if below.size == 0:
            raise SizingError(f"{self.path}: {device} at L = {l} um, {corner} never leaves weak inversion within the sweep")
        index = top + int(below[0])
        currents = np.log([row["current_a"] for row in rows])
        crossing = float(np.interp(SPECIFIC_SHARE, [share[index - top], share[index - top - 1]], [currents[index], currents[index - 1]]))
        return math.exp(crossing) * w * fingers / TABLE_WIDTH


class Curve:
    """Drain current against gate-source voltage of a diode-connected device.

    Beyond the sweep the current follows the exponential of the end points, so
    that a stack left at 0 A can droop below the table.
    """

    def __init__(self, voltages, currents):
        self.voltages = np.asarray(voltages, float)
        self.logs = np.log(np.asarray(currents, float))
        if np.any(np.diff(self.voltages) <= 0):
            raise SizingError("a diode sweep's voltage does not rise with its current")
        self.low_slope = (self.logs[1] - self.logs[0]) / (self.voltages[1] - self.voltages[0])
        self.high_slope = (self.logs[-1] - self.logs[-2]) / (self.voltages[-1] - self.voltages[-2])

    def current(self, voltage):
        if voltage < self.voltages[0]:
            return math.exp(self.logs[0] + self.low_slope * (voltage - self.voltages[0]))
        if voltage > self.voltages[-1]:
            return math.exp(self.logs[-1] + self.high_slope * (voltage - self.voltages[-1]))
        return math.exp(float(np.interp(voltage, self.voltages, self.logs)))

    def voltage(self, current):
        value = math.log(current)
        if value < self.logs[0]:
            return self.voltages[0] + (value - self.logs[0]) / self.low_slope
        if value > self.logs[-1]:
            return self.voltages[-1] + (value - self.logs[-1]) / self.high_slope
        return float(np.interp(value, self.logs, self.voltages))


class LeakageTable:
    """Junction leakage and capacitance per um² and per um at each corner."""

    FIGURES = {
        ("pw2dn", "leakage"): "pw2dn_a",
        ("pw2dn", "capacitance_1v0"): "pw2dn_1v0_f",
        ("pw2dn", "capacitance_2v5"): "pw2dn_2v5_f",
        ("ndiff", "leakage"): "nfet_drain_a",
        ("pdiff", "leakage"): "pfet_drain_a",
    }

    def __init__(self, path=LEAKAGE_TABLE):
        self.path = pathlib.Path(path)
        columns = ["corner"] + [f"{prefix}_per_{unit}" for prefix in self.FIGURES.values() for unit in ("um2", "um")]
        self.rows = {}
        for row in _read_table(self.path, columns):
            if row["corner"] in self.rows:
                raise SizingError(f"{self.path} gives corner {row['corner']} twice")
            self.rows[row["corner"]] = row

    def get(self, corner, kind, figure, area, perimeter):
        if corner not in self.rows:
            raise SizingError(f"{self.path} has no row for corner {corner}")
        prefix = self.FIGURES[(kind, figure)]
        row = self.rows[corner]
        return abs(row[f"{prefix}_per_um2"]) * area + abs(row[f"{prefix}_per_um"]) * perimeter


# kit MiM coefficients

def mim_coefficients(corner_cap, pdk_root=None):
    """Area capacitance in F/um² and edge growth in um of cap_mim_m3_1 at a cap corner."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set, so the MiM coefficients cannot be read")
    path = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous" / f"parameters_cap_{corner_cap}.spice"
    if not path.is_file():
        raise SizingError(f"no kit capacitor parameters at {path}")
    text = path.read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", text, re.M)
        if not match:
            raise SizingError(f"{path} gives no {name} that this script can read")
        values[name] = float(match.group(1)) + float(match.group(2))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def mim_capacitance(side, units, corner_cap, pdk_root=None):
    area_capacitance, growth = mim_coefficients(corner_cap, pdk_root)
    return units * area_capacitance * (side + growth) ** 2


# design

@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    device: str
    w: float
    l: float
    fingers: int
    units: int
    current: str
    translinear: bool
    source: str = ""
    drain: str = ""


# Each translinear nfet sits in its own isolated p-well with its body on its
# source. A mirror's devices are whole units of one size, repeated.
# Narrow fingers raise the stacks' slope factor, and 13 fingers of W = 2 um
# bring their n over 10 nA to 300 nA within 0.5% of the filter device's n at
# I0 at every corner, which sets the squaring exponent 2·n_s/n_f. L = 1.5 um
# is a compromise. At L = 2 um the stack's n changed by 5.0% to 5.8% between
# its lowest and highest decade, and at L = 1 um MQ1's drain moved the
# reading by up to 0.3 dB (signoff sim on the schematic, 2026-12-23).
LOG_STACK = {"w": 2.0, "l": 1.5, "fingers": 13}
LOG_MIRROR = {"w": 8.0, "l": 8.0, "fingers": 1}
FILTER_MIRROR = {"w": 8.0, "l": 8.0, "fingers": 4}

# The filter's devices have L = 2 um. At L = 1 um a drain 2.4 V above the
# source carried 14% more current than a diode at the same gate voltage
# (ngspice at tt and 6.25 nA), which moved the filter's DC currents by a
# quarter and its ω0 and Q with them. At L = 2 um the difference is 3.4%.
# One finger of W = 7 um gives the n that the stacks match, and keeps MU's
# gate, which the log node charges, within the recovery budget.
FILTER_DEVICE = {"w": 7.0, "l": 2.0, "fingers": 1}

# The copy of MC's current is part of the filter's loop, and the charge of its
# gates delays it. Units of four fingers raised Q by 18% on the schematic, and
# one finger keeps it to a few percent at twice the mismatch.
FEEDBACK_MIRROR = {"w": 8.0, "l": 8.0, "fingers": 1}

# MN1 sets the level shift currents, and with its drain near VDD it ran 4.8%
# above node 2's tail, whose drain sits on the filter's node, in an operating
# point of the first assembly at ff_hot with 10 nA (ngspice, 2026-12-23). Its
# cascode MKN holds that drain at MN0's voltage. The
# gate comes from IBIAS through MX, which carries sixteen times MKN's current,
# so the bias needs nothing but IBIAS and starts with it.
IBIAS_CASCODE = {"w": 2.0, "l": 2.0, "fingers": 16}
LEVEL_CASCODE = {"w": 2.0, "l": 2.0, "fingers": 1}

# The series diodes only set a ceiling, so they are small and add little
# charge to the level shift nodes.
SERIES_DIODE = {"w": 2.0, "l": 2.0, "fingers": 1}
ROOT_STACK = LOG_STACK
OUT_MIRROR = {"w": 8.0, "l": 8.0, "fingers": 8}

# Cascodes of the pfet mirrors, and the narrow diodes that bias their gates.
# The pfet's drain current rises about 10% for each volt of drain voltage at
# these currents, so every pfet mirror that sets a loop current is cascoded.
CASCODE = {"w": 8.0, "l": 8.0, "fingers": 2}
OUT_CASCODE = {"w": 8.0, "l": 8.0, "fingers": 4}
CASCODE_BIAS = {"w": 0.42, "l": 20.0, "fingers": 1}
ROOT_BIAS = {"w": 2.0, "l": 1.5, "fingers": 4}

# The cascode holds MQ1's drain about one junction above its gate, near the
# drain voltage of its diode-connected partner in log_square, instead of one
# pfet gate voltage below VDD.
ROOT_CASCODE = {"w": 0.42, "l": 2.0, "fingers": 1}

# I0 is IBIAS scaled by one unit against BIAS_UNITS units of the bias mirror.
BIAS_UNITS = 16

# Capacitor units of C1, the fewest that set Q within the tolerance once the
# nodes' parasitic capacitance is added. C2 takes the same unit.
CAP_UNITS_LEAST = 4
CAP_UNITS_MOST = 16
Q_TOLERANCE = 0.005
MIM_SPACING = 1.2


def devices():
    table = []

    def add(cell, name, kind, size, current, translinear, units=1, source="", drain=""):
        table.append(Device(cell, name, kind, size["w"], size["l"], size["fingers"], units, current, translinear, source, drain))

    # log_square
    for name in ("MI1", "MI2"):
        add("log_square", name, NFET, LOG_STACK, "input", True)
    for name in ("MR1", "MR2"):
        add("log_square", name, NFET, LOG_STACK, "reference", True)
    add("log_square", "MB1", NFET, LOG_MIRROR, "bias", False)
    add("log_square", "MB2", NFET, LOG_MIRROR, "bias", False)
    add("log_square", "MP1", PFET, LOG_MIRROR, "bias", False)
    add("log_square", "MP2", PFET, LOG_MIRROR, "reference", False)

    # lowpass2
    add("lowpass2", "MU", NFET, FILTER_DEVICE, "filter_u", True, source="S2", drain="VDD")
    add("lowpass2", "ML2", NFET, FILTER_DEVICE, "level", True, source="S2", drain="G2")
    add("lowpass2", "MA", NFET, FILTER_DEVICE, "filter_a", True, source="S1", drain="VDD")
    add("lowpass2", "ML1", NFET, FILTER_DEVICE, "level", True, source="S1", drain="OUT")
    add("lowpass2", "MC", NFET, FILTER_DEVICE, "filter_c", True, source="S2", drain="FB")
    add("lowpass2", "MN0", NFET, FILTER_MIRROR, "bias", False, units=BIAS_UNITS)
    add("lowpass2", "MX", NFET, IBIAS_CASCODE, "bias", False)
    add("lowpass2", "MKN", NFET, LEVEL_CASCODE, "level", False, drain="PB")
    add("lowpass2", "MN1", NFET, FILTER_MIRROR, "level", False, drain="NB")
    add("lowpass2", "MN2", NFET, FILTER_MIRROR, "level", False, drain="PK")
    add("lowpass2", "MN3", NFET, FILTER_MIRROR, "level", False, drain="PL")
    add("lowpass2", "MNT1", NFET, FILTER_MIRROR, "tail", False, units=2, drain="S1")
    add("lowpass2", "MNT2", NFET, FILTER_MIRROR, "level", False, drain="S2")
    add("lowpass2", "MP0", PFET, FILTER_MIRROR, "level", False, drain="A0")
    add("lowpass2", "MP1", PFET, FILTER_MIRROR, "level", False, drain="A1")
    add("lowpass2", "MP2", PFET, FILTER_MIRROR, "level", False, drain="A2")
    add("lowpass2", "MK0", PFET, CASCODE, "level", False, drain="PB")
    add("lowpass2", "MK1", PFET, CASCODE, "level", False, drain="SHIFTED")
    add("lowpass2", "MK2", PFET, CASCODE, "level", False, drain="E2")
    add("lowpass2", "MD1", PFET, SERIES_DIODE, "level", False, drain="OUT")
    add("lowpass2", "MD2", PFET, SERIES_DIODE, "level", False, drain="G2")
    add("lowpass2", "MKL", PFET, CASCODE_BIAS, "level", False, drain="PL")
    add("lowpass2", "MKB", PFET, CASCODE_BIAS, "level", False, drain="PK")
    add("lowpass2", "MPC0", PFET, FEEDBACK_MIRROR, "filter_c", False, drain="AC0")
    add("lowpass2", "MPC1", PFET, FEEDBACK_MIRROR, "sink", False, units=2, drain="AC1")
    add("lowpass2", "MKC0", PFET, CASCODE, "filter_c", False, drain="FB")
    add("lowpass2", "MKC1", PFET, CASCODE, "sink", False, units=2, drain="NC")
    add("lowpass2", "MNC0", NFET, FEEDBACK_MIRROR, "sink", False, units=2, drain="NC")
    add("lowpass2", "MNC1", NFET, FEEDBACK_MIRROR, "sink", False, units=2, drain="S2")

    # root_exp
    add("root_exp", "MQ1", NFET, ROOT_STACK, "output", True, source="MID", drain="D1")
    add("root_exp", "MQ2", NFET, ROOT_STACK, "output", True, drain="MID")
    add("root_exp", "MQC", NFET, ROOT_CASCODE, "output", False, source="D1", drain="PO")
    add("root_exp", "MQB", NFET, ROOT_BIAS, "output", False, drain="PK")
    add("root_exp", "MKB", PFET, CASCODE_BIAS, "output", False, drain="PK")
    add("root_exp", "MPO0", PFET, OUT_MIRROR, "output", False, drain="A0")
    add("root_exp", "MPO1", PFET, OUT_MIRROR, "output", False, drain="A1")
    add("root_exp", "MKO0", PFET, OUT_CASCODE, "output", False, drain="PO")
    add("root_exp", "MKO1", PFET, OUT_CASCODE, "output", False, drain="OUT")
    return table


# Currents from VDD, as multiples of a current key, at the supply condition.
# The tails MNT1 and MNT2 and the copy MNC1 return node currents to VSS and
# draw nothing from VDD of their own. log_square's reference stack draws
# nothing in the detector, whose schematic ties its bias input to VSS.
SUPPLY_BRANCHES = (
    ("IBIAS", "bias", 1),
    ("lowpass2 bias copy", "bias", 1),
    ("lowpass2 level shifts and their diode, node 2's through its tail MNT2", "level", 3),
    ("lowpass2 cascode gate diodes, MN2 through MKB and MN3 through MKL", "level", 2),
    ("lowpass2 input and coupling devices", "level", 2),
    ("lowpass2 feedback device and its copy", "level", 3),
    ("root_exp stack and its output diode", "output", 1),
    ("root_exp cascode gate diode, MQB through MKB", "output", ROOT_BIAS["fingers"] / LOG_STACK["fingers"]),
    ("root_exp OUT", "output", 1),
)

# Node 2's copy mirror takes twice MC's current out of node 2.
COPY_GAIN = 2


def loop_reading(offsets):
    """ln(reading / input) of the detector at DC, with each device's offset.

    An offset is in units of n·UT for a translinear device and is the log of
    the current error that a mirror device adds. Currents are in units of I0
    and voltages in units of n·UT, from VSS.
    """
    def shift(name):
        return offsets.get(name, 0.0)

    def junction(name, current):
        if current <= 0:
            raise SizingError(f"{name} carries no current in the loop model")
        return math.log(current) + shift(name)

    level_factor = math.exp(shift("MN0") - shift("MN1") + shift("MP0"))
    level1 = level_factor * math.exp(-shift("MP1"))
    level2 = level_factor * math.exp(-shift("MP2"))
    tail1 = 2 * math.exp(shift("MN0") - shift("MNT1"))
    tail2 = math.exp(shift("MN0") - shift("MNT2"))
    sink = COPY_GAIN * math.exp(shift("MPC0") - shift("MPC1") + shift("MNC0") - shift("MNC1"))

    # input stack and node 1
    vin = junction("MI1", 1.0) + junction("MI2", 1.0)
    coupling = tail1 - level1

    # node 2, where MC's current enters once and leaves through the copy
    feedback = math.exp(junction("ML2", level2) - junction("MA", coupling) + junction("ML1", level1) - shift("MC"))
    driven = (sink - 1) * feedback + tail2 - level2
    g1 = vin - junction("MU", driven) + junction("ML2", level2) - junction("MA", coupling) + junction("ML1", level1)

    # root and output mirror
    stack = math.exp((g1 - shift("MQ1") - shift("MQ2")) / 2)
    out = stack * math.exp(shift("MPO0") - shift("MPO1"))
    return math.log(out)


def mismatch_weights(names, step=1e-4):
    weights = {}
    for name in names:
        plus = loop_reading({name: step})
        minus = loop_reading({name: -step})
        weights[name] = (plus - minus) / (2 * step)
    return weights


# checks

@dataclass
class Check:
    name: str
    figure: float
    limit: float
    unit: str
    sense: str
    where: str
    gating: bool = True
    note: str = ""

    @property
    def passed(self):
        if not math.isfinite(self.figure):
            return False
        return self.figure <= self.limit if self.sense == "max" else self.figure >= self.limit

    @property
    def margin(self):
        return self.limit - self.figure if self.sense == "max" else self.figure - self.limit

    def record(self):
        return {**asdict(self), "passed": self.passed, "margin": self.margin}


def worst(figures, sense="max"):
    """The (place, value) with the largest value, or the least for sense min.

    A value that is not finite counts as the worst of all.
    """
    if not figures:
        raise SizingError("no figures to pick a worst one from")
    for place, value in figures:
        if not math.isfinite(value):
            return place, value
    pick = max if sense == "max" else min
    return pick(figures, key=lambda item: item[1])


# corners

class Sizing:
    """Every size, current and budget of the detector, from the tables and limits."""

    def __init__(self, device_table=DEVICE_TABLE, leakage_table=LEAKAGE_TABLE, limits=LIMITS, pdk_root=None):
        self.ideal = ideal
        self.corners, self.rows = read_limits(limits)
        self.table = DeviceTable(device_table)
        self.leakage = LeakageTable(leakage_table)
        self.pdk_root = pdk_root
        self.devices = devices()
        self.omega0, self.q = averaging()
        self.typical = self._typical_corner()
        self.checks = []

    def _typical_corner(self):
        for corner in self.corners:
            if corner.process == "tt" and corner.temp == 27:
                return corner
        raise SizingError("the limits name no tt corner at 27 C")

    # currents

    def i0(self, corner):
        return corner.ibias / BIAS_UNITS

    def slope_factor(self, corner):
        return self.table.figure("n", corner.name, NFET, FILTER_DEVICE["w"], FILTER_DEVICE["l"], FILTER_DEVICE["fingers"], self.i0(corner))

    # capacitors

    def node_parasitic(self, node, corner):
        """Island and wiring capacitance of a filter node, in F."""
        total = WIRING[node]
        for device in self.devices:
            if device.source == node:
                area, perimeter = _box_size(island(device.device, device.w, device.l, device.fingers, body="source"))
                total += device.units * self.leakage.get(corner.name, "pw2dn", "capacitance_2v5", area, perimeter)
        return total

    def capacitors(self):
        """C1 and C2 that the filter needs at tt, and the MiM unit that gives them."""
        corner = self.typical
        n = self.slope_factor(corner)
        k = 1 / (n * thermal_voltage(corner.temp))
        target = self.q / Q_RAISE
        c1, c2 = biquad_capacitors(target, k, self.i0(corner) / self.omega0)
        mim1 = c1 - self.node_parasitic("S1", corner)
        mim2 = c2 - self.node_parasitic("S2", corner)
        if min(mim1, mim2) <= 0:
            raise SizingError(f"the filter nodes' parasitic capacitance exceeds C1 = {c1:.3g} F or C2 = {c2:.3g} F")
        area_capacitance, growth = mim_coefficients(corner.cap, self.pdk_root)
        parasitic1, parasitic2 = c1 - mim1, c2 - mim2
        for units1 in range(CAP_UNITS_LEAST, CAP_UNITS_MOST + 1):
            units2 = round(units1 * mim2 / mim1)
            unit = math.sqrt(mim1 * mim2 / (units1 * units2))
            side = tech.snap(math.sqrt(unit / area_capacitance) - growth)
            if not tech.MIM_SIDE_MIN <= side <= tech.MIM_SIDE_MAX:
                continue
            capacitance = area_capacitance * (side + growth) ** 2
            error = quality((units1 * capacitance + parasitic1) / (units2 * capacitance + parasitic2)) / target - 1
            if abs(error) <= Q_TOLERANCE:
                break
        else:
            raise SizingError(f"no count of up to {CAP_UNITS_MOST} units for C1 gives Q within {Q_TOLERANCE:.1%} "
                              f"with a unit from {tech.MIM_SIDE_MIN:g} um to {tech.MIM_SIDE_MAX:g} um square")
        return {"c1": c1, "c2": c2, "mim1": mim1, "mim2": mim2, "unit_side_um": side, "units": [units1, units2]}

    def filter_at(self, corner, side, units):
        """ω0, Q and the capacitors of the filter at a corner."""
        units1, units2 = units
        c1 = mim_capacitance(side, units1, corner.cap, self.pdk_root) + self.node_parasitic("S1", corner)
        c2 = mim_capacitance(side, units2, corner.cap, self.pdk_root) + self.node_parasitic("S2", corner)
        n = self.slope_factor(corner)
        omega0 = self.i0(corner) / (n * thermal_voltage(corner.temp) * math.sqrt(c1 * c2))
        return {"n": n, "c1": c1, "c2": c2, "omega0": omega0, "q": quality(c1 / c2) * Q_RAISE}

    # model runs

    def model_runs(self, spread):
        """Burst figures of the ideal detector at the slowest and fastest ω0."""
        ideal = self.ideal
        frequency_burst = frequency(self.rows["settling_sine"])
        level = max(levels(self.rows["settling_sine"]))
        runs = {}
        for label, (omega0, q) in spread.items():
            runs[label] = {
                "omega0": omega0,
                "q": q,
                "sine": ideal.burst(ideal.sine(level, frequency_burst), omega0=omega0, q=q),
                "pulse": ideal.burst(ideal.pulse(level, frequency_burst), omega0=omega0, q=q),
            }
        return runs

    # budgets

    def check_corners(self, capacitors):
        """Settling and ripple dips at the extremes of ω0 over the corners."""
        figures = {corner.name: self.filter_at(corner, capacitors["unit_side_um"], capacitors["units"]) for corner in self.corners}
        slow_name, slow = min(figures.items(), key=lambda item: item[1]["omega0"])
        fast_name, fast = max(figures.items(), key=lambda item: item[1]["omega0"])
        spread = {
            f"slowest ({slow_name})": (slow["omega0"], slow["q"]),
            f"fastest ({fast_name}, tails {COPY_ERROR:.1%} high)": (fast["omega0"] * (1 + COPY_ERROR), fast["q"]),
        }
        runs = self.model_runs(spread)
        for kind in ("sine", "pulse"):
            place, value = worst([(label, run[kind]["settle_windows"]) for label, run in runs.items()])
            self.checks.append(Check(f"settling of a {kind} burst", value, SETTLE_MAX, "windows", "max", place))
            place, value = worst([(label, run[kind]["band_excursion_db"]) for label, run in runs.items()])
            band = self.rows["settling_sine"].get("band_db", self.ideal.BAND_DB)
            self.checks.append(Check(f"ripple excursion of a {kind} burst", value, band - DIP_MARGIN, "dB", "max", place))
        return figures, runs

    def peak_currents(self, corner, runs):
        """The largest current of each kind at a corner, in A."""
        ratios = {}
        excursion = 0.0
        for run in runs.values():
            for kind in ("sine", "pulse"):
                for key in ("square_over_x2", "x2_over_x1", "x1_over_x2"):
                    ratios[key] = max(ratios.get(key, 0.0), run[kind]["ratios"][key])
                excursion = max(excursion, run[kind]["band_excursion_db"])
        duty = self.ideal.pulse(1.0, 1.0).duty
        largest = max(max(levels(self.rows[name])) for name in ("reading_error", "crest_error", "settling_pulse"))
        i0 = self.i0(corner) * (1 + COPY_ERROR)
        return {
            "input": largest / math.sqrt(duty),
            "reference": corner.ibias * (1 + COPY_ERROR),
            "bias": corner.ibias,
            "level": i0,
            "tail": 2 * i0,
            "filter_u": i0 * ratios["square_over_x2"],
            "filter_a": i0 * ratios["x2_over_x1"],
            "filter_c": i0 * ratios["x1_over_x2"],
            "sink": COPY_GAIN * i0 * ratios["x1_over_x2"],
            "output": largest * 10 ** (excursion / 20),
        }

    def check_inversion(self, runs):
        """Every translinear device in weak inversion at its largest current."""
        figures = []
        for corner in self.corners:
            peaks = self.peak_currents(corner, runs)
            for device in self.devices:
                if not device.translinear:
                    continue
                specific = self.table.specific_current(corner.name, device.device, device.w, device.l, device.fingers)
                figures.append((f"{device.cell} {device.name} at {corner.name}", peaks[device.current] / specific))
        place, value = worst(figures)
        self.checks.append(Check("inversion coefficient of a translinear device", value, INVERSION_MAX, "", "max", place))
        return figures

    def stack_capacitance(self, corner, peak):
        """Capacitances of the log stack's two nodes, in F: IN to MID, IN to ground, MID to ground."""
        stack = self._device("log_square", "MI1")
        driven = self._device("lowpass2", "MU")
        between = self.table.figure("cgg_f", corner.name, NFET, stack.w, stack.l, stack.fingers, peak)
        into = self.table.figure("cgg_f", corner.name, NFET, driven.w, driven.l, driven.fingers, self.i0(corner))
        area, perimeter = _box_size(island(NFET, stack.w, stack.l, stack.fingers, body="source"))
        island_capacitance = self.leakage.get(corner.name, "pw2dn", "capacitance_2v5", area, perimeter)
        below = between + island_capacitance
        return between, into + INPUT_WIRING, below

    def recoveries(self, row):
        """Recovery of the log node for each level of a pulse row at each corner, and the pulse width."""
        stack = self._device("log_square", "MI1")
        duty = self.ideal.pulse(1.0, 1.0).duty
        width = duty / frequency(row)
        figures = []
        for corner in self.corners:
            curve = self.table.curve(corner.name, NFET, stack.w, stack.l, stack.fingers)
            for irms in levels(row):
                peak = irms / math.sqrt(duty)
                time = stack_recovery(curve, *self.stack_capacitance(corner, peak), peak, width * (1 - duty) / duty)
                figures.append((f"{irms * 1e9:g} nA rms at {corner.name}", time))
        return figures, width

    def check_recovery(self):
        """The log node recovers within a share of the pulse bench's pulse after a 0 A gap."""
        figures, width = self.recoveries(self.rows["crest_error"])
        place, value = worst(figures)
        self.checks.append(Check("log node recovery after a 0 A gap", value * 1e6, RECOVERY_SHARE * width * 1e6, "us", "max", place))

        burst, width = self.recoveries(self.rows["settling_pulse"])
        place, value = worst(burst)
        self.checks.append(Check(
            "log node recovery in a pulse burst", value * 1e6, RECOVERY_SHARE * width * 1e6, "us", "max", place,
            gating=False, note="held to its own reading by the settling rows, so a slow recovery costs that burst's gain only"))
        return figures, burst

    def check_leakage(self):
        """Junction leakage on each filter node against a share of its bias current."""
        figures = []
        for corner in self.corners:
            for node in ("S1", "S2"):
                total = 0.0
                for device in self.devices:
                    if device.source == node:
                        area, perimeter = _box_size(island(device.device, device.w, device.l, device.fingers, body="source"))
                        total += device.units * self.leakage.get(corner.name, "pw2dn", "leakage", area, perimeter)
                    if device.source == node or device.drain == node:
                        drain = junctions(device.device, device.w, device.l, device.fingers, body="source")["drain"]
                        total += device.units * self.leakage.get(corner.name, "ndiff", "leakage", drain["area"], drain["perimeter"])
                figures.append((f"{node} at {corner.name}", total / self.i0(corner)))
        place, value = worst(figures)
        self.checks.append(Check("leakage on a filter node against its bias current", value * 100, LEAKAGE_SHARE * 100, "%", "max", place))
        return figures

    def check_mismatch(self):
        """3σ of the reading's gain from the threshold mismatch of every device."""
        corner = self.typical
        level = levels(self.rows["mismatch_spread"])[0]
        nominal = {"input": level, "reference": corner.ibias, "bias": corner.ibias, "level": self.i0(corner),
                   "tail": 2 * self.i0(corner), "filter_u": self.i0(corner), "filter_a": self.i0(corner),
                   "filter_c": self.i0(corner), "sink": COPY_GAIN * self.i0(corner), "output": level}
        weights = mismatch_weights([device.name for device in self.devices if device.cell != "log_square" or device.name in ("MI1", "MI2")])
        contributions = []
        for device in self.devices:
            weight = weights.get(device.name, 0.0) if device.cell != "log_square" or device.name in ("MI1", "MI2") else 0.0
            if weight == 0:
                continue
            unit_current = nominal[device.current] / device.units
            transconductance = self.table.figure("gm_over_id", corner.name, device.device, device.w, device.l, device.fingers, unit_current)
            sigma = transconductance * THRESHOLD_MISMATCH[device.device] / math.sqrt(device.w * device.l * device.fingers * device.units)
            contributions.append((f"{device.cell} {device.name}", weight * sigma))
        spread = 3 * 20 / math.log(10) * math.sqrt(sum(value**2 for _, value in contributions))
        largest = max(contributions, key=lambda item: abs(item[1]))
        self.checks.append(Check("3σ spread of the reading's gain", spread, self.rows["mismatch_spread"]["max"], "dB", "max",
                                 f"largest share from {largest[0]}", gating=False, note="a stretch row of the specification"))
        return contributions

    def check_balance(self):
        """The stacks share one shape, the filter's devices another, and their sizes give unity gain."""
        loop = [device for device in self.devices if device.translinear and device.name not in ("MR1", "MR2")]
        groups = {"stacks": [device for device in loop if device.cell != "lowpass2"],
                  "filter": [device for device in loop if device.cell == "lowpass2"]}
        for group, members in groups.items():
            shapes = sorted({(device.w, device.l) for device in members})
            self.checks.append(Check(f"finger shapes of the translinear {group}", len(shapes), 1, "", "max",
                                     ", ".join(f"W {w:g} L {l:g}" for w, l in shapes)))
        offsets = {device.name: -math.log(device.w * device.fingers / device.l) for device in loop}
        error = abs(20 / math.log(10) * loop_reading(offsets))
        self.checks.append(Check("gain error of the translinear loop from its device sizes", error, BALANCE_MAX, "dB", "max", "whole loop"))
        return error

    def check_supply(self):
        level = max(levels(self.rows["supply_current"]))
        figures = []
        for corner in self.corners:
            currents = {"bias": corner.ibias, "reference": corner.ibias * (1 + COPY_ERROR),
                        "level": self.i0(corner) * (1 + COPY_ERROR), "output": level}
            figures.append((corner.name, sum(count * currents[key] for _, key, count in SUPPLY_BRANCHES)))
        place, value = worst(figures)
        self.checks.append(Check("supply current at the largest sine", value * 1e6, self.rows["supply_current"]["max"], "uA", "max", place))
        return figures

    def check_area(self, capacitors):
        cells = {}
        for cell in ("log_square", "lowpass2", "root_exp"):
            members = [device for device in self.devices if device.cell == cell]
            cells[cell] = cell_area(members)
        units = sum(capacitors["units"])
        columns = math.ceil(math.sqrt(units))
        rows = math.ceil(units / columns)
        pitch = capacitors["unit_side_um"] + MIM_SPACING
        cells["lowpass2 capacitors"] = (columns + 2) * (rows + 2) * pitch**2
        total = ASSEMBLY * sum(cells.values())
        self.checks.append(Check("area of the detector", total, self.rows["area"]["max"], "um2", "max", "whole detector"))
        return cells, total

    def _device(self, cell, name):
        for device in self.devices:
            if device.cell == cell and device.name == name:
                return device
        raise SizingError(f"no device {name} in {cell}")

    # whole run

    def run(self):
        capacitors = self.capacitors()
        corners, runs = self.check_corners(capacitors)
        inversion = self.check_inversion(runs)
        recovery, burst_recovery = self.check_recovery()
        leakage = self.check_leakage()
        self.check_balance()
        mismatch = self.check_mismatch()
        supply = self.check_supply()
        areas, total_area = self.check_area(capacitors)
        return {
            "averaging": {"omega0": self.omega0, "q": self.q, "window": WINDOW},
            "bias": {"units": BIAS_UNITS, "i0": {corner.name: self.i0(corner) for corner in self.corners}},
            "capacitors": capacitors,
            "corners": corners,
            "model": {label: {key: run[key] for key in ("omega0", "q")} | {kind: {"settle_windows": run[kind]["settle_windows"], "band_excursion_db": run[kind]["band_excursion_db"], "ratios": run[kind]["ratios"]} for kind in ("sine", "pulse")} for label, run in runs.items()},
            "devices": [asdict(device) for device in self.devices],
            "cells": {cell: {device.name: {"device": device.device, "w": device.w, "l": device.l, "fingers": device.fingers, "units": device.units}
                             for device in self.devices if device.cell == cell} for cell in ("log_square", "lowpass2", "root_exp")},
            "inversion": dict(inversion),
            "recovery_us": {place: value * 1e6 for place, value in recovery},
            "burst_recovery_us": {place: value * 1e6 for place, value in burst_recovery},
            "leakage_pct": {place: value * 100 for place, value in leakage},
            "mismatch_sigma": dict(mismatch),
            "supply_ua": {place: value * 1e6 for place, value in supply},
            "area_um2": {**areas, "detector": total_area},
            "checks": [check.record() for check in self.checks],
        }


# Interior of a cell against the boxes of its devices, from log_square as drawn
# (1595.8 um² with its rings in the whole sign-off run of 2026-12-22), and the
# share that assembling the three cells adds.
PACKING = 1.6
ASSEMBLY = 1.25
DEVICE_GAP = 1.6


def cell_area(members):
    """Area in um² of a cell's devices packed in a deep n-well ring inside a guard ring."""
    inner = 0.0
    for device in members:
        if device.device == NFET:
            box = island(device.device, device.w, device.l, device.fingers, body="source")
        else:
            box = footprint(device.device, device.w, device.l, device.fingers, body="source")
        x0, y0, x1, y1 = box
        inner += device.units * (x1 - x0 + DEVICE_GAP) * (y1 - y0 + DEVICE_GAP)
    side = tech.snap(math.sqrt(PACKING * inner))
    ring = dnw_ring(side, side, net="VDD")
    (x0, y0), (x1, y1) = ring.cell.bounding_box()
    guard = guard_ring(tech.snap(x1 - x0), tech.snap(y1 - y0), kind="p", net="VSS")
    (x0, y0), (x1, y1) = guard.cell.bounding_box()
    return (x1 - x0) * (y1 - y0)


def _box_size(box):
    """Area in um² and perimeter in um of a box."""
    x0, y0, x1, y1 = box
    return (x1 - x0) * (y1 - y0), 2 * ((x1 - x0) + (y1 - y0))


# log stack recovery

def stack_recovery(curve, between, into, below, peak, gap, recovered=RECOVERED):
    """Time in s for the upper stack device to carry a share of the pulse after a 0 A gap.

    curve gives a device's drain current for a gate-source voltage. between is
    the capacitance from IN to MID, into from IN to ground and below from MID
    to ground. The stack starts settled at the peak, is left at 0 A for the
    gap and is then driven with the peak again.
    """
    for name, value in (("between", between), ("into", into), ("below", below), ("peak", peak), ("gap", gap)):
        if not (math.isfinite(value) and value > 0):
            raise SizingError(f"{name} = {value!r} is not a positive number")
    matrix = np.array([[between + into, -between], [-between, between + below]])
    inverse = np.linalg.inv(matrix)
    middle = curve.voltage(peak)
    start = np.array([middle + curve.voltage(peak), middle])

    def right_side(drive):
        def derivative(_, state):
            upper = curve.current(state[0] - state[1])
            lower = curve.current(state[1])
            return inverse @ np.array([drive - upper, upper - lower])
        return derivative

    droop = solve_ivp(right_side(0.0), (0.0, gap), start, method="Radau", rtol=1e-8, atol=1e-12)
    if not droop.success:
        raise SizingError(f"the stack droop did not integrate: {droop.message}")

    def recovered_event(_, state):
        return curve.current(state[0] - state[1]) - recovered * peak

    recovered_event.terminal = True
    recovered_event.direction = 1
    limit = 100 * gap
    rise = solve_ivp(right_side(peak), (0.0, limit), droop.y[:, -1], method="Radau", rtol=1e-8, atol=1e-12, events=recovered_event)
    if not rise.success or not rise.t_events[0].size:
        raise SizingError(f"the stack did not recover to {recovered:.0%} of {peak:.3g} A within {limit:.3g} s")
    return float(rise.t_events[0][0])


# report

def report(result, stream=sys.stdout):
    capacitors = result["capacitors"]
    print(f"averaging  ω0 = {result['averaging']['omega0']:.1f} rad/s, Q = {result['averaging']['q']:.4f}", file=stream)
    i0 = result["bias"]["i0"]
    print(f"bias       I0 = IBIAS / {result['bias']['units']}, " + ", ".join(f"{name} {value * 1e9:.2f} nA" for name, value in i0.items()), file=stream)
    print(f"capacitors C1 = {capacitors['c1'] * 1e12:.3f} pF ({capacitors['units'][0]} units), "
          f"C2 = {capacitors['c2'] * 1e12:.3f} pF ({capacitors['units'][1]} units), "
          f"MiM unit {capacitors['unit_side_um']:.2f} um square", file=stream)
    print(file=stream)
    print(f"{'corner':<8} {'n':>6} {'C1 pF':>8} {'C2 pF':>8} {'ω0 rad/s':>10} {'ω0 share':>9} {'Q':>7}", file=stream)
    for name, figures in result["corners"].items():
        print(f"{name:<8} {figures['n']:6.3f} {figures['c1'] * 1e12:8.3f} {figures['c2'] * 1e12:8.3f} "
              f"{figures['omega0']:10.1f} {figures['omega0'] / result['averaging']['omega0']:9.3f} {figures['q']:7.4f}", file=stream)
    print(file=stream)
    print(f"{'cell':<11} {'device':<6} {'kind':<15} {'W um':>6} {'L um':>6} {'fingers':>7} {'units':>5} current", file=stream)
    for device in result["devices"]:
        print(f"{device['cell']:<11} {device['name']:<6} {device['device']:<15} {device['w']:6g} {device['l']:6g} "
              f"{device['fingers']:7d} {device['units']:5d} {device['current']}", file=stream)
    print(file=stream)
    for check in result["checks"]:
        verdict = ("PASS" if check["passed"] else "FAIL") if check["gating"] else ("met" if check["passed"] else "unmet")
        print(f"{verdict:<5} {check['name']}: {check['figure']:.4g} {check['unit']} "
              f"({'at most' if check['sense'] == 'max' else 'at least'} {check['limit']:g}, margin {check['margin']:.4g}) "
              f"at {check['where']}" + (f"; {check['note']}" if check["note"] else ""), file=stream)


def load(path=OUTPUT, part="cells"):
    """One part of what make sizing wrote, by default the cells' devices, for the cell generators."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SizingError(f"no sizing at {path}; run make sizing")
    try:
        result = json.loads(path.read_text())
        return result[part]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SizingError(f"{path} is not a sizing result with {part}: {error!r}") from None


def sized_capacitors(path=OUTPUT):
    """The MiM unit side in um and the unit counts that the sizing gives lowpass2."""
    capacitors = load(path, "capacitors")
    try:
        return capacitors["unit_side_um"], capacitors["units"]
    except (KeyError, TypeError) as error:
        raise SizingError(f"{path} gives no capacitors: {error!r}") from None


def mirror_sizes(cell, group, cells=None):
    """The device, w, l, fingers and ratios of a mirror that the sizing gives.

    group names the devices, the reference first. Each must be there, and all
    must share one device, w, l and fingers.
    """
    devices = (load() if cells is None else cells).get(cell, {})
    shapes = set()
    ratios = []
    for name in group:
        if name not in devices:
            raise SizingError(f"the sizing gives no {name} for {cell}")
        entry = devices[name]
        try:
            shapes.add((entry["device"], entry["w"], entry["l"], entry["fingers"]))
            ratios.append(entry["units"])
        except (KeyError, TypeError) as error:
            raise SizingError(f"the sizing gives {name} of {cell} without {error}") from None
    if len(shapes) != 1:
        raise SizingError(f"the sizing gives {', '.join(group)} of {cell} unequal units {sorted(shapes)}")
    device, w, l, fingers = shapes.pop()
    return {"device": device, "w": w, "l": l, "fingers": fingers, "ratios": tuple(ratios)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizes the RMS detector and checks its budgets.")
    parser.add_argument("output", nargs="?", default=str(OUTPUT), help="where to write the sizing, default build/sizing.json")
    parser.add_argument("--devices", default=str(DEVICE_TABLE), help="device characterisation table")
    parser.add_argument("--leakage", default=str(LEAKAGE_TABLE), help="junction characterisation table")
    parser.add_argument("--limits", default=str(LIMITS), help="locked limits of the detector")
    args = parser.parse_args(argv)
    try:
        result = Sizing(args.devices, args.leakage, args.limits).run()
    except (SizingError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(result, indent=1, default=float) + "\n")
    report(result)
    failed = [check for check in result["checks"] if check["gating"] and not check["passed"]]
    if failed:
        print(f"sizing: {len(failed)} check(s) failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
