"""Writes the datasheet's performance table from a sign-off run's values.csv.

    python3 doc/plots/table.py build/signoff/houla/spec/values.csv "CI run of <commit>"

The table goes between the TABLE markers of doc/datasheet.md.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DATASHEET = ROOT / "doc" / "datasheet.md"
CONFIGS = ("signoff/houla.limits.toml", "signoff/houla.toml")
START, END = "<!-- TABLE -->", "<!-- END TABLE -->"

# rows that print as one line, the worst of the group
GROUPS = {
    r"string_level_(tp|hp|hn|tn)_\d+": "String level sigma, each of +-t and +-t/2 at every trim code (20 samples)",
    r"string_half_\d+": "String +t/2 against t/2 sigma at every trim code (20 samples)",
    r"comparator_offset_\d": "Comparator offset sigma, each of the four comparators (20 samples)",
}


def rows():
    found = []
    for name in CONFIGS:
        found.extend(tomllib.loads((ROOT / name).read_text()).get("spec", []))
    return found


def source(row):
    bench = row["figure"].split(".")[0]
    drawn = "OTA, comparators and string extracted"
    if bench == "model":
        return f"model, block figures from transistors ({drawn})"
    if bench == "agree":
        if row["figure"] == "agree.model_error_fsr_pct":
            return f"model against transistors ({drawn})"
        return f"transistors, {drawn}"
    if bench == "logic":
        return "RTL (Icarus)"
    if bench == "flow":
        return "routed netlist (OpenROAD)"
    if bench == "caps":
        return "schematic"
    if bench == "string":
        return "string extracted"
    if bench in ("offset", "comparator"):
        return "comparator extracted"
    if bench == "stability":
        return "transistors, OTA and comparators extracted"
    return f"transistors, {drawn}"


def limit(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return f"at most {row['max']:g} {unit}".strip()


# the flow times its own Liberty corners, so its slack rows name those instead of the sign-off corner
LIBERTY = {"flow.slack_slow_ns": "ss_100C_1v60 Liberty", "flow.slack_fast_ns": "ff_n40C_1v95 Liberty",
           "flow.slack_cold_ns": "ss_n40C_1v60 Liberty"}


def worst(row, values):
    """The value nearest its limit, and where it was taken."""
    def margin(item):
        value = item[0]
        sides = []
        if "min" in row:
            sides.append(value - row["min"])
        if "max" in row:
            sides.append(row["max"] - value)
        return min(sides)
    return min(values, key=margin)


def table(values_csv, run):
    values = {}
    with open(values_csv) as handle:
        for entry in csv.DictReader(handle):
            values.setdefault(entry["row"], []).append((float(entry["value"]), entry["where"]))

    lines = [f"Every figure is the worst over the corners and samples of its row, from the {run}.", "",
             "| Row | Limit | Worst | Where | Source |", "|---|---|---|---|---|"]
    done = set()
    for row in rows():
        name = row["name"]
        group = next((pattern for pattern in GROUPS if re.fullmatch(pattern, name)), None)
        if group:
            if group in done:
                continue
            done.add(group)
            members = [r for r in rows() if re.fullmatch(group, r["name"])]
            found = [item for r in members for item in values.get(r["name"], [])]
            if len(found) < len(members):
                raise SystemExit(f"rows of {group}* lack figures in {values_csv}")
            about, reference = GROUPS[group], members[0]
        else:
            if name not in values:
                raise SystemExit(f"row {name} has no figure in {values_csv}")
            found, about, reference = values[name], row.get("about", name).split(". ")[0], row
        value, where = worst(reference, found)
        where = LIBERTY.get(reference.get("figure"), where)
        stretch = " (stretch)" if row.get("stretch") and "stretch" not in about else ""
        lines.append(f"| {about}{stretch} | {limit(reference)} | {value:.4g} | {where} | {source(reference)} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    text = DATASHEET.read_text()
    pattern = re.compile(re.escape(START) + r".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise SystemExit(f"{DATASHEET} has no {START} ... {END} section")
    generated = f"{START}\n{table(sys.argv[1], sys.argv[2])}\n{END}"
    DATASHEET.write_text(pattern.sub(lambda _: generated, text))


if __name__ == "__main__":
    main()
