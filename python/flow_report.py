#!/usr/bin/env python3
"""Flow report reader"""

import argparse
import re
import sys
from pathlib import Path

ANALOG_PORTS = ("smp", "pre_smp", "dp", "dn")
SYNCHRONISED_PORTS = ("rsel",)
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}
FLOP = re.compile(r"^sky130_fd_sc_hd__(df|edf|sdf|sedf)\w*$")
BUFFER = re.compile(r"^sky130_fd_sc_hd__(buf|clkbuf|dlygate|dlymetal|clkdlybuf)\w*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)


class ReportError(Exception):
    pass


def figure(text, name):
    """The last value printed as 'name = number'."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
    if not values:
        raise ReportError(f"no line '{name} = ...'")
    value = values[-1].strip()
    if not re.fullmatch(NUMBER, value):
        raise ReportError(f"{name} is not a number: {value!r}")
    return float(value)


def route_violations(text):
    """Violations left after the last detailed routing iteration."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise ReportError("no DRT-0199 violation count in the routing log")
    if not counts[-1].isdigit():
        raise ReportError(f"violation count is not a whole number: {counts[-1]!r}")
    return int(counts[-1])


def net_name(token):
    token = token.strip()
    if token.startswith("\\"):
        token = token[1:]
    return token.strip()


def parse_netlist(text):
    """Port bits, assignments and the driver of each net of a flat netlist."""
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)

    body = re.search(r"\bmodule\s+\S+\s*\(.*?\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not body:
        raise ReportError("no module in the netlist")

    ports = {}
    assigns = {}
    drivers = {}
    cells = {}

    for statement in body.group(1).split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        keyword = statement.split()[0]

        # Read port declarations
        if keyword in ("input", "output", "inout"):
            match = re.fullmatch(r"(input|output|inout)(?: wire)?(?: \[(\d+):(\d+)\])? (.+)", statement)
            if not match:
                raise ReportError(f"unread declaration: {statement}")
            for name in match.group(4).split(","):
                name = net_name(name)
                if match.group(2) is None:
                    ports[name] = (match.group(1), [name])
                else:
                    high, low = int(match.group(2)), int(match.group(3))
                    step = 1 if high >= low else -1
                    bits = [f"{name}[{index}]" for index in range(low, high + step, step)]
                    ports[name] = (match.group(1), bits)
            continue

        if keyword in ("wire", "supply0", "supply1"):
            continue

        # Read single-bit assignments
        if keyword == "assign":
            match = re.fullmatch(r"assign (\\\S+ ?|[\w\[\]]+) ?= ?(\\\S+ ?|[\w\[\]]+|\d+'[bh][01xz]+)", statement)
            if not match:
                raise ReportError(f"unread assignment: {statement}")
            assigns[net_name(match.group(1))] = net_name(match.group(2))
            continue

        # Read a cell instance and its output pins
        match = re.fullmatch(r"(\S+) (\\\S+ |\S+) ?\((.*)\)", statement)
        if not match:
            raise ReportError(f"unread statement: {statement[:80]}")
        cell, instance, pins = match.group(1), net_name(match.group(2)), match.group(3)
        connections = {}
        for pin in re.finditer(r"\.(\w+)\s*\(\s*(\\\S+ |[^()]*?)\s*\)", pins):
            connections[pin.group(1)] = net_name(pin.group(2))
        if pins.strip() and not connections:
            raise ReportError(f"unread pins of {instance}")
        cells[instance] = (cell, connections)
        for pin, net in connections.items():
            if pin in OUTPUT_PINS and net:
                drivers[net] = (instance, pin)

    return ports, assigns, drivers, cells


def source(net, assigns, drivers, cells):
    """The cell that drives net through assignments and buffers, or a reason."""
    seen = set()
    while net not in seen:
        seen.add(net)
        if net in assigns:
            net = assigns[net]
            continue
        if net not in drivers:
            return None, f"{net} has no driver"
        instance, pin = drivers[net]
        cell, connections = cells[instance]
        if FLOP.match(cell) and pin in ("Q", "Q_N"):
            return instance, None
        if BUFFER.match(cell):
            net = connections.get("A", "")
            continue
        return None, f"{net} is driven by {cell} {instance}"
    return None, f"{net} is in a loop of assignments or buffers"


def unregistered_outputs(text, names=ANALOG_PORTS):
    """Port bits of names that no flip-flop drives through buffers alone."""
    ports, assigns, drivers, cells = parse_netlist(text)
    misses = []
    for name in names:
        if name not in ports:
            raise ReportError(f"no port {name} in the netlist")
        direction, bits = ports[name]
        if direction != "output":
            raise ReportError(f"port {name} is an {direction}")
        for bit in bits:
            flop, reason = source(bit, assigns, drivers, cells)
            if flop is None:
                misses.append(f"{bit}: {reason}")
    return misses


def unsynchronised_inputs(text, names=SYNCHRONISED_PORTS):
    """Port bits of names that reach anything but the D pin of one flip-flop.

    These ports are false paths in the constraints, which holds only while the
    first synchroniser flip-flop is their single load.
    """
    ports, assigns, drivers, cells = parse_netlist(text)
    loads = {}
    for instance, (cell, connections) in cells.items():
        for pin, net in connections.items():
            if pin not in OUTPUT_PINS and net:
                loads.setdefault(net, []).append((instance, pin))
    assigned = {}
    for target, value in assigns.items():
        assigned.setdefault(value, []).append(target)

    misses = []
    for name in names:
        if name not in ports:
            raise ReportError(f"no port {name} in the netlist")
        direction, bits = ports[name]
        if direction != "input":
            raise ReportError(f"port {name} is an {direction}")
        for bit in bits:
            # Follow assignments and buffers to the first other cell pins
            ends = []
            seen = set()
            nets = [bit]
            while nets:
                net = nets.pop()
                if net in seen:
                    continue
                seen.add(net)
                nets.extend(assigned.get(net, []))
                for instance, pin in loads.get(net, []):
                    cell, connections = cells[instance]
                    if BUFFER.match(cell) and pin == "A":
                        nets.append(connections.get("X", ""))
                    else:
                        ends.append((cell, instance, pin))
            flops = [end for end in ends if FLOP.match(end[0]) and end[2] == "D"]
            if not ends:
                misses.append(f"{bit}: drives no cell")
            elif len(ends) > 1 or not flops:
                pins = ", ".join(f"{cell} {instance} pin {pin}" for cell, instance, pin in ends)
                misses.append(f"{bit}: drives {pins}")
    return misses


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", required=True, help="log of flow/report_timing.tcl")
    parser.add_argument("--route-log", required=True, help="detailed routing log")
    parser.add_argument("--netlist", action="append", required=True, help="netlist to check")
    args = parser.parse_args()

    try:
        timing = read(args.timing)
        setup = figure(timing, "setup_slack_ns")
        hold = figure(timing, "hold_slack_ns")
        violations = route_violations(read(args.route_log))

        # Count ports that miss in any netlist once
        missed = set()
        unsynchronised = []
        for netlist in args.netlist:
            text = read(netlist)
            misses = unregistered_outputs(text)
            for line in misses:
                print(f"unregistered in {Path(netlist).name}: {line}")
            missed.update(line.split(":")[0] for line in misses)
            for line in unsynchronised_inputs(text):
                unsynchronised.append(f"{Path(netlist).name}: {line}")

        # Refuse timing that rests on a false path the netlist does not honour
        if unsynchronised:
            for line in unsynchronised:
                print(f"unsynchronised in {line}")
            raise ReportError("an asynchronous input reaches more than its synchroniser, "
                              "so its false path hides a timed path")
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"unregistered_outputs = {len(missed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
