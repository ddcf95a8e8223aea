"""The timer's committed netlists, and their agreement with the kit's cell netlists."""

import os
import re
from collections import Counter, defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MAPPED = ROOT / "rtl" / "sentry_timer_mapped.v"
SPICE = ROOT / "rtl" / "sentry_timer.spice"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
SUPPLIES = {"VDD": "vaon", "VSS": "vss"}


class BenchError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    return Path(pdk) / KIT_CELLS


# netlists

def verilog_instances(path):
    text = read_text(path)
    module = re.search(r"^\s*module\s+sentry_timer\s*\((.*?)^\s*endmodule", text, re.M | re.S)
    if not module:
        raise BenchError(f"no module sentry_timer in {path}")
    instances = {}
    for kind, name, body in re.findall(r"^\s*([A-Za-z_]\w*)\s+(\\?\S+)\s*\((.*?)\);", module.group(1), re.M | re.S):
        if kind in ("input", "output", "inout", "wire", "reg", "assign"):
            continue
        if not kind.startswith("sg13g2_"):
            raise BenchError(f"{path.name}: instance {name} is a {kind}, not a kit cell")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", body):
            if not net:
                continue
            if re.match(r"^\d*'[bhd]", net):
                raise BenchError(f"{path.name}: {name} pin {pin} is tied to the constant {net}")
            pins[pin] = re.sub(r"\[(\d+)\]$", r"_\1", net.lstrip("\\").strip())
        instances[name.lstrip("\\")] = (kind, pins)
    if not instances:
        raise BenchError(f"no cell instances in {path}")
    return instances


def subcircuits(path, seen=None):
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return {}
    seen.add(path)
    lines = []
    for line in read_text(path).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            found[words[1].lower()] = [word for word in words[2:] if "=" not in word]
        elif keyword in (".include", ".inc") and len(words) > 1:
            target = Path(words[1].strip("'\""))
            found.update(subcircuits(target if target.is_absolute() else path.parent / target, seen))
    return found


def spice_instances(path, defined):
    instances = {}
    for line in read_text(path).splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0][0].lower() != "x":
            raise BenchError(f"{path.name}: unexpected line '{line}'")
        name, nodes, kind = words[0], words[1:-1], words[-1]
        ports = defined.get(kind.lower())
        if ports is None:
            raise BenchError(f"{path.name}: {name} is a {kind}, which the cell netlist does not define")
        if len(ports) != len(nodes):
            raise BenchError(f"{path.name}: {name} gives {kind} {len(nodes)} nodes, its .subckt has {len(ports)}")
        pins = {}
        for port, node in zip(ports, nodes):
            if port.upper() in SUPPLIES:
                if node != SUPPLIES[port.upper()]:
                    raise BenchError(f"{path.name}: {name} has {port} on {node}, not {SUPPLIES[port.upper()]}")
            else:
                pins[port] = node
        instances[name] = (kind, pins)
    if not instances:
        raise BenchError(f"no instances in {path}")
    return instances


def kit_subset(kinds, out_path):
    wanted = {kind.lower() for kind in kinds}
    lines = []
    keep = False
    for line in read_text(kit_root() / "spice" / "sg13g2_stdcell.spice").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keep = len(words) > 1 and words[1].lower() in wanted
        if keep:
            lines.append(line)
        if words and words[0].lower() == ".ends":
            keep = False
    Path(out_path).write_text("\n".join(lines) + "\n")
    return out_path


def check_pins(mapped, defined):
    errors = []
    for kind in sorted({kind for kind, _ in mapped.values()}):
        ports = defined.get(kind.lower())
        if ports is None:
            errors.append(f"{kind} has no .subckt in the cell netlist")
            continue
        expected = {port for port in ports if port.upper() not in SUPPLIES}
        for name, (other, pins) in sorted(mapped.items()):
            if other == kind and set(pins) != expected:
                errors.append(f"{MAPPED.name}: {name} ({kind}) connects {', '.join(sorted(pins))}, "
                              f"its .subckt has {', '.join(sorted(expected))}")
                break
    return errors


def anonymous(net):
    return re.match(r"^(_\d+_|n\d+|open_\d+_\w+)$", net) is not None


def same_instances(first, second):
    """Colour refinement from the named nets over both netlists at once. Instances of equal colour
    have the same type and the same connections, up to a renaming of the unnamed nets."""
    table = {}

    def ident(key):
        return table.setdefault(key, len(table))

    netlists = [list(first.values()), list(second.values())]
    colours = [{net: ident(("net", "" if anonymous(net) else net))
                for _, pins in instances for net in pins.values()} for instances in netlists]
    previous = None
    for _ in range(len(netlists[0]) + len(netlists[1]) + 1):
        counts = []
        for index, instances in enumerate(netlists):
            colour = colours[index]
            cells = [ident((kind, tuple(sorted((pin, colour[net]) for pin, net in pins.items()))))
                     for kind, pins in instances]
            touching = defaultdict(list)
            for cell, (_, pins) in zip(cells, instances):
                for pin, net in pins.items():
                    touching[net].append((cell, pin))
            colours[index] = {net: ident((colour[net], tuple(sorted(touching[net])))) for net in colour}
            counts.append(Counter(cells))
        classes = tuple(len(set(colour.values())) for colour in colours)
        if counts[0] != counts[1] or classes == previous:
            break
        previous = classes
    return counts


def check_netlists(defined):
    mapped = verilog_instances(MAPPED)
    simulated = spice_instances(SPICE, defined)
    errors = check_pins(mapped, defined)

    kinds_mapped = Counter(kind for kind, _ in mapped.values())
    kinds_simulated = Counter(kind for kind, _ in simulated.values())
    if kinds_mapped != kinds_simulated:
        errors.append(f"{SPICE.name} and {MAPPED.name} differ in cell types or counts: "
                      f"{sorted((kinds_simulated - kinds_mapped).items())} against "
                      f"{sorted((kinds_mapped - kinds_simulated).items())}")
        return errors, mapped

    named_mapped = {net for _, pins in mapped.values() for net in pins.values() if not anonymous(net)}
    named_simulated = {net for _, pins in simulated.values() for net in pins.values() if not anonymous(net)}
    if named_mapped != named_simulated:
        errors.append(f"named nets differ: {sorted(named_mapped - named_simulated)} only in {MAPPED.name}, "
                      f"{sorted(named_simulated - named_mapped)} only in {SPICE.name}")
        return errors, mapped

    counts = same_instances(mapped, simulated)
    if counts[0] != counts[1]:
        unmatched = sum((counts[0] - counts[1]).values())
        errors.append(f"{unmatched} instances of {MAPPED.name} have no counterpart with the same connections "
                      f"in {SPICE.name}")
    return errors, mapped


def cell_netlist(work, tag):
    """The cell netlist that the sign-off gives the bench, or the kit's cells when run by hand."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        kinds = {kind for kind, _ in verilog_instances(MAPPED).values()}
        netlist = kit_subset(kinds, Path(work) / "cells.spice")
        print(f"{tag}: SIGNOFF_NETLIST not set, using {netlist} from the kit")
    return netlist
