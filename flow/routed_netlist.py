#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "pitram_cal"
VARIANT = "base"
SUBCKT = "pitram_cal_gates"
SUPPLIES = ["VDD", "VSS"]
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FLOP_MASTER = re.compile(r"^sg13g2_s?df")
# Yosys names a mapped register REG$_DFF_PN0_, REG$_DFFE_PN1P_ and so on, the digit being its reset value.
REGISTER = re.compile(r"^(?P<register>.+)\$_[A-Z]+_[NP]{1,3}(?P<reset>[01]?)[NP]?_$")
SPEF_UNITS_FF = {"FF": 1.0, "PF": 1e3, "NF": 1e6}


class NetlistError(Exception):
    pass


def results_folder(work):
    return Path(work) / "results" / PLATFORM / DESIGN / VARIANT


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from error


def unescape(name):
    # Verilog escapes a whole name with a leading backslash, DEF and SPEF each special character.
    if name.startswith("\\"):
        return name[1:]
    return re.sub(r"\\(.)", r"\1", name)


def spice_name(name):
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


# KIT CELLS
def read_subckts(path):
    cells = {}
    name = None
    for line in read_text(path).splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name]["devices"] += 1
    if not cells:
        raise NetlistError(f"{path}: no .subckt")
    return cells


# VERILOG
TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|\S")


def verilog_statements(path):
    text = read_text(path)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    statement = []
    for token in TOKEN.findall(text):
        if token == ";":
            yield statement
            statement = []
        elif token == "endmodule":
            if statement:
                raise NetlistError(f"{path}: statement without ';' before endmodule")
        else:
            statement.append(token)
    if statement:
        raise NetlistError(f"{path}: statement without ';' at the end")


def parse_net(tokens, where):
    if not tokens:
        return None
    if len(tokens) == 1 and re.match(r"[A-Za-z_\\]", tokens[0]):
        return unescape(tokens[0])
    if len(tokens) == 4 and tokens[1] == "[" and tokens[2].isdigit() and tokens[3] == "]":
        return f"{unescape(tokens[0])}[{tokens[2]}]"
    raise NetlistError(f"{where}: connection '{' '.join(tokens)}' is not a net or a bus bit")


def parse_instance(tokens, where):
    if len(tokens) < 4 or tokens[2] != "(" or tokens[-1] != ")":
        raise NetlistError(f"{where}: cannot read '{' '.join(tokens[:6])}'")
    master, name = tokens[0], unescape(tokens[1])
    body = tokens[3:-1]
    pins = {}
    position = 0
    while position < len(body):
        if body[position] == ",":
            position += 1
            continue
        if body[position] != "." or position + 2 >= len(body) or body[position + 2] != "(" \
                or ")" not in body[position + 3:]:
            raise NetlistError(f"{where}: instance {name} is not connected by pin name")
        pin = body[position + 1]
        close = body.index(")", position + 3)
        pins[pin] = parse_net(body[position + 3:close], f"{where}: {name}/{pin}")
        position = close + 1
    return {"name": name, "master": master, "pins": pins}


def bits(name, tokens):
    if not tokens:
        return [name]
    if len(tokens) != 5 or tokens[0] != "[" or tokens[2] != ":" or tokens[4] != "]":
        raise NetlistError(f"range of {name} is not [msb:lsb]")
    low, high = sorted((int(tokens[1]), int(tokens[3])))
    return [f"{name}[{bit}]" for bit in range(low, high + 1)]


def read_verilog(path):
    """Ports in header order, each as its bits from the lowest index, the nets and the instances."""
    module = None
    header = []
    port_bits = {}
    nets = set()
    instances = []
    for statement in verilog_statements(path):
        if not statement:
            continue
        keyword = statement[0]
        if keyword == "module":
            if module is not None:
                raise NetlistError(f"{path}: more than one module")
            module = statement[1]
            header = [unescape(token) for token in statement[3:-1] if token != ","]
        elif keyword in ("input", "output", "inout", "wire"):
            split = statement.index("]") + 1 if "[" in statement else 1
            names = [unescape(token) for token in statement[split:] if token != ","]
            for name in names:
                declared = bits(name, statement[1:split])
                nets.update(declared)
                if keyword != "wire":
                    port_bits[name] = declared
        elif keyword == "assign":
            raise NetlistError(f"{path}: assign is not supported ('{' '.join(statement)}')")
        else:
            instances.append(parse_instance(statement, path))
    if module is None:
        raise NetlistError(f"{path}: no module")
    missing = [name for name in header if name not in port_bits]
    if missing:
        raise NetlistError(f"{path}: ports without a direction: {' '.join(missing)}")
    ports = [bit for name in header for bit in port_bits[name]]
    return {"module": module, "ports": ports, "nets": nets, "instances": instances}


# DEF
def read_def_components(path):
    text = read_text(path)
    section = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS", text, flags=re.S | re.M)
    if not section:
        raise NetlistError(f"{path}: no COMPONENTS section")
    components = {}
    for entry in section.group(2).split(";"):
        words = entry.split()
        if not words:
            continue
        if words[0] != "-" or len(words) < 3:
            raise NetlistError(f"{path}: cannot read component '{entry.strip()}'")
        components[unescape(words[1])] = words[2]
    if len(components) != int(section.group(1)):
        raise NetlistError(f"{path}: {len(components)} components read, {section.group(1)} declared")
    return components


# SPEF
def read_spef_caps(path):
    """Total capacitance of each net in fF, coupling included, pins excluded."""
    names = {}
    caps = {}
    scale = None
    in_map = False
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            in_map = False
            continue
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in SPEF_UNITS_FF:
                raise NetlistError(f"{path}:{number}: unknown capacitance unit '{line.strip()}'")
            scale = float(words[1]) * SPEF_UNITS_FF[words[2].upper()]
        elif words[0] == "*NAME_MAP":
            in_map = True
        elif in_map and re.fullmatch(r"\*\d+", words[0]):
            if len(words) != 2:
                raise NetlistError(f"{path}:{number}: cannot read name map entry '{line.strip()}'")
            names[words[0]] = unescape(words[1])
        elif words[0] == "*D_NET":
            in_map = False
            if scale is None:
                raise NetlistError(f"{path}:{number}: *D_NET before *C_UNIT")
            if len(words) != 3 or not re.fullmatch(r"[-+0-9.eE]+", words[2]):
                raise NetlistError(f"{path}:{number}: cannot read '{line.strip()}'")
            if words[1].startswith("*") and words[1] not in names:
                raise NetlistError(f"{path}:{number}: {words[1]} is not in the name map")
            net = names[words[1]] if words[1].startswith("*") else unescape(words[1])
            caps[net] = float(words[2]) * scale
        elif words[0].startswith("*") and in_map:
            in_map = False
    if not caps:
        raise NetlistError(f"{path}: no *D_NET")
    return caps


# NETLIST
def instance_name(instance, used):
    """X<register>_reg for a flop that holds its register's value, else X<instance name>."""
    name = spice_name(instance["name"])
    match = REGISTER.match(instance["name"])
    if FLOP_MASTER.match(instance["master"]) and match and match.group("reset") != "1":
        name = spice_name(match.group("register")) + "_reg"
    name = "X" + name
    if name.lower() in used:
        raise NetlistError(f"two instances are named {name} in SPICE")
    used.add(name.lower())
    return name


def subckt_ports(path):
    """Ports of the first .SUBCKT, continuation lines included."""
    lines = read_text(path).splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return words[2:]
    raise NetlistError(f"{path}: no .SUBCKT")


def build_netlist(work, kit_spice, ports_like=None, name=SUBCKT):
    results = results_folder(work)
    final = read_verilog(results / "6_final.v")
    synthesised = read_verilog(results / "1_2_yosys.v")
    components = read_def_components(results / "6_final.def")
    caps = read_spef_caps(results / "6_final.spef")
    cells = read_subckts(kit_spice)

    # PORTS
    # The final netlist lists its ports sorted, so their order is taken from the synthesised one.
    ports = synthesised["ports"]
    if sorted(ports) != sorted(final["ports"]):
        raise NetlistError("the final netlist's ports differ from the synthesised ones")
    port_nodes = [spice_name(port) for port in ports] + SUPPLIES
    if ports_like is not None:
        expected = subckt_ports(ports_like)
        if [port.lower() for port in expected] != [port.lower() for port in port_nodes]:
            raise NetlistError(f"ports differ from {ports_like}: {' '.join(port_nodes)}")

    # CELLS
    placed = {instance["name"] for instance in final["instances"]}
    left_out = {}
    for component, master in components.items():
        if component in placed:
            continue
        if master not in cells:
            raise NetlistError(f"placed cell {component} ({master}) has no SPICE model")
        if cells[master]["devices"]:
            raise NetlistError(f"placed cell {component} ({master}) has devices but no connections")
        left_out[master] = left_out.get(master, 0) + 1
    missing = placed - components.keys()
    if missing:
        raise NetlistError(f"instances not placed in 6_final.def: {' '.join(sorted(missing)[:5])}")

    # NETS
    nodes = {}
    for net in final["nets"]:
        node = spice_name(net)
        if node.lower() in (other.lower() for other in SUPPLIES):
            raise NetlistError(f"net {net} would short to the supply {node}")
        nodes[net] = node
    if len(set(node.lower() for node in nodes.values())) != len(nodes):
        raise NetlistError("two nets have the same SPICE name")
    unknown = sorted(set(caps) - set(nodes))
    if unknown:
        raise NetlistError(f"SPEF nets not in 6_final.v: {' '.join(unknown[:5])}")

    lines = []
    used = set()
    loads = {}
    open_pins = 0
    for instance in sorted(final["instances"], key=lambda item: item["name"]):
        master = instance["master"]
        if master not in cells:
            raise NetlistError(f"{instance['name']}: {master} has no SPICE model")
        connections = []
        extra = set(instance["pins"]) - set(cells[master]["pins"])
        if extra:
            raise NetlistError(f"{instance['name']}: {master} has no pin {' '.join(sorted(extra))}")
        label = instance_name(instance, used)
        for pin in cells[master]["pins"]:
            if pin in SUPPLIES:
                connections.append(pin)
                continue
            net = instance["pins"].get(pin)
            if net is None:
                connections.append(f"{label}_{pin}_open")
                open_pins += 1
                continue
            if net not in nodes:
                raise NetlistError(f"{instance['name']}/{pin}: net {net} is not declared")
            loads[net] = loads.get(net, 0) + 1
            connections.append(nodes[net])
        lines.append(" ".join([label] + connections + [master]))

    wired = [net for net, count in loads.items() if count + (net in ports) > 1]
    unextracted = sorted(net for net in wired if net not in caps)
    if unextracted:
        raise NetlistError(f"routed nets without SPEF capacitance: {' '.join(unextracted[:5])}")
    capacitors = [f"C{nodes[net]} {nodes[net]} VSS {caps[net]:.4g}f"
                  for net in sorted(caps) if caps[net] > 0]

    total_ff = sum(caps.values())
    fill = ", ".join(f"{master} {count}" for master, count in sorted(left_out.items()))
    header = [
        f"* Generated by flow/routed_netlist.py from {results / '6_final.spef'},",
        "* OpenRCX with the platform's rcx_patterns.rules at its one corner, typical, and from 6_final.v and",
        "* 6_final.def of the same run. Edit the flow, not this file.",
        f"* {sum(left_out.values())} cells without devices left out ({fill or 'none'}).",
        f"* {len(lines)} cells, {len(capacitors)} net capacitors, {total_ff:.1f} fF of wire to VSS, coupling included.",
    ]
    if open_pins:
        header.append(f"* {open_pins} unconnected cell pins, each on a node of its own.")
    body = [""] + wrap(f".SUBCKT {name} " + " ".join(port_nodes)) + lines
    body += ["", "* WIRE LOAD"] + capacitors + [f".ENDS {name}"]
    return "\n".join(header + body) + "\n", {"cells": len(lines), "wire_ff": total_ff,
                                             "left_out": sum(left_out.values())}


def wrap(line, width=100):
    words = line.split()
    out = [words[0]]
    for word in words[1:]:
        if len(out[-1]) + len(word) + 1 > width:
            out.append("+")
        out[-1] += " " + word
    return out


def main():
    parser = argparse.ArgumentParser(description="SPICE netlist of the routed engine with its wire load")
    parser.add_argument("work", help="the flow's WORK_HOME (build/flow)")
    parser.add_argument("--out", required=True)
    parser.add_argument("--ports-like", help="a netlist whose .SUBCKT port order must be kept")
    parser.add_argument("--name", default=SUBCKT, help="subcircuit name")
    parser.add_argument("--kit-spice", help="the kit's standard-cell SPICE (default from PDK_ROOT)")
    args = parser.parse_args()

    kit_spice = args.kit_spice
    if kit_spice is None:
        if not os.environ.get("PDK_ROOT"):
            sys.exit("routed_netlist: PDK_ROOT is not set")
        kit_spice = Path(os.environ["PDK_ROOT"]) / KIT_SPICE
    try:
        text, summary = build_netlist(args.work, kit_spice, args.ports_like, args.name)
    except NetlistError as error:
        sys.exit(f"routed_netlist: {error}")
    Path(args.out).write_text(text)
    print(f"{args.out}: {summary['cells']} cells, {summary['wire_ff']:.1f} fF of wire, "
          f"{summary['left_out']} cells without devices left out")


if __name__ == "__main__":
    main()
