import argparse
import re
import sys
from pathlib import Path

SOURCE = Path("cells/iref/iref.spice")

# instances of cells/iref/iref.spice in each layout group, by name; [n] stands for every index
GROUPS = {
    "iref_mirror": ("XM3", "XM4", "XMO", "XMT", "XMK0[n]", "XMK1[n]", "XMK2[n]", "XMK3", "XMK4[n]"),
    "iref_ota": ("XMA", "XMB", "XMPA", "XMPB", "XMPC", "XMPD", "XMNC", "XMND"),
    "iref_resistor": ("XRS0", "XRS1[n]", "XRS2[n]", "XRS3[n]", "XRS4[n]", "XRS5[n]", "XRF[n]"),
    "iref_switches": ("XMS[n]", "XMIP[n]", "XMIN[n]", "XMKP[n]", "XMKN[n]", "XMSE", "XMSU[n]", "XMSD", "XCSU"),
    "iref_capacitors": ("XCC", "XCX", "XRZ[n]"),
    "pair_core": ("XM1", "XM2"),
}

# terminals that are nets, by model; the rest of a line are parameters
TERMINALS = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "rhigh": 3, "cap_cmim": 2}


class NetlistError(ValueError):
    pass


def read(text):
    """Ports and instances (name, nets, model, parameters) of the one subcircuit of the text."""
    ports, instances, inside = None, [], False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise NetlistError(f"line {number}: a second subcircuit")
            ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            model = next((word for word in words[1:] if word in TERMINALS), None)
            if model is None:
                raise NetlistError(f"line {number}: no known model in {line.strip()}")
            position = words.index(model)
            if position - 1 != TERMINALS[model]:
                raise NetlistError(f"line {number}: {model} takes {TERMINALS[model]} nets, found {position - 1}")
            instances.append((words[0], words[1:position], model, words[position + 1:]))
        elif inside:
            raise NetlistError(f"line {number}: unparsed line {line.strip()}")
    if ports is None:
        raise NetlistError("no subcircuit")
    return ports, instances


SCALES = {"u": 1.0, "n": 1e-3}


def length(name, parameters, key):
    """A length parameter of an instance (such as w=2.5u) in um; a bare number or other unit is refused."""
    words = dict(word.split("=", 1) for word in parameters if "=" in word)
    text = words.get(key)
    if text is None:
        raise NetlistError(f"{name} gives no {key}")
    try:
        if text[-1:] not in SCALES:
            raise ValueError(text)
        return round(float(text[:-1]) * SCALES[text[-1]], 6)
    except ValueError:
        raise NetlistError(f"{name} has {key}={text}, which is no length in um") from None


def count(name, parameters, key, default=1):
    """An integer parameter of an instance, such as ng or m."""
    words = dict(word.split("=", 1) for word in parameters if "=" in word)
    text = words.get(key)
    if text is None:
        return default
    try:
        return int(text)
    except ValueError:
        raise NetlistError(f"{name} has {key}={text}, which is no whole number") from None


def member(name, patterns):
    for pattern in patterns:
        expression = re.escape(pattern).replace(re.escape("[n]"), r"(\[\d+\])?") + "$"
        if re.match(expression, name):
            return True
    return False


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def group(ports, instances, name):
    if name not in GROUPS:
        raise NetlistError(f"unknown group {name}")
    inside = [item for item in instances if member(item[0], GROUPS[name])]
    if not inside:
        raise NetlistError(f"group {name} holds no instance")
    outside_nets = set(ports)
    for item in instances:
        if not member(item[0], GROUPS[name]):
            outside_nets.update(item[1])
    nets = {net for item in inside for net in item[1]}
    return sorted(nets & outside_nets, key=natural), inside


def write(name, source=SOURCE):
    ports, instances = read(Path(source).read_text())
    claimed = {}
    for group_name, patterns in GROUPS.items():
        for item in instances:
            if member(item[0], patterns):
                if item[0] in claimed:
                    raise NetlistError(f"{item[0]} is in {claimed[item[0]]} and {group_name}")
                claimed[item[0]] = group_name
    unplaced = [item[0] for item in instances if item[0] not in claimed]
    if unplaced:
        raise NetlistError(f"instances in no group: {' '.join(unplaced)}")
    group_ports, inside = group(ports, instances, name)
    lines = [f"* {name}: written by python -m mesabias.blocks.iref_groups from {source.as_posix()}",
             f".subckt {name} {' '.join(group_ports)}"]
    lines += [" ".join([item[0], *item[1], item[2], *item[3]]) for item in inside]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="schematics of the layout groups of the reference")
    parser.add_argument("folder", nargs="?", default="cells")
    parser.add_argument("groups", nargs="*", default=[name for name in GROUPS if name != "pair_core"])
    args = parser.parse_args()
    try:
        for name in args.groups:
            path = Path(args.folder) / f"{name}.spice"
            path.write_text(write(name))
            print(path)
    except (OSError, NetlistError) as error:
        print(f"iref_groups: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
