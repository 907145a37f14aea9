"""Measures the kit's thick-oxide devices and junctions at every corner of the detector's specification."""

import argparse
import concurrent.futures
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy.interpolate import CubicSpline

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "characterise"
LIMITS = ROOT / "signoff" / "rms_detector.limits.toml"
LIBRARY = Path("sky130A", "libs.tech", "combined", "sky130.lib.spice")

# diode-connected devices
DEVICES = {"nfet_g5v0d10v5": ("nfet_diode.sp", 1), "pfet_g5v0d10v5": ("pfet_diode.sp", -1)}
WIDTH = 10
LENGTHS = (0.5, 1, 1.5, 2, 4, 8)
CURRENTS = (1e-11, 3e-11, 1e-10, 3e-10, 1e-9, 3e-9, 1e-8, 3e-8, 1e-7, 3e-7, 1e-6, 3e-6, 1e-5, 3e-5, 1e-4)
SWEEP_STEP = 0.01
SWEEP_MARGIN = 0.1
FREQUENCY = 1e3

# The sweep's interpolated gate voltage must meet the operating point at each
# current of the table within this much.
VGS_AGREEMENT = 1e-6

JUNCTIONS = "junctions.sp"
LEAKAGE_FIGURES = (
    "nfet_drain_a_per_um2", "nfet_drain_a_per_um",
    "pfet_drain_a_per_um2", "pfet_drain_a_per_um",
    "pw2dn_a_per_um2", "pw2dn_a_per_um",
    "pw2dn_1v0_f_per_um2", "pw2dn_1v0_f_per_um",
    "pw2dn_2v5_f_per_um2", "pw2dn_2v5_f_per_um",
    "nfet_off_current_a",
)
DEVICE_COLUMNS = ("corner", "device", "w_um", "l_um", "current_a", "vgs_v", "n", "gm_over_id", "cgg_f")
LEAKAGE_COLUMNS = ("corner", *LEAKAGE_FIGURES)

WORKERS = 4
TIMEOUT = 600
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# start-up file of every run, as signoff writes it for this kit
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
ERROR = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|no such command|"
    r"Unable to open|^\s*Undefined parameter|^Too (few|many) parameters|could not be found"
)
PLACEHOLDER = re.compile(r"\b(KIT|TEMPERATURE|WIDTH|LENGTH|SWEEP_START|SWEEP_STOP|SWEEP_STEP|CURRENTS|FREQUENCY)\b")
SWEEP_COLUMNS = ("v-sweep", "v(log_current)", "v(gate)")
POINT_COLUMNS = ("current_a", "vgs_v", "cgg_f")


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def thermal_voltage(self):
        return BOLTZMANN * (self.temp + 273.15) / CHARGE


@dataclass(frozen=True)
class Run:
    deck: str
    corner: Corner
    device: str = ""
    length: float = 0.0

    @property
    def folder(self):
        stem = Path(self.deck).stem
        return Path(self.corner.name, f"{stem}_l{self.length:g}" if self.device else stem)


# corners

def read_corners(path=LIMITS):
    try:
        entries = tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read the corners of {path}: {error}") from None
    if not entries:
        raise CharacteriseError(f"{path} lists no [[corner]]")
    corners = []
    for entry in entries:
        missing = [key for key in ("name", "process", "temp") if key not in entry]
        if missing:
            raise CharacteriseError(f"{path}: a corner has no {', '.join(missing)}")
        if not isinstance(entry["temp"], (int, float)) or isinstance(entry["temp"], bool):
            raise CharacteriseError(f"{path}: corner {entry['name']} has temp {entry['temp']!r}, which is not a number")
        corner = Corner(entry["name"], entry["process"], float(entry["temp"]), entry.get("res", "typ"), entry.get("cap", "typ"))
        if corner.name in [other.name for other in corners]:
            raise CharacteriseError(f"{path}: corner {corner.name} is listed twice")
        for part in (corner.res, corner.cap):
            if part not in ("typ", "low", "high"):
                raise CharacteriseError(f"{path}: corner {corner.name} has res or cap {part!r}, not typ, low or high")
        if (corner.res == "typ") != (corner.cap == "typ"):
            raise CharacteriseError(f"{path}: corner {corner.name} moves only one of res and cap")
        corners.append(corner)
    return corners


# tools and kit

def ngspice_version():
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice is not on PATH")
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CharacteriseError(f"ngspice -v failed: {error}") from None
    match = re.search(r"\bngspice-(\d+\S*)", done.stdout + done.stderr)
    if match is None:
        raise CharacteriseError("ngspice -v prints no version")
    return f"ngspice-{match[1]}"


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise CharacteriseError(f"no kit library at {path}")
    return path


def _section(path, name):
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if match is None:
        raise CharacteriseError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def kit(path, corner):
    """The cards that load the kit at the corner, composed as signoff composes them."""
    text = "\n".join(_section(path, corner.process))

    # The kit's sections pair the passive corners with typical devices only, so
    # we swap the resistor and capacitor files in, as signoff does.
    if corner.res != "typ":
        if "res_nom" not in text or "cap_nom" not in text:
            raise CharacteriseError(f"section {corner.process} of {path} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")

    for line in text.split("\n"):
        if line.startswith(".include ") and not Path(line.split(maxsplit=1)[1]).is_file():
            raise CharacteriseError(f"kit file {line.split(maxsplit=1)[1]} is missing")
    return text


# runs

def plan(corners):
    runs = []
    for corner in corners:
        for device, (deck, _) in DEVICES.items():
            runs += [Run(deck, corner, device, length) for length in LENGTHS]
        runs.append(Run(JUNCTIONS, corner))
    return runs


def deck_text(run, kit_text):
    values = {"KIT": kit_text, "TEMPERATURE": f"{run.corner.temp:g}"}
    if run.device:
        values |= {
            "WIDTH": f"{WIDTH:g}",
            "LENGTH": f"{run.length:g}",
            "SWEEP_START": f"{math.log10(CURRENTS[0]) - SWEEP_MARGIN:g}",
            "SWEEP_STOP": f"{math.log10(CURRENTS[-1]) + SWEEP_MARGIN:g}",
            "SWEEP_STEP": f"{SWEEP_STEP:g}",
            "CURRENTS": " ".join(f"{current:g}" for current in CURRENTS),
            "FREQUENCY": f"{FREQUENCY:g}",
        }
    path = DECKS / run.deck
    try:
        template = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read deck {path}: {error}") from None
    unfilled = sorted(set(PLACEHOLDER.findall(template)) - set(values))
    if unfilled:
        raise CharacteriseError(f"deck {path} has {', '.join(unfilled)}, which a run of {run.folder} does not fill")
    return PLACEHOLDER.sub(lambda match: values[match[1]], template)


def simulate(run, out, kit_text, timeout=TIMEOUT):
    """Runs one deck in a fresh folder of its own and returns its log."""
    folder = Path(out) / run.folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck_text(run, kit_text))
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder)}
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as expired:
        partial = [part.decode(errors="replace") if isinstance(part, bytes) else part or ""
                   for part in (expired.stdout, expired.stderr)]
        (folder / "run.log").write_text("".join(partial))
        raise CharacteriseError(f"{folder}: ngspice did not finish within {timeout:g} s") from None
    except OSError as error:
        raise CharacteriseError(f"{folder}: cannot start ngspice: {error}") from None

    # We capture stdout and stderr apart and join them after, so that a warning
    # never lands inside a printed number.
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise CharacteriseError(f"{folder}: ngspice exited with code {done.returncode}, see run.log")
    return log


def simulate_all(runs, out, kit_texts, workers=WORKERS, timeout=TIMEOUT):
    """{run: log} for every run. The first failure stops the runs not yet started."""
    logs, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(simulate, run, out, kit_texts[run.corner], timeout): run for run in runs}
        for future in concurrent.futures.as_completed(futures):
            if future.cancelled():
                continue
            try:
                logs[futures[future]] = future.result()
            except CharacteriseError as error:
                failures.append(str(error))
                for other in futures:
                    other.cancel()
    if failures:
        raise CharacteriseError("\n".join(sorted(failures)))
    return logs


# log parsing

def check_errors(text, where):
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if errors:
        raise CharacteriseError(f"{where}: ngspice reported: " + "; ".join(errors[:3]))


def number(text, what, where):
    if NUMBER.fullmatch(text) is None:
        raise CharacteriseError(f"{where}: {what} is not a number: {text!r}")
    return float(text)


def figures(text, names, where):
    """{name: value} of the lines 'name = value' that print writes, each name exactly once."""
    found = {}
    for line in text.split("\n"):
        match = re.fullmatch(r"(\w+)\s*=\s*(.*)", line.strip())
        if match and match[1] in names:
            found.setdefault(match[1], []).append(match[2].strip())
    problems = [f"figure {name} is missing" for name in names if name not in found]
    problems += [f"figure {name} is printed {len(values)} times" for name, values in found.items() if len(values) > 1]
    if problems:
        raise CharacteriseError(f"{where}: " + "; ".join(problems))
    return {name: number(found[name][0], f"figure {name}", where) for name in names}


def tables(text, where):
    """{column names: rows} of every table that print writes, each row a list of floats."""
    lines = text.split("\n")
    found = {}
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] != ["Index"]:
            continue
        columns = tuple(words[1:])
        if columns in found:
            raise CharacteriseError(f"{where}: table {' '.join(columns)} is printed twice")
        rows = []
        for row in lines[index + 2:]:
            if not re.match(r"\d+\t", row):
                break
            fields = row.split()
            what = f"row {len(rows)} of table {' '.join(columns)}"
            if fields[0] != str(len(rows)) or len(fields) != len(columns) + 1:
                raise CharacteriseError(f"{where}: {what} is garbled: {row.strip()!r}")
            rows.append([number(field, what, where) for field in fields[1:]])
        found[columns] = rows
    return found


def printed_table(found, columns, where):
    if columns not in found:
        raise CharacteriseError(f"{where}: table {' '.join(columns)} is missing")
    if not found[columns]:
        raise CharacteriseError(f"{where}: table {' '.join(columns)} is empty")
    return found[columns]


def device_rows(run, text, where):
    """One row of DEVICE_COLUMNS for each current of CURRENTS."""
    check_errors(text, where)
    found = tables(text, where)
    sweep = printed_table(found, SWEEP_COLUMNS, where)
    points = printed_table(found, POINT_COLUMNS, where)

    # sweep
    exponents = [row[1] for row in sweep]
    gates = [row[2] for row in sweep]
    steps = [later - earlier for earlier, later in zip(exponents, exponents[1:])]
    if len(sweep) < 4 or min(steps) <= 0 or max(steps) > SWEEP_STEP * 1.001:
        raise CharacteriseError(f"{where}: the sweep is not a rising current in steps of at most {SWEEP_STEP:g} decade")
    low, high = math.log10(CURRENTS[0]), math.log10(CURRENTS[-1])
    if exponents[0] > low - 3 * SWEEP_STEP + 1e-6 or exponents[-1] < high + 3 * SWEEP_STEP - 1e-6:
        raise CharacteriseError(f"{where}: the sweep runs from 10^{exponents[0]:g} to 10^{exponents[-1]:g} A, "
                                f"short of {CURRENTS[0]:g} to {CURRENTS[-1]:g} A")
    spline = CubicSpline([exponent * math.log(10) for exponent in exponents], gates)

    # operating points
    by_current = {}
    for current, vgs, cgg in points:
        current = next((value for value in CURRENTS if math.isclose(current, value, rel_tol=1e-6)), current)
        if current in by_current:
            raise CharacteriseError(f"{where}: the operating point at {current:g} A is printed twice")
        by_current[current] = (vgs, cgg)
    missing = [f"{current:g}" for current in CURRENTS if current not in by_current]
    extra = [f"{current:g}" for current in by_current if current not in CURRENTS]
    if missing or extra:
        raise CharacteriseError(f"{where}: operating points missing at {', '.join(missing) or 'none'} A, "
                                f"unexpected at {', '.join(extra) or 'none'} A")

    _, polarity = DEVICES[run.device]
    rows = []
    for current in CURRENTS:
        vgs, cgg = by_current[current]
        swept = float(spline(math.log(current)))
        slope = polarity * float(spline(math.log(current), 1))
        if abs(swept - vgs) > VGS_AGREEMENT:
            raise CharacteriseError(f"{where}: at {current:g} A the sweep gives {swept:.6g} V "
                                    f"and the operating point {vgs:.6g} V")
        if slope <= 0:
            raise CharacteriseError(f"{where}: |Vgs| does not rise with the current at {current:g} A")
        if cgg <= 0:
            raise CharacteriseError(f"{where}: the gate capacitance at {current:g} A is {cgg:g} F")
        n = slope / run.corner.thermal_voltage
        rows.append((run.corner.name, run.device, WIDTH, run.length, current, vgs, n, 1 / slope, cgg))
    return rows


def leakage_row(run, text, where):
    check_errors(text, where)
    values = figures(text, LEAKAGE_FIGURES, where)
    backwards = [name for name, value in values.items() if value <= 0]
    if backwards:
        raise CharacteriseError(f"{where}: not positive, so a junction or its reading is reversed: {', '.join(backwards)}")
    return (run.corner.name, *values.values())


def parse(run, text, where):
    return device_rows(run, text, where) if run.device else [leakage_row(run, text, where)]


# tables

def table_text(header, columns, rows):
    lines = [f"# {line}" for line in header] + [",".join(columns)]
    lines += [",".join(value if isinstance(value, str) else f"{value:.7g}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def write_tables(texts):
    """Writes {path: text} so that either every table is replaced or none is."""
    staged = {path: path.with_name(path.name + ".new") for path in texts}
    for path, text in texts.items():
        staged[path].write_text(text)
    for path, new in staged.items():
        new.replace(path)


def characterise(out, tables_folder=None, workers=WORKERS, timeout=TIMEOUT, limits=LIMITS):
    version = ngspice_version()
    kit_library = library()
    corners = read_corners(limits)
    kit_texts = {corner: kit(kit_library, corner) for corner in corners}
    runs = plan(corners)

    logs = simulate_all(runs, out, kit_texts, workers, timeout)
    device_table, leakage_table, problems = [], [], []
    for run in runs:
        try:
            rows = parse(run, logs[run], Path(out) / run.folder)
        except CharacteriseError as error:
            problems.append(str(error))
            continue
        (device_table if run.device else leakage_table).extend(rows)
    if problems:
        raise CharacteriseError("\n".join(problems))

    source = f"{version}, kit {kit_library.parents[2]}, run on {datetime.date.today().isoformat()}."
    generated = "Generated by python -m rastercells.characterise from the decks in benches/characterise. Do not edit."
    device_header = [
        generated, source,
        f"Each device is diode-connected with its body on its source, W = {WIDTH:g} um, one finger. vgs_v is signed.",
        "n and gm_over_id come from dVgs/d(ln I) of the sweep, so gm_over_id includes gds.",
        f"cgg_f is the capacitance of the gate and drain node to source and body, from an AC analysis at {FREQUENCY:g} Hz.",
    ]
    leakage_header = [
        generated, source,
        "Leakage is the reverse current at 3.3 V per um2 of area or per um of perimeter.",
        "Capacitance is that of pw2dn at 1.0 V or 2.5 V reverse bias, per um2 or per um.",
        "nfet_off_current_a is the channel current of a W = 10 um, L = 1 um nfet at VGS = 0 and VDS = 3.3 V.",
    ]
    tables_folder = Path(tables_folder or DECKS)
    write_tables({
        tables_folder / "devices.csv": table_text(device_header, DEVICE_COLUMNS, device_table),
        tables_folder / "leakage.csv": table_text(leakage_header, LEAKAGE_COLUMNS, leakage_table),
    })
    return len(runs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="folder for the run folders, for example build/characterise")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        count = characterise(args.out)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterise: {count} runs in {time.monotonic() - start:.0f} s, tables in {DECKS.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
