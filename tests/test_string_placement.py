import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import gradient  # noqa: E402

PLACEMENT = ROOT / "build" / "gds" / "string_dac.placement"
BOUND_PPM = 10.0

DIVIDER = """.subckt divider top bot tap
xa tap bot vss sky130_fd_pr__res_high_po w=5 l=20
xb top tap vss sky130_fd_pr__res_high_po w=5 l=20
.ends
"""


def divider_shift(places):
    resistors = gradient.read_resistors(DIVIDER)
    nominal = gradient.node_voltages(resistors, [sum(gradient.head_and_body(w, l)) for *_, w, l in resistors])
    ohms = gradient.resistances(resistors, places, gradient.GRADIENT_PER_UM, (1.0, 0.0))
    moved = gradient.node_voltages(resistors, ohms)
    return (moved["tap"] - nominal["tap"]) * gradient.PPM_PER_RATIO


# DRAWN STRING
@pytest.fixture(scope="module")
def string():
    resistors = gradient.read_resistors(gradient.NETLIST.read_text())
    assert PLACEMENT.exists(), f"{PLACEMENT} is missing: run make layout"
    places = gradient.read_placement(PLACEMENT.read_text(), [name for name, *_ in resistors])
    return resistors, places


def test_drawn_placement_holds_every_level_threshold_and_step(string):
    resistors, places = string
    report = gradient.shifts(resistors, places)
    for label, (name, value) in report.items():
        print(f"drawn {label}: {value:+.2f} ppm at {name}")
    assert set(report) == {"+x", "-x", "+y", "-y"}
    assert all(abs(value) <= BOUND_PPM for _, value in report.values()), report


def test_in_line_order_moves_them_more(string):
    resistors, places = string
    drawn = max(abs(value) for _, value in gradient.shifts(resistors, places).values())
    in_line = max(abs(value) for _, value in gradient.shifts(resistors, gradient.in_line_placement(resistors)).values())
    print(f"worst drawn {drawn:.2f} ppm, in-line {in_line:.1f} ppm")
    assert in_line > BOUND_PPM
    assert in_line > 10 * drawn


# KNOWN ANSWERS
def test_divider_across_the_gradient():
    # Bodies at -50 and +50 um from the centroid are 0.5 % low and high. With the heads the tap
    # ratio moves by -0.5 % * body / (2 * (head + body)) of the span.
    head, body = gradient.head_and_body(5, 20)
    expected = -0.005 * body / (2 * (head + body)) * gradient.PPM_PER_RATIO
    assert divider_shift({"xa": (0.0, 0.0), "xb": (100.0, 0.0)}) == pytest.approx(expected, rel=1e-3)
    assert divider_shift({"xa": (100.0, 0.0), "xb": (0.0, 0.0)}) == pytest.approx(-expected, rel=1e-3)
    assert divider_shift({"xa": (0.0, -80.0), "xb": (0.0, 80.0)}) == pytest.approx(0.0, abs=1e-9)


def test_matched_pair_about_the_centre_does_not_move():
    text = DIVIDER.replace("xb top tap", "xc tap bot vss sky130_fd_pr__res_high_po w=5 l=20\nxb top tap")
    text += "xd top tap vss sky130_fd_pr__res_high_po w=5 l=20\n"
    resistors = gradient.read_resistors(text)
    places = {"xa": (-30.0, 0.0), "xc": (30.0, 0.0), "xb": (-30.0, 10.0), "xd": (30.0, 10.0)}
    nominal = gradient.node_voltages(resistors, [sum(gradient.head_and_body(w, l)) for *_, w, l in resistors])
    moved = gradient.node_voltages(resistors, gradient.resistances(resistors, places, 1e-4, (1.0, 0.0)))
    assert moved["tap"] == pytest.approx(nominal["tap"], abs=1e-7)


@pytest.mark.parametrize("errors", [{"a": 1.0, "b": -5.0}, {"b": -5.0, "a": 1.0}])
def test_worst_is_the_largest_magnitude_in_either_order(errors):
    assert gradient.worst(errors) == ("b", -5.0)


# BAD PLACEMENT FILES
NAMES = ["xa", "xb"]


@pytest.mark.parametrize("text", [
    "xa 0 0\n",
    "xa 0 0\nxb 1 1\nxc 2 2\n",
    "xa 0 0\nxb 1\n",
    "xa 0 0\nxb one 1\n",
    "xa 0 0\nxb nan 1\n",
    "xa 0 0\nxa 1 1\nxb 2 2\n",
    "",
])
def test_garbled_or_incomplete_placement_fails(text):
    with pytest.raises(ValueError):
        gradient.read_placement(text, NAMES)


def test_comments_and_blank_lines_are_skipped():
    places = gradient.read_placement("# name x y\n\nxa 0 0\nxb 1.5 -2\n", NAMES)
    assert places == {"xa": (0.0, 0.0), "xb": (1.5, -2.0)}


def test_netlist_without_resistors_fails():
    with pytest.raises(ValueError):
        gradient.read_resistors(".subckt empty a b\n.ends\n")
