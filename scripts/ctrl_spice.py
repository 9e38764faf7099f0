#!/usr/bin/env python3
"""Mixer control netlist to SPICE"""

import re
import sys

PORTS = ["en", "hl", "on", "on_n", "hi", "hi_n"]
SUPPLIES = ["VDD", "VSS"]


def fail(message):
    sys.exit(f"ctrl_spice: {message}")


def read_kit_pins(path):
    pins = {}
    with open(path) as kit:
        for line in kit:
            fields = line.split()
            if len(fields) > 2 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    if not pins:
        fail(f"no .subckt lines in {path}")
    return pins


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def net_name(token):
    token = token.strip()
    if token.startswith("\\"):
        token = token[1:]
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token):
        fail(f"cannot read net '{token}'")
    return token


def parse_verilog(path):
    with open(path) as source:
        text = strip_comments(source.read())

    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1 or modules[0][0] != "mixer_ctrl":
        fail(f"expected one module mixer_ctrl in {path}")
    _, header, body = modules[0]
    header_ports = [net_name(port) for port in header.split(",")]
    if sorted(header_ports) != sorted(PORTS):
        fail(f"ports {header_ports} differ from {PORTS}")

    instances = []
    aliases = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "wire"):
            if "[" in statement:
                fail(f"vector declaration not supported: {statement}")
            continue
        if keyword == "assign":
            match = re.fullmatch(r"assign (\S+) = (\S+)", statement)
            if not match:
                fail(f"cannot read assignment: {statement}")
            aliases.append((net_name(match.group(1)), net_name(match.group(2))))
            continue
        match = re.fullmatch(r"(\w+) (\S+) \((.*)\)", statement)
        if not match:
            fail(f"cannot read statement: {statement}")
        cell, name, connections = match.groups()
        pins = {}
        for connection in connections.split(","):
            pin = re.fullmatch(r"\s*\.(\w+)\s*\(\s*(\S+)\s*\)\s*", connection)
            if not pin:
                fail(f"cannot read connection '{connection}' of {name}")
            pins[pin.group(1)] = net_name(pin.group(2))
        instances.append((cell, net_name(name), pins))
    if not instances:
        fail("no cell instances found")
    return instances, aliases


def resolve_aliases(aliases):
    # join assigned nets, keeping the port name where there is one
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        left_root, right_root = find(left), find(right)
        if left_root == right_root:
            continue
        if left_root in PORTS and right_root in PORTS:
            fail(f"ports {left_root} and {right_root} are shorted")
        if right_root in PORTS:
            left_root, right_root = right_root, left_root
        parent[right_root] = left_root
    return find


def spice_net(net, find):
    net = find(net)
    if net in PORTS:
        return net
    return "n" + re.sub(r"[^A-Za-z0-9]", "_", net).strip("_")


def main():
    if len(sys.argv) != 4:
        fail("usage: ctrl_spice.py NETLIST.v KIT.spice OUT.spice")
    verilog_path, kit_path, out_path = sys.argv[1:]

    print(f"ctrl_spice: reading {verilog_path}")
    kit_pins = read_kit_pins(kit_path)
    instances, aliases = parse_verilog(verilog_path)
    find = resolve_aliases(aliases)

    lines = ["* Mixer control on kit standard cells, written by scripts/ctrl_spice.py from the Yosys netlist",
             ".subckt mixer_ctrl " + " ".join(PORTS + SUPPLIES)]
    driven = set()
    for index, (cell, name, pins) in enumerate(instances):
        if cell not in kit_pins:
            fail(f"cell {cell} of {name} is not in {kit_path}")
        order = kit_pins[cell]
        signal_pins = [pin for pin in order if pin not in SUPPLIES]
        if sorted(signal_pins) != sorted(pins):
            fail(f"{name} connects {sorted(pins)}, {cell} has {sorted(signal_pins)}")
        nets = [pin if pin in SUPPLIES else spice_net(pins[pin], find) for pin in order]
        driven.add(nets[0])
        lines.append(f"x{index + 1} " + " ".join(nets) + f" {cell}")
    lines.append(".ends mixer_ctrl")

    # check that every output is driven
    for port in PORTS[2:]:
        if port not in driven:
            fail(f"output {port} is driven by no cell")

    with open(out_path, "w") as out:
        out.write("\n".join(lines) + "\n")
    print(f"ctrl_spice: wrote {len(instances)} cells to {out_path}")


if __name__ == "__main__":
    main()
