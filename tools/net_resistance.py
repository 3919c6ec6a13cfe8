#!/usr/bin/env python3
"""Effective resistance of the core's RF paths"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

MOS = "sg13_lv_nmos"
MIM = "cap_cmim"
POLY = ("rppd", "rhigh")
DRAIN_SOURCE = (0, 2)
GATE = (1,)
BULK = (3,)
PLATES = (0, 1)


class NetError(Exception):
    pass


class Joint:
    """The unlabelled net that joins a resistor touching one net to a resistor touching another."""

    def __init__(self, first, second):
        self.first = first.lower()
        self.second = second.lower()

    def name(self, netlist):
        sides = []
        for end in (self.first, self.second):
            nets = set()
            for device in netlist.devices:
                if device.model not in POLY:
                    continue
                touched = {netlist.net_of(node) for node in device.nodes[:2]}
                if end in touched:
                    nets |= touched
            sides.append(nets)
        found = (sides[0] & sides[1]) - {self.first, self.second}
        if len(found) != 1:
            raise NetError(f"{len(found)} nets join the resistors of {self.first} and {self.second}")
        return found.pop()


def net_name(netlist, net):
    return net.name(netlist) if isinstance(net, Joint) else net.lower()


class Select:
    """Terminals of one kind of device on a net, optionally of devices that also touch another net."""

    def __init__(self, models, terminals, also=None, each=False):
        self.models = (models,) if isinstance(models, str) else tuple(models)
        self.terminals = terminals
        self.also = also
        self.each = each

    def groups(self, netlist, net):
        found = []
        for device in netlist.devices:
            if device.model not in self.models:
                continue
            nodes = [device.nodes[k] for k in self.terminals
                     if k < len(device.nodes) and netlist.net_of(device.nodes[k]) == net]
            if not nodes:
                continue
            if self.also is not None:
                others = {netlist.net_of(node) for node in device.nodes} - {net}
                if net_name(netlist, self.also) not in others:
                    continue
            found.append((device.name, nodes))
        if self.each:
            return found
        return [("all", [node for _, nodes in found for node in nodes])] if found else []


PIN = "pin"

# path name, net, from, to; "to" with each=True reports the worst device
PATHS = [
    ("rfin_pin_to_c0", "RFIN", PIN, Select(MIM, PLATES, also="PADG")),
    ("padg_pin_to_c0", "PADG", PIN, Select(MIM, PLATES, also="RFIN")),
    ("padg_pin_to_c1", "PADG", PIN, Select(MIM, PLATES, also="VSS")),
    ("g1_pin_to_m1_gates", "G1", PIN, Select(MOS, GATE)),
    ("c2_to_m1_gates", "G1", Select(MIM, PLATES), Select(MOS, GATE)),
    ("s1_pin_to_m1_sources", "S1", PIN, Select(MOS, DRAIN_SOURCE)),
    ("d1_pin_to_m1_drains", "D1", PIN, Select(MOS, DRAIN_SOURCE)),
    ("c4_to_m1_drains", "D1", Select(MIM, PLATES), Select(MOS, DRAIN_SOURCE)),
    ("c4_to_m2_gates", "G2", Select(MIM, PLATES), Select(MOS, GATE)),
    ("s2_pin_to_m2_sources", "S2", PIN, Select(MOS, DRAIN_SOURCE)),
    ("c3_to_m2_sources", "S2", Select(MIM, PLATES), Select(MOS, DRAIN_SOURCE)),
    ("d2_pin_to_m2_drains", "D2", PIN, Select(MOS, DRAIN_SOURCE)),
    ("c5_to_m2_drains", "D2", Select(MIM, PLATES), Select(MOS, DRAIN_SOURCE)),
    ("c5_to_c6", "RFOUT", Select(MIM, PLATES, also="D2"), Select(MIM, PLATES, also="VSS")),
    ("rfout_pin_to_c5_c6", "RFOUT", PIN, Select(MIM, PLATES)),
    ("vddrf_pin_to_decoupling", "VDDRF", PIN, Select(MIM, PLATES, each=True)),
    ("rep_pin_to_rrep", "REP", PIN, Select(POLY, (0, 1))),
    ("ref_pin_to_rref", "REF", PIN, Select(POLY, (0, 1))),
]
# each sense resistor's wiring in series: VDD, the joint of its segments, and the sense end
REFM = Joint("VDD", "REF")
REPM = Joint("VDD", "REP")
PATHS += [
    ("vdd_pin_to_rref", "VDD", PIN, Select(POLY, (0, 1), also=REFM)),
    ("vdd_pin_to_rrep", "VDD", PIN, Select(POLY, (0, 1), also=REPM)),
    ("refm_rref_to_rref", REFM, Select(POLY, (0, 1), also="VDD"), Select(POLY, (0, 1), also="REF")),
    ("repm_rrep_to_rrep", REPM, Select(POLY, (0, 1), also="VDD"), Select(POLY, (0, 1), also="REP")),
    ("s2r_rdr_to_m2r_sources", "S2R", Select(POLY, (0, 1)), Select(MOS, DRAIN_SOURCE)),
    ("s2rd_rdr_to_m1r_drains", "S2RD", Select(POLY, (0, 1)), Select(MOS, DRAIN_SOURCE)),
]
# every grounded plate, each alone, and the tie rings of M1 and M2
for other in ["PADG", "G1", "S2", "RFOUT", "VDDRF", "VB1", "VB2", "REP", "REF"]:
    PATHS.append((f"vss_pin_to_{other.lower()}_plates", "VSS", PIN,
                  Select(MIM, PLATES, also=other, each=True)))
PATHS += [
    ("vss_pin_to_m1_ties", "VSS", PIN, Select(MOS, BULK, also="G1")),
    ("vss_pin_to_m2_ties", "VSS", PIN, Select(MOS, BULK, also="G2")),
]


class Device:
    def __init__(self, name, nodes, model):
        self.name = name
        self.nodes = nodes
        self.model = model


class Netlist:
    def __init__(self, ports, devices, resistors):
        self.ports = ports
        self.devices = devices
        self.resistors = resistors

    @staticmethod
    def net_of(node):
        return node.split("__")[0].lower()

    def pin(self, net):
        for port in self.ports:
            if port.lower() == net:
                return port
        raise NetError(f"no port {net}")


def number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
    lower = text.lower()
    for suffix in sorted(scale, key=len, reverse=True):
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * scale[suffix]
    return float(lower)


def read_netlist(path):
    """Read a flat extracted subcircuit: its ports, X devices and R wires."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetError(f"cannot read {path}: {error}") from error
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, devices, resistors = None, [], []
    for number_, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise NetError(f"{path}:{number_}: a second subcircuit")
            ports = words[2:]
        elif head == ".ends":
            continue
        elif head.startswith("r"):
            if len(words) != 4:
                raise NetError(f"{path}:{number_}: cannot read resistor: {line}")
            try:
                value = number(words[3])
            except ValueError:
                raise NetError(f"{path}:{number_}: cannot read resistor: {line}") from None
            if not value > 0:
                raise NetError(f"{path}:{number_}: resistor of {value} ohm")
            # Magic ties a floating piece of metal to node 0 through 1e15 ohm
            if "0" in words[1:3]:
                continue
            resistors.append((words[1], words[2], value))
        elif head.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 3:
                raise NetError(f"{path}:{number_}: cannot read device: {line}")
            devices.append(Device(words[0], plain[:-1], plain[-1]))
        elif head.startswith("c"):
            continue
        else:
            raise NetError(f"{path}:{number_}: unexpected line: {line}")
    if ports is None:
        raise NetError(f"{path}: no .subckt line")
    if not devices:
        raise NetError(f"{path}: no devices")
    return Netlist(ports, devices, resistors)


def resistance(resistors, start, end):
    """Ohms between two node sets, each tied into one node, through the resistors."""
    start, end = set(start), set(end)
    if not start or not end:
        raise NetError("an end of the path has no node")
    if start & end:
        return 0.0

    # every tied node must reach the others through wires, or its device is open
    parent = {}

    def root(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for a, b, _ in resistors:
        parent[root(a)] = root(b)
    if len({root(name) for name in start | end}) > 1:
        raise NetError("the path is open")
    index = {}

    def node(name):
        if name in start:
            name = "<start>"
        elif name in end:
            name = "<end>"
        return index.setdefault(name, len(index))

    edges = [(node(a), node(b), 1.0 / value) for a, b, value in resistors]
    node("<start>")
    node("<end>")
    neighbours = defaultdict(list)
    for a, b, _ in edges:
        neighbours[a].append(b)
        neighbours[b].append(a)

    # keep what the start reaches
    first = index["<start>"]
    reached, frontier = {first}, [first]
    while frontier:
        for other in neighbours[frontier.pop()]:
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if index["<end>"] not in reached:
        raise NetError("the path is open")
    order = {old: new for new, old in enumerate(sorted(reached - {first}))}
    rows, columns, values = [], [], []
    for a, b, g in edges:
        if a not in reached or a == b:
            continue
        for p, q in ((a, b), (b, a)):
            if p in order:
                rows.append(order[p])
                columns.append(order[p])
                values.append(g)
                if q in order:
                    rows.append(order[p])
                    columns.append(order[q])
                    values.append(-g)
    size = len(order)
    matrix = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsc()
    current = np.zeros(size)
    current[order[index["<end>"]]] = 1.0
    voltage = spsolve(matrix, current)
    value = float(np.atleast_1d(voltage)[order[index["<end>"]]])
    if not np.isfinite(value) or value < 0:
        raise NetError(f"the solve gave {value}")
    return value


def measure(netlist, paths=PATHS):
    wires = defaultdict(list)
    for a, b, value in netlist.resistors:
        if netlist.net_of(a) != netlist.net_of(b):
            raise NetError(f"wire between nets {a} and {b}")
        wires[netlist.net_of(a)].append((a, b, value))
    results = []
    for name, net, origin, target in paths:
        net = net_name(netlist, net)
        if origin == PIN:
            starts = [("pin", [netlist.pin(net)])]
        else:
            starts = origin.groups(netlist, net)
        targets = target.groups(netlist, net)
        if len(starts) != 1 or not targets:
            raise NetError(f"{name}: found {len(starts)} start groups and "
                           f"{len(targets)} end groups on {net}")
        worst, where = -1.0, None
        for device, nodes in targets:
            try:
                value = resistance(wires[net], starts[0][1], nodes)
            except NetError as error:
                raise NetError(f"{name}: {error}") from None
            if value > worst:
                worst, where = value, device
        results.append((name, worst, where if len(targets) > 1 else None))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="rc-extracted lna_core netlist")
    parser.add_argument("--rst", action="store_true", help="print an rst table")
    args = parser.parse_args(argv)
    print(f"net_resistance: reading {args.netlist}", file=sys.stderr)
    try:
        netlist = read_netlist(args.netlist)
        if not netlist.resistors:
            raise NetError(f"{args.netlist} holds no wire resistance (capacitance-only extraction?)")
        results = measure(netlist)
    except NetError as error:
        print(f"net_resistance: {error}", file=sys.stderr)
        return 1
    if args.rst:
        width = max(len(name) for name, _, _ in results)
        rule = "=" * width + " ======== " + "=" * 12
        print(rule)
        print(f"{'Path':<{width}} Ohms     Worst device")
        print(rule)
        for name, value, where in results:
            print(f"{name:<{width}} {value:8.3f} {where or ''}")
        print(rule)
    else:
        for name, value, _ in results:
            print(f"{name}_ohm = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
