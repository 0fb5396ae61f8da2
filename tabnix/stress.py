"""Terminal stress of MOS devices."""

import argparse
import fnmatch
import os
import sys
from dataclasses import dataclass

import numpy as np

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
TERMINALS = ("d", "g", "s", "b")
PAIRS = ("d-g", "d-s", "d-b", "g-s", "g-b", "s-b")
# kit subcircuits that hold no device of ours
KIT_CELLS = ("sg13g2_*", "cap_cmim", "cap_rfcmim", "rsil", "rppd", "rhigh", "ptap1", "ntap1", "isolbox",
             "dantenna", "dpantenna")
GROUND = "0"
MAX_DEPTH = 32


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    nodes: tuple  # d, g, s, b


@dataclass(frozen=True)
class Exemption:
    """A terminal pair left out while the device's channel is on.

    On means the gate is more than von above the lower of source and drain
    (NMOS), or more than von below the higher of them (PMOS).
    """

    pattern: str
    pair: str
    von: float = 0.1

    def __post_init__(self):
        if canonical_pair(self.pair) != self.pair:
            raise ValueError(f"pair {self.pair!r} is not one of {', '.join(PAIRS)}")
        terminal_conditions(self.pattern)

    def matches(self, device):
        """True for a device named by the glob, or with every terminal on its net.

        An extracted netlist renames devices, so a device can also be picked by
        its nets, for example g=xbootp.gate,b=0.
        """
        conditions = terminal_conditions(self.pattern)
        if not conditions:
            return fnmatch.fnmatchcase(device.name, self.pattern)
        nets = dict(zip(TERMINALS, device.nodes))
        return all(fnmatch.fnmatchcase(nets[terminal], net) for terminal, net in conditions)


def terminal_conditions(pattern):
    """Terminal and net pairs of a pattern such as g=xbootp.gate,b=0; none for a name glob."""
    if "=" not in pattern:
        return []
    conditions = []
    for item in pattern.split(","):
        terminal, _, net = item.partition("=")
        if terminal not in TERMINALS or not net:
            raise ValueError(f"bad terminal condition {item!r}; write T=NET with T one of d, g, s, b")
        conditions.append((terminal, net))
    return conditions


@dataclass(frozen=True)
class Stress:
    volts: float
    device: str
    pair: str
    time_s: float


def canonical_pair(text):
    parts = text.lower().replace("_", "-").split("-")
    if len(parts) != 2 or any(part not in TERMINALS for part in parts) or parts[0] == parts[1]:
        raise ValueError(f"bad terminal pair {text!r}")
    parts.sort(key=TERMINALS.index)
    return "-".join(parts)


def parse_exemption(text):
    """DEVICES:PAIR:on[=VON], for example xbootp.xm0:g-b:on=0.1 or g=xbootp.gate,b=0:g-b:on."""
    fields = text.split(":")
    if len(fields) != 3 or not fields[0]:
        raise ValueError(f"bad exemption {text!r}; write DEVICE:PAIR:on[=VON]")
    condition = fields[2].lower()
    if condition == "on":
        von = 0.1
    elif condition.startswith("on="):
        von = float(condition[3:])
    else:
        raise ValueError(f"bad exemption condition {fields[2]!r}; only on[=VON]")
    return Exemption(fields[0].lower(), canonical_pair(fields[1]), von)


# netlist

def logical_lines(text):
    """Lines with continuations joined and comments removed, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        for mark in (" $ ", ";"):
            if mark in line:
                line = line[: line.index(mark)].rstrip()
        if line.startswith("+"):
            if not lines:
                raise ValueError("netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines if line]


def strip_parameters(tokens):
    """Tokens before the first key=value or params: (spaces around = allowed)."""
    kept = []
    for index, token in enumerate(tokens):
        following = tokens[index + 1] if index + 1 < len(tokens) else ""
        if "=" in token or token == "params:" or following.startswith("="):
            break
        kept.append(token)
    return kept


def parse_netlist(text, skip=KIT_CELLS, title=True):
    """Every sg13_lv MOS device of a netlist, flattened as ngspice names it.

    With title, the first line is the deck's title and is ignored.

    A device inside instance xbootp of the top level is xbootp.xm0 and its
    internal nodes are xbootp.NET; a port takes its parent's net. Subcircuits
    whose names match a pattern in skip are left out; any other subcircuit
    that the text does not define is an error.
    """
    subckts = {}
    top = []
    current = None
    in_control = False
    if title:
        text = text.split("\n", 1)[1] if "\n" in text else ""
    for line in logical_lines(text):
        tokens = line.split()
        head = tokens[0]
        if in_control:
            in_control = head != ".endc"
            continue
        if head == ".control":
            in_control = True
        elif head == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {tokens[1] if len(tokens) > 1 else ''} inside {current}")
            names = strip_parameters(tokens[1:])
            if not names:
                raise ValueError("a .subckt line has no name")
            current = names[0]
            subckts[current] = (names[1:], [])
        elif head == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif head.startswith((".", "x", "m")):
            if head.startswith(("x", "m")):
                (subckts[current][1] if current is not None else top).append(tokens)
        # other elements hold no MOS device
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")

    devices = []

    def expand(lines, prefix, nets, depth):
        if depth > MAX_DEPTH:
            raise ValueError(f"subcircuits nest deeper than {MAX_DEPTH} at {prefix}")
        for tokens in lines:
            name = tokens[0]
            words = strip_parameters(tokens[1:])
            if len(words) < 2:
                raise ValueError(f"instance {prefix}{name} has no nodes or no model")
            nodes, model = words[:-1], words[-1]
            full = prefix + name
            mapped = [map_net(node, prefix, nets) for node in nodes]
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise ValueError(f"{full}: {model} needs 4 nodes, has {len(nodes)}")
                devices.append(Device(full, MOS_MODELS[model], tuple(mapped)))
            elif any(fnmatch.fnmatchcase(model, pattern) for pattern in skip):
                continue
            elif name.startswith("m"):
                raise ValueError(f"{full}: unknown MOS model {model}")
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(nodes):
                    raise ValueError(f"{full}: {model} has {len(ports)} ports, given {len(nodes)}")
                expand(body, full + ".", dict(zip(ports, mapped)), depth + 1)
            else:
                raise ValueError(f"{full}: subcircuit {model} is not defined")

    expand(top, "", {}, 0)
    return devices


def map_net(node, prefix, nets):
    if node in (GROUND, "gnd"):
        return GROUND
    if node in nets:
        return nets[node]
    return prefix + node


def under(devices, roots):
    """Devices inside any of the instance paths in roots."""
    roots = [root.lower().rstrip(".") + "." for root in roots]
    return [device for device in devices if any(device.name.startswith(root) for root in roots)]


# waveforms

def read_raw(path):
    """Time and node voltages of the first plot of an ngspice ASCII rawfile."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if b"Binary:" in data:
        raise ValueError(f"{path} is a binary rawfile; set filetype=ascii before write")
    lines = data.decode("ascii", errors="replace").splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}: no rawfile header") from error
    if "complex" in header.get("flags", ""):
        raise ValueError(f"{path}: complex data")
    names = []
    for line in lines[index + 1 : index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise ValueError(f"{path}: bad variable line {line!r}")
        names.append(fields[1].lower())
    index += 1 + count
    if len(names) != count or index >= len(lines) or not lines[index].startswith("Values:"):
        raise ValueError(f"{path}: truncated variable list")
    numbers = []
    for line in lines[index + 1 :]:
        if line.startswith(("Title:", "Plotname:")):
            break
        numbers.extend(line.split())
    expected = points * (count + 1)
    if points < 2 or len(numbers) < expected:
        raise ValueError(f"{path}: {len(numbers)} fields for {points} points of {count} vectors")
    try:
        table = np.array(numbers[:expected], dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise ValueError(f"{path}: garbled values") from error
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    if names[0] != "time":
        raise ValueError(f"{path}: first vector is {names[0]}, not time")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    voltages = {}
    for column, name in enumerate(names[1:], start=1):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        voltages[name] = table[:, column]
    return time, voltages


# measurement

def worst_stress(devices, time, voltages, exemptions=()):
    """Largest voltage between two terminals of any device, over the record.

    voltages maps node names to arrays on the time axis; ground is zero. An
    exemption removes its pair of a matching device at the samples where that
    device's channel is on.
    """
    ranked = device_stress(devices, time, voltages, exemptions)
    return max(ranked, key=lambda stress: stress.volts)


def device_stress(devices, time, voltages, exemptions=()):
    """The worst pair of each device, in the order of devices."""
    if not devices:
        raise ValueError("no devices to check")
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise ValueError("the record needs at least two time points")
    found = []
    for device in devices:
        worst = None
        waves = {}
        for terminal, node in zip(TERMINALS, device.nodes):
            if node == GROUND:
                waves[terminal] = np.zeros_like(time)
                continue
            if node not in voltages:
                raise ValueError(f"{device.name}: node {node} is not in the record")
            wave = np.asarray(voltages[node], dtype=float)
            if wave.shape != time.shape or not np.all(np.isfinite(wave)):
                raise ValueError(f"{device.name}: node {node} is garbled")
            waves[terminal] = wave
        gate = waves["g"]
        if device.polarity == "n":
            overdrive = gate - np.minimum(waves["s"], waves["d"])
        else:
            overdrive = np.maximum(waves["s"], waves["d"]) - gate
        for pair in PAIRS:
            first, second = pair.split("-")
            difference = np.abs(waves[first] - waves[second])
            for exemption in exemptions:
                if exemption.pair == pair and exemption.matches(device):
                    difference = np.where(overdrive > exemption.von, 0.0, difference)
            index = int(np.argmax(difference))
            if worst is None or difference[index] > worst.volts:
                worst = Stress(float(difference[index]), device.name, pair, float(time[index]))
        found.append(worst)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", default="stress.raw", help="ngspice ASCII rawfile of the nodes")
    parser.add_argument("--deck", default="run.sp", help="the deck as run, its first line a title")
    parser.add_argument("--include", action="append", default=None,
                        help="included netlist, repeatable (default cells.spice)")
    parser.add_argument("--under", action="append", default=[],
                        help="instance path whose devices are checked, repeatable (default all)")
    parser.add_argument("--skip", action="append", default=[],
                        help="more subcircuit names to leave out (glob)")
    parser.add_argument("--top", type=int, default=1, help="devices listed, worst first")
    parser.add_argument("--exempt", action="append", default=[],
                        help="DEVICES:PAIR:on[=VON], DEVICES a name glob or terminal nets, "
                             "for example '*.xm0:g-b:on=0.1' or 'g=xsw.gate,b=0:g-b:on'")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    text = []
    for name in [args.deck] + (args.include if args.include is not None else ["cells.spice"]):
        path = os.path.join(folder, name)
        try:
            with open(path) as handle:
                text.append(handle.read())
        except OSError as error:
            raise SystemExit(f"stress: cannot read {path}: {error}")
    try:
        exemptions = [parse_exemption(item) for item in args.exempt]
        devices = parse_netlist("\n".join(text), KIT_CELLS + tuple(item.lower() for item in args.skip))
        if not devices:
            raise ValueError("the netlists hold no sg13_lv device")
        if args.under:
            devices = under(devices, args.under)
        for exemption in exemptions:
            if not any(exemption.matches(device) for device in devices):
                raise ValueError(f"exemption {exemption.pattern} matches no device")
        time, voltages = read_raw(os.path.join(folder, args.raw))
        ranked = device_stress(devices, time, voltages, exemptions)
    except ValueError as error:
        raise SystemExit(f"stress: {error}")

    ranked.sort(key=lambda stress: stress.volts, reverse=True)
    print(f"stress devices checked: {len(devices)}")
    for stress in ranked[: max(args.top, 1)]:
        print(f"stress worst: {stress.device} {stress.pair} {stress.volts:.4f} V at {stress.time_s * 1e9:.3f} ns")
    print(f"stress_v = {ranked[0].volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
