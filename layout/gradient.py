"""Level, threshold and trim-step shifts of the string DAC under a linear sheet-resistance gradient.

    python3 layout/gradient.py build/gds/string_dac.placement
"""

import argparse
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "string_dac.spice"

GRADIENT_PER_UM = 1e-4  # 1 % per 100 um
PPM_PER_RATIO = 5e5  # the span is half of the 2 V full scale
DIRECTIONS = {"+x": (1.0, 0.0), "-x": (-1.0, 0.0), "+y": (0.0, 1.0), "-y": (0.0, -1.0)}
CODES = 16
THRESHOLDS = ("th3", "th2", "th1", "th0")
SUB_STRINGS = ("tn", "hn", "hp", "tp")


def load_generator():
    spec = importlib.util.spec_from_file_location("string_dac_gen", ROOT / "cells" / "gen" / "string_dac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GENERATOR = load_generator()


# NETLIST
def read_resistors(text):
    """Every res_high_po of the netlist as (name, node_a, node_b, w, l), in netlist order."""
    resistors = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 5 or not fields[0].lower().startswith("x") or fields[4] != "sky130_fd_pr__res_high_po":
            continue
        values = dict(field.split("=", 1) for field in fields[5:] if "=" in field)
        if "w" not in values or "l" not in values:
            raise ValueError(f"resistor without w or l: {line}")
        resistors.append((fields[0], fields[1], fields[2], float(values["w"]), float(values["l"])))
    if not resistors:
        raise ValueError("no res_high_po in the netlist")
    return resistors


def head_and_body(width, length):
    """Head and body resistance of one strip at nominal sheet resistance, as the netlist was sized."""
    weff = width - GENERATOR.WIDTH_LOSS
    head = GENERATOR.HEAD_OHM_UM / (weff + GENERATOR.HEAD_WIDTH_GROWTH)
    body = GENERATOR.BODY_OHM_SQ * (length + GENERATOR.LENGTH_GROWTH) / weff
    return head, body


# PLACEMENT FILE
def read_placement(text, names):
    """Body centres by instance name; every listed resistor exactly once, nothing else."""
    places = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"line {number}: expected NAME X Y, got {line!r}")
        name = fields[0]
        try:
            x, y = float(fields[1]), float(fields[2])
        except ValueError:
            raise ValueError(f"line {number}: coordinates are not numbers: {line!r}") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise ValueError(f"line {number}: coordinates are not finite: {line!r}")
        if name in places:
            raise ValueError(f"line {number}: {name} is placed twice")
        places[name] = (x, y)
    missing = [name for name in names if name not in places]
    extra = sorted(set(places) - set(names))
    if missing or extra:
        raise ValueError(f"placement does not match the netlist: missing {missing[:5]}, unknown {extra[:5]}"
                         f" ({len(missing)} missing, {len(extra)} unknown)")
    return places


def in_line_placement(resistors, spacing=1.5):
    """Every resistor side by side along x in netlist order, the plain layout that is compared."""
    places, x = {}, 0.0
    for name, _, _, width, _ in resistors:
        places[name] = (x + width / 2, 0.0)
        x += width + spacing
    return places


# NETWORK
def node_voltages(resistors, ohms, high="top", low="bot"):
    """DC node voltages with high at 1 and low at 0; nodes on no path to either are an error."""
    nodes = sorted({node for _, a, b, _, _ in resistors for node in (a, b)} - {high, low})
    index = {node: i for i, node in enumerate(nodes)}
    touched = {node for _, a, b, _, _ in resistors for node in (a, b)}
    if high not in touched or low not in touched:
        raise ValueError(f"no resistor reaches {high} or {low}")
    matrix = np.zeros((len(nodes), len(nodes)))
    rhs = np.zeros(len(nodes))
    fixed = {high: 1.0, low: 0.0}
    for (_, a, b, _, _), ohm in zip(resistors, ohms):
        conductance = 1.0 / ohm
        for here, there in ((a, b), (b, a)):
            if here in fixed:
                continue
            matrix[index[here], index[here]] += conductance
            if there in fixed:
                rhs[index[here]] += conductance * fixed[there]
            else:
                matrix[index[here], index[there]] -= conductance
    solution = np.linalg.solve(matrix, rhs)
    voltages = dict(zip(nodes, solution))
    voltages.update(fixed)
    return voltages


def resistances(resistors, places, gradient, direction):
    """Strip resistances with the body scaled by the gradient about the placement's centroid."""
    points = np.array([places[name] for name, *_ in resistors])
    centre = points.mean(axis=0)
    unit = np.array(direction)
    ohms = []
    for (name, _, _, width, length), point in zip(resistors, points):
        head, body = head_and_body(width, length)
        ohms.append(head + body * (1.0 + gradient * float(np.dot(point - centre, unit))))
    return ohms


# FIGURES
def read_outs(voltages):
    """Every level, threshold and trim step that the DAC and the comparators see, by name."""
    outs = {}
    for name in SUB_STRINGS:
        for code in range(CODES):
            outs[f"level_{name}_{code:02d}"] = voltages[f"{name}_k{code}"]
        for code in range(CODES - 1):
            outs[f"step_{name}_{code:02d}"] = voltages[f"{name}_k{code + 1}"] - voltages[f"{name}_k{code}"]
    outs["level_mid"] = voltages["vmid"]
    for name in THRESHOLDS:
        outs[f"threshold_{name}"] = voltages[name]
    return outs


def worst(errors):
    """The entry of largest magnitude, as (name, signed value)."""
    if not errors:
        raise ValueError("no figures")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


def shifts(resistors, places, gradient=GRADIENT_PER_UM):
    """For each direction, the worst shift in ppm of full scale and the figure it belongs to."""
    nominal = read_outs(node_voltages(resistors, [sum(head_and_body(w, l)) for _, _, _, w, l in resistors]))
    report = {}
    for label, direction in DIRECTIONS.items():
        moved = read_outs(node_voltages(resistors, resistances(resistors, places, gradient, direction)))
        errors = {key: (moved[key] - nominal[key]) * PPM_PER_RATIO for key in nominal}
        report[label] = worst(errors)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("placement", type=Path)
    args = parser.parse_args(argv)
    resistors = read_resistors(NETLIST.read_text())
    places = read_placement(args.placement.read_text(), [name for name, *_ in resistors])
    for title, chosen in (("drawn", places), ("in-line", in_line_placement(resistors))):
        for label, (name, value) in shifts(resistors, chosen).items():
            print(f"{title} {label}: worst {value:+.2f} ppm at {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
