# Writes build/reduced/qvco_core.spice: Magic's extraction of the core with its fingers grouped as the schematic's instances
# ----------------------------------------------------------------------------
# core_reduce.py    Extracted core, fingers grouped as the schematic
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
DIFFUSION = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class ReduceError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.strip().lower())
    if not match:
        raise ReduceError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    values: dict = field(default_factory=dict)
    line: str = ""


def cards(text):
    """Lines with comments dropped and continuations joined."""
    joined = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*|;.*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def subcircuits(text):
    """{name: (ports, [Element])} of every .subckt in a SPICE text."""
    found, current = {}, None
    for line in cards(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = (words[2:], [])
            found[words[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            plain = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            values = {key.lower(): value for key, value in values.items()}
            if keyword[0] == "x":
                element = Element(words[0], plain[:-1], plain[-1].lower(), values, line)
            else:
                element = Element(words[0], plain, "", values, line)
            current[1].append(element)
    return found


def read_cell(path, name):
    cells = subcircuits(Path(path).read_text())
    if name.lower() not in cells:
        raise ReduceError(f"{path} has no .subckt {name}")
    return cells[name.lower()]


# ----------------------------------------------------------------------------
# The schematic's transistors, kit cells opened
# ----------------------------------------------------------------------------

def schematic_devices(elements, kit):
    devices = []
    for element in elements:
        if element.model in MOS_MODELS:
            devices.append(element)
        elif element.model in kit:
            ports, inside = kit[element.model]
            nets = dict(zip((port.lower() for port in ports), element.nodes))
            for device in inside:
                if device.model not in MOS_MODELS:
                    raise ReduceError(f"{element.model} holds {device.name}, which is no transistor")
                values = {key: value for key, value in device.values.items() if key not in ("m", "ng")}
                devices.append(Element(f"{element.name}_{device.name}",
                                       [nets.get(node.lower(), node) for node in device.nodes],
                                       device.model, values))
    return devices


def kind(device):
    """Model, size and the nets that every finger of the device shares."""
    drain, gate, source, bulk = (node.lower() for node in device.nodes)
    return (device.model, round(number(device.values["w"]) * 1e9), round(number(device.values["l"]) * 1e9),
            gate, bulk, frozenset((drain, source)))


# ----------------------------------------------------------------------------
# Reduction
# ----------------------------------------------------------------------------

def passive(element):
    """Model, size and the two nets of a capacitor or resistor of the kit."""
    size = tuple(round(number(element.values[key]) * 1e9) for key in ("w", "l"))
    return (element.model, size, frozenset(node.lower() for node in element.nodes[:2]))


def named(others, schematic, problems):
    """Magic's kit capacitors and resistors under their schematic names, for
    the benches that pick devices out by name."""
    wanted = defaultdict(list)
    for element in schematic:
        if element.model and element.model not in MOS_MODELS and "w" in element.values:
            wanted[passive(element)].append(element.name)
    found = defaultdict(list)
    for element in others:
        if element.model:
            found[passive(element)].append(element)
    for key in wanted.keys() | found.keys():
        names, elements = wanted.get(key, []), found.get(key, [])
        if len(names) != len(elements):
            model, _, nets = key
            problems.append(f"{len(elements)} {model} on {' '.join(sorted(nets))} in the layout "
                            f"against {len(names)} in the schematic")
            continue
        for name, element in zip(names, elements):
            element.line = " ".join([name, *element.line.split()[1:]])
            element.name = name


def oriented(finger, drain):
    """The finger's diffusion values with its drain on the given net."""
    values = {key: number(finger.values.get(key, "0")) for key in DIFFUSION}
    if finger.nodes[0].lower() != drain:
        values["ad"], values["as"] = values["as"], values["ad"]
        values["pd"], values["ps"] = values["ps"], values["pd"]
    return values


def reduce(extracted, schematic, kit):
    """Lines of the reduced .subckt; raises where the fingers do not make the schematic's devices."""
    ports, elements = extracted
    wanted = schematic_devices(schematic[1], kit)
    fingers = [element for element in elements if element.model in MOS_MODELS]
    others = [element for element in elements if element.model not in MOS_MODELS]

    pools = defaultdict(list)
    for finger in fingers:
        pools[kind(finger)].append(finger)
    instances = defaultdict(list)
    for device in wanted:
        instances[kind(device)].append(device)

    problems = []
    for key in pools.keys() - instances.keys():
        sample = pools[key][0]
        problems.append(f"{len(pools[key])} fingers of {sample.model} on {' '.join(sample.nodes)} "
                        "have no device in the schematic")
    for key, devices in instances.items():
        want = sum(round(number(device.values.get("m", "1"))) for device in devices)
        have = len(pools.get(key, []))
        if have != want:
            problems.append(f"{devices[0].name} ({' '.join(devices[0].nodes)}) has {have} fingers "
                            f"in the layout against {want} in the schematic")
    named(others, schematic[1], problems)
    if problems:
        raise ReduceError("; ".join(sorted(problems)))

    lines = []
    for device in wanted:
        group = pools[kind(device)]
        drain = device.nodes[0].lower()
        sides = [oriented(finger, drain) for finger in group]
        mean = {key: sum(side[key] for side in sides) / len(sides) for key in DIFFUSION}
        first = group[0]
        kept = {key: value for key, value in first.values.items() if key not in (*DIFFUSION, "m")}
        words = [device.name, *device.nodes, device.model]
        words += [f"{key}={value}" for key, value in kept.items()]
        words += [f"m={round(number(device.values.get('m', '1')))}"]
        words += [f"{key}={mean[key]:.6g}" for key in DIFFUSION]
        lines.append(" ".join(words))
    lines += [element.line for element in others]
    return ports, lines, len(fingers), len(wanted)


def node_capacitance(elements):
    """Wiring capacitance on each node, in farads."""
    total = defaultdict(float)
    for element in elements:
        if element.name[0].lower() == "c" and not element.model:
            value = number(element.nodes[2] if len(element.nodes) > 2 else element.values.get("c", "0"))
            for node in element.nodes[:2]:
                total[node.lower()] += value
    return dict(total)


def write(extracted_path, schematic_path, out_path, kit_path=KIT_CELLS, cell="qvco_core"):
    extracted = read_cell(extracted_path, cell)
    schematic = read_cell(schematic_path, cell)
    kit = subcircuits(Path(kit_path).read_text()) if Path(kit_path).exists() else {}
    ports, lines, fingers, instances = reduce(extracted, schematic, kit)
    farads = sum(node_capacitance(extracted[1]).values()) / 2
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join([
        f"* Generated by tools/core_reduce.py from {extracted_path}; do not edit",
        f"* {fingers} fingers as {instances} instances, {farads * 1e15:.1f} fF of wiring",
        f".subckt {cell} {' '.join(ports)}", *lines, f".ends {cell}", ""]))
    return fingers, instances, farads


def main():
    parser = argparse.ArgumentParser(description="Reduce the extracted core to the schematic's instances")
    parser.add_argument("--extracted", default="build/extracted/qvco_core.spice")
    parser.add_argument("--schematic", default="spice/qvco_core.sp")
    parser.add_argument("--out", default="build/reduced/qvco_core.spice")
    arguments = parser.parse_args()
    try:
        fingers, instances, farads = write(arguments.extracted, arguments.schematic, arguments.out)
    except (ReduceError, OSError, KeyError) as error:
        print(f"core_reduce: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"{arguments.out}: {fingers} fingers as {instances} instances, {farads * 1e15:.1f} fF")


if __name__ == "__main__":
    main()
