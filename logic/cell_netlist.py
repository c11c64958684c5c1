import argparse
import re
import sys
import tomllib
from pathlib import Path

# The kit's Verilog lists a cell's pins in another order than its SPICE .subckt line, and write_spice
# leaves the power pins unconnected. Stubs are therefore written from the SPICE lines, and the power
# pins are tied to vdd and vss by name afterwards.
POWER = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}


def read_subckts(kit_spice):
    cells = {}
    for line in Path(kit_spice).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            fields = line.split()
            cells[fields[1]] = fields[2:]
    if not cells:
        sys.exit(f"no .subckt line in {kit_spice}")
    return cells


def read_directions(liberty):
    directions = {}
    cell = pin = None
    for line in Path(liberty).read_text().splitlines():
        found = re.match(r'\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', line)
        if found:
            cell, pin = found.group(1), None
            directions[cell] = {}
            continue
        found = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
        if found:
            pin = found.group(1)
            continue
        found = re.match(r'\s*direction\s*:\s*"?(\w+)"?\s*;', line)
        if found and cell and pin:
            directions[cell][pin] = found.group(1)
            pin = None
    return directions


def write_stubs(args):
    cells = read_subckts(args.kit_spice)
    directions = read_directions(args.liberty)
    lines = []
    for name, pins in cells.items():
        lines.append("(* blackbox *)")
        lines.append(f"module {name} ({', '.join(pins)});")
        for pin in pins:
            lines.append(f"  {directions.get(name, {}).get(pin, 'inout')} {pin};")
        lines.append("endmodule")
    Path(args.output).write_text("\n".join(lines) + "\n")


def expected_ports(wrapper, subckt):
    text = Path(wrapper).read_text().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == subckt:
            return fields[1:-1]
    sys.exit(f"no instance of {subckt} in {wrapper}")


def spice_name(net):
    net = re.sub(r"\.(\d+)$", r"\1", net)
    return "n" + net if net.isdigit() else net


def finish(args):
    cells = read_subckts(args.kit_spice)
    directions = read_directions(args.liberty)
    ports = expected_ports(args.wrapper, args.name)
    instances = []
    alias = {}

    # write_spice prints the top module bare, one line an element
    for line in Path(args.raw).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].upper().startswith("V") and fields[3:] == ["DC", "0"]:
            alias[fields[1]] = fields[2]
        elif fields[0].upper().startswith("X"):
            instances.append(fields)
        else:
            sys.exit(f"unexpected line in {args.raw}: {line}")

    # Zero-volt jumpers join two names of one net. The port name is kept where there is one.
    def resolve(net):
        name = spice_name(net)
        while net in alias:
            net = alias[net]
            if spice_name(net) in ports:
                name = spice_name(net)
        return name if name in ports else spice_name(net)

    for first, second in alias.items():
        if spice_name(first) in ports and spice_name(second) in ports:
            sys.exit(f"ports {first} and {second} are one net, buffer one of them")

    body = []
    used = set()
    for fields in instances:
        cell = fields[-1]
        if cell not in cells:
            sys.exit(f"{cell} is not a kit cell")
        pins = cells[cell]
        nets = fields[1:-1]
        if len(nets) != len(pins):
            sys.exit(f"{fields[0]}: {len(nets)} nets for the {len(pins)} pins of {cell}")
        for index, pin in enumerate(pins):
            if pin in POWER:
                nets[index] = POWER[pin]
            elif nets[index].startswith("_NC") and directions.get(cell, {}).get(pin) == "output":
                nets[index] = f"{fields[0]}_{pin}_open".lower()
            elif nets[index].startswith("_NC"):
                sys.exit(f"{fields[0]}: pin {pin} of {cell} is unconnected")
            else:
                nets[index] = resolve(nets[index])
        used.add(cell)
        body.append(" ".join([fields[0]] + nets + [cell]))

    seen = {net for line in body for net in line.split()[1:-1]}
    missing = [port for port in ports if port not in seen]
    if missing:
        sys.exit(f"ports missing from the netlist: {' '.join(missing)}")

    # signoff supplies only the kit cells that the configuration lists
    if args.config:
        listed = tomllib.loads(Path(args.config).read_text())["library"]["cells"]
        unlisted = sorted(used - set(listed))
        if unlisted:
            sys.exit(f"cells missing from [library] cells of {args.config}: {' '.join(unlisted)}")

    lines = [f".subckt {args.name} " + " ".join(ports)] + body + [f".ends {args.name}"]
    wrapped = []
    for line in lines:
        while len(line) > 110:
            cut = line.rfind(" ", 0, 110)
            wrapped.append(line[:cut])
            line = "+" + line[cut:]
        wrapped.append(line)
    Path(args.output).write_text("\n".join(wrapped) + "\n")
    Path(args.output).with_suffix(".cells").write_text("\n".join(sorted(used)) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Kit-cell stubs and the SPICE netlist of the control")
    commands = parser.add_subparsers(dest="command", required=True)

    stubs = commands.add_parser("stubs", help="Verilog blackboxes in the kit's SPICE pin order")
    stubs.add_argument("kit_spice")
    stubs.add_argument("liberty")
    stubs.add_argument("output")
    stubs.set_defaults(run=write_stubs)

    spice = commands.add_parser("finish", help="power pins tied and ports ordered as the wrapper")
    spice.add_argument("raw")
    spice.add_argument("kit_spice")
    spice.add_argument("liberty")
    spice.add_argument("wrapper")
    spice.add_argument("output")
    spice.add_argument("--name", default="ctrl_gates")
    spice.add_argument("--config", help="signoff configuration that must list every cell used")
    spice.set_defaults(run=finish)

    args = parser.parse_args()
    args.run(args)


if __name__ == "__main__":
    main()
