import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from decks import inline  # noqa: E402
DECK = ROOT / "benches" / "settle.sp"
SCHEMATIC = ROOT / "cells" / "ota.spice"
FIGURE = "step_int2_mv"
MARGIN_S = 5e-9  # past the last sample the figure reads, ten time steps of the deck's 0.5 ns

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
LET = re.compile(r"^let\s+(\w+)\s*=\s*(.+)$", re.IGNORECASE)
MEAS_AT = re.compile(r"^meas\s+tran\s+(\w+)\s+find\s+.*\bat\s*=\s*\$&(\w+)\s*$", re.IGNORECASE)
MEAS = re.compile(r"^meas\s+\w+\s+(\w+)\b", re.IGNORECASE)
ECHO = re.compile(r'^echo\s+"(\w+)\s*=\s*\$&(\w+)"', re.IGNORECASE)
HOLD = re.compile(r"^\.param\s+hold\s*=", re.IGNORECASE)
TRAN = re.compile(r"^tran\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
WORD = re.compile(r"[A-Za-z_]\w*")
EXTRACTED_NAME = re.compile(r"^X\d+$")
SCHEMATIC_NAMES = ("xm1p", "xm1n", "xmtail", "xm6p", "xm6n")  # in cells/ota.spice, never in Magic's netlist


class BenchError(Exception):
    pass


# NETLIST SUBSTITUTION
def joined(lines):
    """SPICE cards with their + continuations joined."""
    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def find_block(lines, name):
    """First and last line index of .subckt NAME ... .ends."""
    start = None
    for index, line in enumerate(lines):
        match = SUBCKT.match(line.strip())
        if start is None and match and match.group(1).lower() == name:
            start = index
        elif start is not None and ENDS.match(line.strip()):
            return start, index
    raise BenchError(f"no complete .subckt {name} in the netlist")


def devices(block):
    return [card.split()[0] for card in joined(block[1:-1]) if card[:1] in "xXmMrRcC" and card.split()]


def check_extracted(block):
    """Magic's OTA: every instance renumbered X0..Xn, and its wiring capacitors present."""
    names = devices(block)
    instances = [name for name in names if name[0] in "xX"]
    if not instances or not all(EXTRACTED_NAME.match(name) for name in instances):
        odd = [name for name in instances if not EXTRACTED_NAME.match(name)][:3]
        raise BenchError(f"the OTA in the netlist is not Magic's extraction (instances {odd or 'none'})")
    if not any(name[0] in "cC" for name in names):
        raise BenchError("the extracted OTA carries no wiring capacitance")
    return len(instances)


def check_schematic(block):
    names = {name.lower() for name in devices(block)}
    missing = [name for name in SCHEMATIC_NAMES if name not in names]
    if missing:
        raise BenchError(f"the substituted OTA lacks the schematic's devices {missing}")


def substitute(netlist, schematic):
    """The netlist with its extracted OTA replaced by the schematic's subcircuits."""
    start, end = find_block(netlist, "ota")
    check_extracted(netlist[start:end + 1])
    own = {SUBCKT.match(line.strip()).group(1).lower() for line in schematic if SUBCKT.match(line.strip())}
    others = {SUBCKT.match(line.strip()).group(1).lower() for line in netlist[:start] + netlist[end + 1:]
              if SUBCKT.match(line.strip())}
    if own & others:
        raise BenchError(f"the schematic's subcircuits {sorted(own & others)} already exist in the netlist")
    result = netlist[:start] + schematic + netlist[end + 1:]
    begin, finish = find_block(result, "ota")
    check_schematic(result[begin:finish + 1])
    return result


# EARLY STOP
def stop_variables(control, figure):
    """Time variables of the measures that the printed figure is computed from."""
    lets, measures, echoed = {}, {}, None
    for line in control:
        text = line.strip()
        match = LET.match(text)
        if match:
            lets.setdefault(match.group(1), match.group(2))
        match = MEAS_AT.match(text)
        if match:
            measures[match.group(1)] = match.group(2)
        elif MEAS.match(text):
            measures.setdefault(MEAS.match(text).group(1), None)
        match = ECHO.match(text)
        if match and match.group(1) == figure:
            echoed = match.group(2)
    if echoed is None:
        raise BenchError(f"the deck prints no {figure}")

    found, pending, seen = [], [echoed], set()
    while pending:
        name = pending.pop()
        if name in seen:
            continue
        seen.add(name)
        if name in measures:
            if measures[name] is None:
                raise BenchError(f"measure {name} is not read at a fixed time, so no stop time can be set")
            found.append(measures[name])
        elif name in lets:
            pending.extend(WORD.findall(lets[name]))
    if not found:
        raise BenchError(f"{figure} depends on no measure")
    return sorted(set(found))


def time_lets(control, variables):
    """The let lines that the time variables need, in the deck's order, for use before the run."""
    lets = [(LET.match(line.strip()), line) for line in control]
    definitions = {match.group(1): match.group(2) for match, _ in reversed(lets) if match}
    needed, pending = set(), list(variables)
    while pending:
        name = pending.pop()
        if name in definitions and name not in needed:
            needed.add(name)
            pending.extend(WORD.findall(definitions[name]))
    for name in variables:
        if name not in definitions:
            raise BenchError(f"time {name} is not defined by a let")
    lines, placed = [], set()
    for match, line in lets:
        if match and match.group(1) in needed and match.group(1) not in placed:
            lines.append(line.strip())
            placed.add(match.group(1))
    return lines


def deck(body, header, netlist, title):
    """The settle deck, inlined, run only until the samples that the figure reads.

    The step does not need the deck's held phases, so they are set back to their normal length. KLU gave
    the same step in every printed digit as the default solver on the extracted OTA at tt, in 50 s of
    CPU against 88 s.
    """
    lines = [line for line in body[1:] if line.strip().lower() not in (".end",)]
    holds = [i for i, line in enumerate(lines) if HOLD.match(line.strip())]
    if len(holds) != 1:
        raise BenchError(f"expected one .param hold in the deck, found {len(holds)}")
    lines[holds[0]] = ".param hold=0"
    try:
        start = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
        end = next(i for i, line in enumerate(lines) if line.strip().lower() == ".endc")
    except StopIteration:
        raise BenchError("the deck has no .control section") from None
    control = lines[start + 1:end]
    trans = [(i, TRAN.match(line.strip())) for i, line in enumerate(control) if TRAN.match(line.strip())]
    if len(trans) != 1:
        raise BenchError(f"expected one transient, found {len(trans)}")
    run, found = trans[0]
    step = found.group(1)

    variables = stop_variables(control, FIGURE)
    latest = variables[0]
    for name in variables[1:]:
        latest = f"0.5 * ({latest} + {name} + abs({latest} - {name}))"
    control = (control[:run] + time_lets(control, variables)
               + [f"let stop_at = {latest} + {MARGIN_S}", f"tran {step} $&stop_at"]
               + control[run + 1:])
    return "\n".join([title, f".include {header}", f".include {netlist}"] + lines[:start]
                     + [".options klu", ".control", "set num_threads=1"] + control + ["quit", ".endc", ".end", ""])


# RUNS
def read_figure(text, figure=FIGURE):
    values = re.findall(rf"^{figure}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{len(values)} values of {figure} in the log, one expected")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"{figure} reads {values[0]!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{figure} reads {value}")
    return value


def simulate(path, log, command=("ngspice", "-b")):
    with open(log, "w") as out:
        code = subprocess.call([*command, str(path)], stdout=out, stderr=subprocess.STDOUT, cwd=path.parent)
    if code != 0:
        raise BenchError(f"ngspice failed on {path.name} (exit {code})")
    return read_figure(Path(log).read_text())


def match_pct(extracted, schematic):
    if schematic == 0:
        raise BenchError("the schematic step is zero")
    return 100.0 * abs(extracted - schematic) / abs(schematic)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"ota_match: environment: {error} missing", file=sys.stderr)
        return 1
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()

    try:
        cells = netlist.read_text().splitlines()
        schematic_netlist = run_dir / "cells_schematic_ota.spice"
        schematic_netlist.write_text("\n".join(substitute(cells, SCHEMATIC.read_text().splitlines())) + "\n")
        body = inline(DECK)
        steps, seconds = {}, {}
        for view, cell_netlist in (("extracted", netlist.resolve()), ("schematic", schematic_netlist)):
            path = run_dir / f"settle_{view}.sp"
            path.write_text(deck(body, header, cell_netlist, f"HOULA integrator 2 step, {view} OTA"))
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            steps[view] = simulate(path, run_dir / f"settle_{view}.log")
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            seconds[view] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        match = match_pct(steps["extracted"], steps["schematic"])
    except (BenchError, OSError) as error:
        print(f"ota_match: {error}", file=sys.stderr)
        return 1

    print(f"step_int2_extracted_mv = {steps['extracted']:.4f}")
    print(f"step_int2_schematic_mv = {steps['schematic']:.4f}")
    print(f"step_int2_match_pct = {match:.4f}")
    print(f"cpu_extracted_s = {seconds['extracted']:.1f}")
    print(f"cpu_schematic_s = {seconds['schematic']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
