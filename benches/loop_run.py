#!/usr/bin/env python3
# ==============================================================================
# loop_run.py   loop bench on a schematic or extracted buffer
# ==============================================================================

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import loop as measurement  # noqa: E402
from tables import report  # noqa: E402

DECK      = ROOT / "benches" / "loop.sp"
SCHEMATIC = ROOT / "cells" / "rrbuf.spice"
CELL      = "rrbuf"
MOS_TYPES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RAILS     = {"vdd", "vss"}

ROLE_LINE     = re.compile(r"^(\s*set\s+(\w+)\s*=\s*)\(([^)]*)\)\s*$")
LITERAL_PROBE = re.compile(r"@\w+\.\w+\.(?!\{\$)")
PROBE_NAME    = re.compile(r"^x[a-z0-9_]+$")
LOG_ERROR     = re.compile(r"^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|timestep too small",
                           re.IGNORECASE)


class NetlistError(Exception):
    """The deck's devices can't be found in a netlist."""


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
def spice_lines(text):
    """Logical lines in lower case, with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_transistors(text, cell):
    """MOS devices of one subcircuit as (name, type, drain, gate, source, bulk)."""
    devices = []
    inside = found = False
    for line in spice_lines(text):
        fields = line.split()
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = found = True
        elif fields[0] == ".ends":
            inside = False
        elif inside:
            nodes = [field for field in fields[1:] if "=" not in field]
            if nodes and nodes[-1] in MOS_TYPES:
                if len(nodes) != 5:
                    raise NetlistError(f"{fields[0]}: {len(nodes) - 1} terminals on a {nodes[-1]}")
                devices.append((fields[0], nodes[-1], *nodes[:4]))
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    if not devices:
        raise NetlistError(f"subcircuit {cell} holds no MOS device")
    return devices


def is_dummy(device):
    _, _, drain, gate, source, _ = device
    return drain == gate == source and gate in RAILS


def whole_nets(device, nets):
    """A device whose terminals on a piece NET__N of a split net are moved to NET."""
    def whole(net):
        if net not in nets and "__" in net:
            return net.split("__")[0]
        return net

    name, kind, *terminals = device
    return (name, kind, *(whole(net) for net in terminals))


def device_key(device):
    """Type, gate, bulk and the unordered pair of drain and source.

    An extractor may swap drain and source. PSP reports its operating point
    in the conducting orientation, so the deck's probes read the same values
    either way.
    """
    _, kind, drain, gate, source, bulk = device
    return (kind, gate, bulk) + tuple(sorted((drain, source)))


def describe(device):
    name, kind, drain, gate, source, bulk = device
    return f"{name} ({kind} d={drain} g={gate} s={source} b={bulk})"


# ------------------------------------------------------------------------------
# Roles of the deck
# ------------------------------------------------------------------------------
def read_roles(deck):
    roles = {}
    for line in deck.splitlines():
        match = ROLE_LINE.match(line)
        if match:
            roles[match.group(2).lower()] = match.group(3).lower().split()
    if not roles:
        raise NetlistError("the deck sets no device lists")
    for line in deck.splitlines():
        if not line.lstrip().startswith("*") and LITERAL_PROBE.search(line):
            raise NetlistError(f"the deck probes a device by name: {line.strip()}")
    return roles


def map_roles(schematic, netlist, roles):
    """Each role's devices as the netlist names them."""
    devices = [device for device in schematic if not is_dummy(device)]
    by_name = {device[0]: device for device in devices}
    for role, names in roles.items():
        for name in names:
            if name not in by_name:
                raise NetlistError(f"role {role}: {name} is no transistor of the schematic")

    memberships = {name: frozenset(role for role, names in roles.items() if name in names)
                   for name in by_name}
    owners = {}
    for device in devices:
        owners.setdefault(device_key(device), []).append(device)
    for twins in owners.values():
        if len({memberships[device[0]] for device in twins}) > 1:
            listed = ", ".join(describe(device) for device in twins)
            raise NetlistError(f"one tuple serves different roles: {listed}")

    nets = {net for device in devices for net in device[2:]}
    found = {}
    strays = []
    for device in netlist:
        device = whole_nets(device, nets)
        if is_dummy(device):
            continue
        key = device_key(device)
        if key in owners:
            found.setdefault(key, []).append(device[0])
        else:
            strays.append(describe(device))

    missing = [describe(device) for device in devices if device_key(device) not in found]
    problems = []
    if missing:
        problems.append("not in the netlist: " + ", ".join(missing))
    if strays:
        problems.append("matching no schematic device: " + ", ".join(strays))
    if problems:
        raise NetlistError("; ".join(problems))

    mapped = {}
    for role, names in roles.items():
        instances = []
        for name in names:
            for instance in found[device_key(by_name[name])]:
                if instance not in instances:
                    instances.append(instance)
        for instance in instances:
            if not PROBE_NAME.match(instance):
                raise NetlistError(f"role {role}: no probe can hold the name {instance}")
        mapped[role] = instances
    return mapped


def fill_roles(deck, mapped):
    lines = []
    for line in deck.splitlines():
        match = ROLE_LINE.match(line)
        if match:
            line = f"{match.group(1)}( {' '.join(mapped[match.group(2).lower()])} )"
        lines.append(line)
    return "\n".join(lines) + "\n"


def build_deck(deck, mapped, header, netlist):
    """The filled deck with the run's header and netlist included below its title line."""
    lines = fill_roles(deck, mapped).splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ".end"]) + "\n"


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
def log_errors(text):
    return [line.strip() for line in text.splitlines() if LOG_ERROR.search(line)]


def simulate(folder, deck_text, name="run"):
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck_text)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    errors = log_errors(log_path.read_text(errors="replace"))
    if result.returncode != 0:
        errors.insert(0, f"ngspice exited with {result.returncode}")
    return errors


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise NetlistError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop bench on the netlist that signoff gives.")
    parser.add_argument("--schematic", type=pathlib.Path, default=SCHEMATIC)
    parser.add_argument("--map", type=pathlib.Path, metavar="NETLIST",
                        help="print the deck's device lists for NETLIST and stop")
    args = parser.parse_args(argv)

    try:
        deck = DECK.read_text()
        roles = read_roles(deck)
        schematic = read_transistors(args.schematic.read_text(), CELL)
        netlist_path = args.map or pathlib.Path(environment("SIGNOFF_NETLIST"))
        if not netlist_path.is_file():
            raise NetlistError(f"netlist {netlist_path} not found")
        mapped = map_roles(schematic, read_transistors(netlist_path.read_text(), CELL), roles)
    except (NetlistError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    if args.map:
        for role, instances in mapped.items():
            print(f"{role:16s} {' '.join(instances)}")
        return 0

    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        header = pathlib.Path(environment("SIGNOFF_HEADER"))
        if not folder.is_dir() or not header.is_file():
            raise NetlistError(f"run folder {folder} or header {header} not found")
    except NetlistError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    errors = simulate(folder, build_deck(deck, mapped, header.resolve(), netlist_path.resolve()))
    if errors:
        print("loop: simulation failed: " + "; ".join(errors[:5]), file=sys.stderr)
        return 1

    def compute():
        figures, summary = measurement.measure(folder)
        measurement.write_summary(folder / "loop_summary.txt", summary)
        return figures

    return report("loop", compute)


if __name__ == "__main__":
    sys.exit(main())
