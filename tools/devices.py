#!/usr/bin/env python3
"""Transistor count of a subcircuit, expanded through its instances, with each child's share."""

import argparse
import sys


def read_subcircuits(paths):
    cells = {}
    for path in paths:
        name = None
        lines = []
        with open(path) as netlist:
            for raw in netlist:
                line = raw.split("$", 1)[0].rstrip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                else:
                    lines.append(line)
        for line in lines:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            key = fields[0].lower()
            if key == ".subckt":
                if name is not None:
                    raise ValueError(f"{path}: .subckt {fields[1]} inside {name}")
                name = fields[1]
                cells[name] = {"devices": 0, "instances": []}
            elif key == ".ends":
                name = None
            elif name is None:
                continue
            elif key.startswith("n"):
                cells[name]["devices"] += 1
            elif key.startswith("x"):
                nodes = [field for field in fields[1:] if "=" not in field]
                cells[name]["instances"].append(nodes[-1])
        if name is not None:
            raise ValueError(f"{path}: .subckt {name} has no .ends")
    return cells


def count(cells, name, trail=()):
    if name not in cells:
        raise ValueError(f"no subcircuit {name}")
    if name in trail:
        raise ValueError(f"{name} instantiates itself")
    cell = cells[name]
    return cell["devices"] + sum(count(cells, child, trail + (name,)) for child in cell["instances"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--table", action="store_true", help="one row a child instance type")
    args = parser.parse_args()
    try:
        cells = read_subcircuits(args.netlists)
        total = count(cells, args.top)
        if args.table:
            own = cells[args.top]["devices"]
            children = {}
            for child in cells[args.top]["instances"]:
                children[child] = children.get(child, 0) + 1
            for child, copies in sorted(children.items()):
                each = count(cells, child)
                print(f"{child} {copies} {each} {copies * each}")
            if own:
                print(f"{args.top} 1 {own} {own}")
    except (OSError, ValueError) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    print(f"{args.top}_devices = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
