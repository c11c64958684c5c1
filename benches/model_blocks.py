import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
STD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PARALLEL = 1  # the sign-off counts the bench as one job
TRIM_CODES = 16
SEL_BITS = 5
COMPARATORS = 4
CAPS = ("cin1", "cdac1", "cf1", "c2s", "c2d", "cf2")

# deck name, needs the kit's standard cells; longest first
DECK_LIST = (
    ("string_comparators", True),
    ("ota", True),
    ("caps", False),
)

TABLES = ("loop.txt", "noise.txt", "step.txt", "levels.txt")

FATAL = re.compile(r"\berror\b|\bfatal\b|aborted|interrupted|timestep too small|singular matrix|no such vector|"
                   r"no such command|is not a valid|undefined parameter|unable to open|too (few|many) parameters|"
                   r"could not find|can't find|reads (high|low) at", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BlockError(RuntimeError):
    pass


# NUMBERS

def finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BlockError(f"{what}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise BlockError(f"{what}: {number} is not finite")
    return number


def read_figures(text, names):
    """Values printed as 'name = value', each expected exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BlockError(f"{match.group(1)} printed twice")
            found[match.group(1)] = finite(match.group(2), match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"not printed: {', '.join(missing)}")
    return found


def read_table(path, columns):
    """A wrdata file written with wr_singlescale and wr_vecnames, as a dict of column lists."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"{path}: {error}") from None
    if not lines:
        raise BlockError(f"{path}: empty")
    names = lines[0].split()
    if names[1:] != list(columns):
        raise BlockError(f"{path}: columns {names[1:]}, expected {list(columns)}")
    table = {name: [] for name in ["scale"] + list(columns)}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BlockError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(table, fields):
            table[name].append(finite(field, f"{path}:{number}"))
    if not table["scale"]:
        raise BlockError(f"{path}: no data")
    return table


# LOOP GAIN

def loop_gain(frequency, real, imag, low=10.0, high=1e3):
    """Top of the low-frequency plateau of |T|.

    The fixture's inductors and 1 GOhm plate resistors lower |T| below about 50 Hz, so the largest
    value up to 1 kHz is taken rather than the first point. It must lie within 10 degrees of zero
    phase, or the loop is not negative feedback.
    """
    points = [(math.hypot(re_, im_), math.degrees(math.atan2(im_, re_)))
              for f, re_, im_ in zip(frequency, real, imag) if low <= f <= high]
    if not points:
        raise BlockError(f"no loop gain between {low} and {high} Hz")
    magnitude, phase = max(points)
    if abs(phase) > 10:
        raise BlockError(f"loop gain {magnitude:.4g} at {phase:.1f} degrees is not negative feedback")
    return magnitude


def unity_frequency(frequency, real, imag):
    """First fall of |T| through 1, interpolated on log scales."""
    magnitude = [math.hypot(re_, im_) for re_, im_ in zip(real, imag)]
    for i in range(1, len(magnitude)):
        if magnitude[i - 1] >= 1 > magnitude[i]:
            f0, f1 = math.log(frequency[i - 1]), math.log(frequency[i])
            m0, m1 = math.log(magnitude[i - 1]), math.log(magnitude[i])
            return math.exp(f0 + (f1 - f0) * m0 / (m0 - m1))
    raise BlockError("loop gain never falls through 1")


# NOISE

def integrate_power_law(frequency, density, low, high):
    """Integral of a density sampled on a log grid, each interval taken as a power law."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise BlockError(f"noise from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover {low}..{high}")
    total = 0.0
    for f0, f1, s0, s1 in zip(frequency, frequency[1:], density, density[1:]):
        if s0 <= 0 or s1 <= 0:
            raise BlockError(f"noise density {min(s0, s1):.3g} is not positive")
        if f1 <= f0:
            raise BlockError("noise frequencies do not rise")
        a, b = max(f0, low), min(f1, high)
        if a >= b:
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        at_a = s0 * (a / f0) ** slope
        if abs(slope + 1) < 1e-9:
            total += at_a * a * math.log(b / a)
        else:
            total += at_a * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return total


def density_at(frequency, density, target):
    for f0, f1, s0, s1 in zip(frequency, frequency[1:], density, density[1:]):
        if f0 <= target <= f1:
            if s0 <= 0 or s1 <= 0:
                raise BlockError(f"noise density {min(s0, s1):.3g} is not positive")
            return s0 * (s1 / s0) ** (math.log(target / f0) / math.log(f1 / f0))
    raise BlockError(f"no noise density at {target:.4g} Hz")


# SLEW

def slew_rate(time_points, values, edges, width, landing=10e-9):
    """Largest |dx/dt| the OTA itself makes in each window [edge, edge + width].

    When the phase rises, the switches first share charge between the OTA's output load and the
    capacitor plates, within about 2 ns and up to ten times faster than the OTA can slew. The OTA's
    part starts where x lies farthest from its final value within the landing time, and only the
    slope from there on is taken.
    """
    worst = None
    for edge in edges:
        window = [i for i, t in enumerate(time_points) if edge <= t <= edge + width]
        if len(window) < 3:
            raise BlockError(f"fewer than 3 points from {edge:.4g} s")
        final = values[window[-1]]
        landed = [i for i in window if time_points[i] <= edge + landing]
        start = max(landed, key=lambda i: abs(values[i] - final))
        for i in range(start, window[-1]):
            step = time_points[i + 1] - time_points[i]
            if step <= 0:
                raise BlockError("time does not rise")
            slope = abs(values[i + 1] - values[i]) / step
            worst = slope if worst is None else max(worst, slope)
    if worst is None:
        raise BlockError("no window for the slew")
    return worst


# STRING

def dac_levels(table):
    """Levels indexed [trim code][SEL bit] from a DC sweep, each pair present exactly once."""
    levels = [[None] * SEL_BITS for _ in range(TRIM_CODES)]
    for code, sel, level in zip(table["v(code)"], table["v(sel)"], table["level"]):
        k, j = round(code), round(sel)
        if abs(code - k) > 1e-3 or abs(sel - j) > 1e-3 or not (0 <= k < TRIM_CODES and 0 <= j < SEL_BITS):
            raise BlockError(f"sweep point code {code}, sel {sel} is off the grid")
        if levels[k][j] is not None:
            raise BlockError(f"code {k}, sel {j} appears twice")
        levels[k][j] = level
    missing = [(k, j) for k in range(TRIM_CODES) for j in range(SEL_BITS) if levels[k][j] is None]
    if missing:
        raise BlockError(f"{len(missing)} code and SEL pairs missing, first {missing[0]}")
    return levels


def reference(table):
    values = table["reference"]
    if max(values) - min(values) > 1e-9:
        raise BlockError("the applied reference moved during the sweep")
    return values[0]


# DECKS

def std_cells():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BlockError("PDK_ROOT is not set, so the kit's standard cells can't be found")
    path = Path(pdk) / STD_CELLS
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    return path


def write_deck(name, header, netlist, run_dir, cells):
    lines = (DECKS / f"{name}.sp").read_text().splitlines()
    includes = [f".include {header}", f".include {netlist}"]
    if cells:
        includes.append(f".include {std_cells()}")
    text = "\n".join(lines[:1] + includes + [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]) + "\n"
    path = Path(run_dir) / f"{name}.sp"
    path.write_text(text)
    return path


def check_log(name, log):
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        if FATAL.search(line):
            raise BlockError(f"{name}: {line.strip()}")
    return text


def run_decks(decks, run_dir):
    """Runs (name, path) pairs, PARALLEL at a time, and returns each log's text."""
    pending = list(decks)
    running = []
    logs = {}
    failures = []
    while pending or running:
        while pending and len(running) < PARALLEL:
            name, path = pending.pop(0)
            log = Path(run_dir) / f"{name}.log"
            with open(log, "w") as stream:
                try:
                    process = subprocess.Popen(["ngspice", "-b", str(path)], stdout=stream,
                                               stderr=subprocess.STDOUT, cwd=run_dir)
                except OSError as error:
                    raise BlockError(f"{name}: ngspice does not start: {error}") from None
            running.append((name, log, process))
        name, log, process = running.pop(0)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        print(f"model_blocks: {name} {usage.ru_utime + usage.ru_stime:.1f} s CPU", file=sys.stderr)
        try:
            logs[name] = check_log(name, log)
        except BlockError as error:
            failures.append(f"{error} (ngspice exit {process.returncode})")
            continue
        if process.returncode != 0:
            failures.append(f"{name}: ngspice exit {process.returncode}, see {log}")
    if failures:
        raise BlockError("; ".join(failures))
    return logs


def measure(header, netlist, run_dir):
    run_dir = Path(run_dir)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BlockError(f"{path} is missing")
    # a file left by an earlier run must not stand in for one that a deck failed to write
    for name in TABLES:
        (run_dir / name).unlink(missing_ok=True)
    decks = [(name, write_deck(name, header, netlist, run_dir, cells)) for name, cells in DECK_LIST]
    logs = run_decks(decks, run_dir)

    # OTA loop, noise and slew, all from one instance
    loop = read_table(run_dir / "loop.txt", ("t1_re", "t1_im", "t2_re", "t2_im"))
    noise = read_table(run_dir / "noise.txt", ("inoise",))
    noise_total = read_figures(logs["ota"], ["inoise_total"])["inoise_total"]
    frequency, density = noise["scale"], noise["inoise"]
    integrated = integrate_power_law(frequency, density, frequency[0], frequency[-1])
    if not 0.98 < integrated / noise_total < 1.02:
        raise BlockError(f"integrated noise {integrated:.4g} V2 against ngspice's {noise_total:.4g} V2")

    # slew
    step = read_table(run_dir / "step.txt", ("x",))
    edges = read_figures(logs["ota"], ["edge_0", "edge_1", "phase_width"])

    # string and comparators
    levels = read_table(run_dir / "levels.txt", ("v(code)", "v(sel)", "level", "reference"))
    names = [f"threshold_{k}" for k in range(COMPARATORS)] + [f"flip_{k}" for k in range(COMPARATORS)]
    search = read_figures(logs["string_comparators"], names)
    thresholds = [search[f"threshold_{k}"] for k in range(COMPARATORS)]
    offsets = [search[f"flip_{k}"] - search[f"threshold_{k}"] for k in range(COMPARATORS)]

    # capacitors
    sides = read_figures(logs["caps"], [f"{cap}_{side}" for cap in CAPS for side in "pn"])
    for name, value in sides.items():
        if value <= 0:
            raise BlockError(f"{name} = {value} is not a capacitance")

    params = {
        "ota_loop_gain_int1": loop_gain(loop["scale"], loop["t1_re"], loop["t1_im"]),
        "ota_loop_gain_int2": loop_gain(loop["scale"], loop["t2_re"], loop["t2_im"]),
        "ota_unity_int1_hz": unity_frequency(loop["scale"], loop["t1_re"], loop["t1_im"]),
        "ota_unity_int2_hz": unity_frequency(loop["scale"], loop["t2_re"], loop["t2_im"]),
        "ota_slew_v_per_s": slew_rate(step["scale"], step["x"], [edges["edge_0"], edges["edge_1"]],
                                      edges["phase_width"]),
        "ota_noise_white_v2_per_hz": density_at(frequency, density, 1e6),
        "ota_noise_inband_v2": integrate_power_law(frequency, density, 10.0, 1e4),
        "comparator_offsets_v": offsets,
        "thresholds_v": thresholds,
        "dac_levels_v": dac_levels(levels),
        "vref_v": reference(levels),
        "caps_f": {cap: (sides[f"{cap}_p"] + sides[f"{cap}_n"]) / 2 for cap in CAPS},
    }
    return params


# COMMAND LINE

def figure_lines(params):
    lines = []
    for key, value in params.items():
        if key == "dac_levels_v":
            for k, row in enumerate(value):
                lines.extend(f"dac_level_{k:02d}_{j} = {level:.9g}" for j, level in enumerate(row))
        elif key == "caps_f":
            lines.extend(f"cap_{name}_f = {cap:.6g}" for name, cap in value.items())
        elif isinstance(value, list):
            lines.extend(f"{key}_{i} = {item:.6g}" for i, item in enumerate(value))
        else:
            lines.append(f"{key} = {value:.6g}")
    return lines


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        print(f"model_blocks: {error} is not set", file=sys.stderr)
        return 1
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    start_wall = time.monotonic()
    try:
        params = measure(header, netlist, run_dir)
    except BlockError as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_blocks: {cpu.ru_utime + cpu.ru_stime - start_cpu.ru_utime - start_cpu.ru_stime:.1f} s CPU, "
          f"{time.monotonic() - start_wall:.1f} s wall", file=sys.stderr)
    print("\n".join(figure_lines(params)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
