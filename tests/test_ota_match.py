import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ota_match  # noqa: E402

LOG = """Circuit: HOULA integrator 2 step, extracted OTA
Error: measure  a1_before  find(AT) : out of interval
b0_before           =  1.809100e-03
step_int1_mv = -499.9
step_int1_return_mv =
step_int2_mv = -246.758
held_drift_int2_mv =
"""

EXTRACTED = """* cells
.subckt ota vdd vss sum1p outp
X0 xn vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.232 pd=2.18 as=0.232 ps=2.18 w=0.8 l=1
X1 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
+ ad=0.725 pd=5.29 as=0.725 ps=5.29
Cw0 outp sum1p 1.2e-15
.ends
.subckt bias vdd vss
xm1 vdd vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
""".splitlines()

SCHEMATIC = (ROOT / "cells" / "ota.spice").read_text().splitlines()


# FIGURE FROM THE LOG
def test_reads_the_step_and_ignores_empty_figures():
    assert ota_match.read_figure(LOG) == pytest.approx(-246.758)


@pytest.mark.parametrize("text", [
    LOG.replace("step_int2_mv = -246.758\n", ""),
    LOG.replace("-246.758", ""),
    LOG.replace("-246.758", "-246.7x"),
    LOG.replace("-246.758", "nan"),
    LOG + "step_int2_mv = -246.758\n",
])
def test_missing_garbled_or_repeated_step_fails(text):
    with pytest.raises(ota_match.BenchError):
        ota_match.read_figure(text)


def test_match_is_relative_to_the_schematic_in_both_orders():
    # -247.6 against -249.6 mV is 0.80 % of the schematic's step, and 0.81 % the other way round
    assert ota_match.match_pct(-247.6, -249.6) == pytest.approx(0.8013, abs=1e-4)
    assert ota_match.match_pct(-249.6, -247.6) == pytest.approx(0.8078, abs=1e-4)
    assert ota_match.match_pct(-250.0, -250.0) == 0.0
    with pytest.raises(ota_match.BenchError):
        ota_match.match_pct(-1.0, 0.0)


# NGSPICE RUN
def test_failed_ngspice_run_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* empty\n")
    crash = (sys.executable, "-c", "import sys; print('step_int2_mv = -246.758'); sys.exit(1)")
    with pytest.raises(ota_match.BenchError, match="ngspice failed"):
        ota_match.simulate(deck, tmp_path / "run.log", command=crash)


def test_run_that_prints_no_step_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* empty\n")
    silent = (sys.executable, "-c", "print('step_int1_mv = -499.9')")
    with pytest.raises(ota_match.BenchError):
        ota_match.simulate(deck, tmp_path / "run.log", command=silent)


def test_good_run_returns_its_step(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* empty\n")
    good = (sys.executable, "-c", f"print({LOG!r})")
    assert ota_match.simulate(deck, tmp_path / "run.log", command=good) == pytest.approx(-246.758)


# SUBSTITUTION
def test_schematic_replaces_the_extracted_ota():
    result = ota_match.substitute(EXTRACTED, SCHEMATIC)
    text = "\n".join(result)
    assert "X0 xn vcp" not in text and "Cw0" not in text
    assert "xm1p xp inpi tail" in text
    assert ".subckt bias vdd vss" in text
    assert text.count(".subckt ota ") == 1


def test_schematic_in_place_of_extraction_fails():
    once = ota_match.substitute(EXTRACTED, SCHEMATIC)
    with pytest.raises(ota_match.BenchError, match="not Magic's extraction"):
        ota_match.substitute(once, SCHEMATIC)


def test_extraction_without_capacitance_fails():
    bare = [line for line in EXTRACTED if not line.startswith("Cw")]
    with pytest.raises(ota_match.BenchError, match="capacitance"):
        ota_match.substitute(bare, SCHEMATIC)


def test_missing_ota_fails():
    with pytest.raises(ota_match.BenchError, match="no complete"):
        ota_match.substitute(EXTRACTED[8:], SCHEMATIC)


def test_substitute_without_schematic_devices_fails():
    stub = [".subckt ota vdd vss sum1p outp", "R1 vdd vss 1k", ".ends"]
    with pytest.raises(ota_match.BenchError, match="schematic's devices"):
        ota_match.substitute(EXTRACTED, stub)


# EARLY STOP
def test_stop_follows_the_settle_deck():
    body = ota_match.inline(ota_match.DECK)
    deck = ota_match.deck(body, "header.spice", "cells.spice", "title")
    control = deck[deck.index(".control"):]
    run = control.index("tran 0.5n $&stop_at")
    assert control.index("let time_b0_end") < run
    assert control.index("let stop_at") < run
    assert "\nrun\n" not in control
    assert deck.count("step_int2_mv") == 1
    assert ".param hold=0" in deck and ".param hold=1u" not in deck


def test_stop_takes_the_later_sample():
    control = ["let late = 3e-6", "let early = 1e-6",
               "meas tran late_v find v(x) at=$&late", "meas tran early_v find v(x) at=$&early",
               "let step = early_v - late_v", 'echo "step_mv = $&step"']
    assert ota_match.stop_variables(control, "step_mv") == ["early", "late"]


@pytest.mark.parametrize("control", [
    ["let a = 1e-6", "meas tran m find v(x) when v(y)=0.5", "let step = m", 'echo "step_mv = $&step"'],
    ["let a = 1e-6", "meas tran m find v(x) at=$&a", "let step = m", 'echo "other_mv = $&step"'],
    ["let step = 2", 'echo "step_mv = $&step"'],
])
def test_figure_without_a_fixed_stop_fails(control):
    with pytest.raises(ota_match.BenchError):
        ota_match.stop_variables(control, "step_mv")
