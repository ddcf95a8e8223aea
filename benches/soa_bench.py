"""A whole-monitor bench deck run with the kit's safe-operating check on (SWSOA = 1)."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

MESSAGE = re.compile(r"OSDI\(\w+\) (\S+): \w+: (V\w\w)=(\S+) has exceeded V\w\w_max=(\S+)")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
# a transient operating point means that the run started from a guessed state
STOPS = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*fatal\b|unable to open|undefined parameter|"
                   r"no such vector|transient op started", re.IGNORECASE)
LIMITS = ["vgs", "vgd", "vgb", "vds", "vdb", "vsb"]

# limits of the kit's model cards (sg13g2_moshv_parm.lib, sg13g2_moslv_parm.lib)
HV = {"vgs": 3.0, "vgd": 3.0, "vgb": 3.0, "vds": 3.0, "vdb": 1.6, "vsb": 1.6}
LV = dict.fromkeys(LIMITS, 1.6)
KIT_MOS = {"sg13_hv_nmos": ("n", HV), "sg13_hv_pmos": ("p", HV), "sg13_lv_nmos": ("n", LV),
           "sg13_lv_pmos": ("p", LV)}


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"soa bench: ${name} is not set; the bench runs under signoff")
    return value


def defined_cells(netlist):
    return set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text()))


def inlined(text, cells):
    """Deck text with $ROOT filled in and the project's includes written out, as signoff does,
    less the files of blocks that the netlist already holds."""
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1])
            if path.stem in cells or path.name == "sg13g2_stdcell.spice":
                continue
            if path.is_absolute() and path.is_relative_to(ROOT):
                lines.extend(inlined(path.read_text(), cells))
                continue
        lines.append(line)
    return lines


def statements(text):
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)
    return joined


def transistors(text):
    """Every kit MOS of the flattened deck: name, type, card limits and nodes d, g, s, b."""
    subcircuits = {}
    top = []
    current = None
    control = False
    for words in (statement.lower().split() for statement in statements(text)):
        words = [word for word in words if "=" not in word and not word.endswith(":")]
        if not words:
            continue
        head = words[0]
        if head in (".control", ".endc"):
            control = head == ".control"
        elif control:
            continue
        elif head == ".subckt":
            current = subcircuits[words[1]] = (words[2:], [])
        elif head == ".ends":
            current = None
        elif head.startswith("x"):
            (current[1] if current else top).append(words)

    found = {}

    def expand(prefix, body, nodes):
        for words in body:
            name, pins, cell = words[0], words[1:-1], words[-1]
            mapped = [pin if pin == "0" else nodes.get(pin, prefix + pin) for pin in pins]
            if cell in KIT_MOS:
                found[prefix + name] = (*KIT_MOS[cell], mapped)
            elif cell in subcircuits:
                ports, inner = subcircuits[cell]
                expand(f"{prefix}{name}.", inner, dict(zip(ports, mapped)))

    expand("", top, {})
    return found


def probes(devices):
    """Save lines and control lines that print the largest of each limit's voltage on the
    accepted time points, with source and drain taken as the model takes them."""
    def volts(node):
        return "0" if node == "0" else f"v({node})"

    nodes = sorted({node for _, _, pins in devices.values() for node in pins if node != "0"})
    saves = [".save " + " ".join(volts(node) for node in nodes[index:index + 8]) for index in range(0, len(nodes), 8)]
    control = []
    for index, (kind, _, pins) in enumerate(devices.values()):
        drain, gate, source, bulk = (volts(node) for node in pins)
        control.append(f"let soa_high = ({drain} + {source} + abs({drain} - {source})) / 2")
        control.append(f"let soa_low = ({drain} + {source} - abs({drain} - {source})) / 2")
        # the model's source is the lower channel end of an nmos and the higher of a pmos
        near, far = ("soa_low", "soa_high") if kind == "n" else ("soa_high", "soa_low")
        terms = {"vgs": f"{gate} - {near}", "vgd": f"{gate} - {far}", "vgb": f"{gate} - {bulk}",
                 "vds": "soa_high - soa_low", "vdb": f"{far} - {bulk}", "vsb": f"{near} - {bulk}"}
        for limit, expression in terms.items():
            control.append(f"let soa_{index}_{limit} = vecmax(abs({expression}))")
        control.append("print " + " ".join(f"soa_{index}_{limit}" for limit in LIMITS))
    return saves, control


def build_deck(bench, header, netlist, cells):
    title, body = bench.read_text().split("\n", 1)
    lines = inlined(body, cells)
    devices = transistors("\n".join([netlist.read_text()] + lines))
    saves, control = probes(devices)
    at = next(index for index, line in enumerate(lines) if re.match(r"\s*tran\s", line, re.IGNORECASE))
    lines = lines[:at + 1] + control + lines[at + 1:]
    deck = [title, header, ".param SWSOA=1", f".include {netlist}"] + saves + lines
    return "\n".join(deck) + "\n", devices


def device_name(instance):
    # the model instance sits one level below the kit's wrapper subcircuit, and ngspice puts
    # its device letter in front
    name = instance.split(".", 1)[1] if instance.lower().startswith("n.") else instance
    return name.rsplit(".", 1)[0].lower()


def block_name(device):
    parts = device.split(".")
    if parts[0] != "xdut" or len(parts) < 3:
        return "bench"
    return parts[1]


def main():
    bench = ROOT / sys.argv[1]
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = Path(environment("SIGNOFF_NETLIST"))
    work = Path(environment("SIGNOFF_DIR"))

    text, devices = build_deck(bench, header, netlist, defined_cells(netlist))
    deck = work / f"{bench.stem}_soa.sp"
    deck.write_text(text)
    names = list(devices)

    # the model prints a line on every evaluation, millions in a run, so only the largest value
    # of each device and limit is kept. the operating point's gmin and source steps pass through
    # voltages that no solution holds, so counting starts with the transient. newton iterates
    # inside a step still do, so the accepted time points are measured too.
    printed = {}
    counts = {}
    solved = {}
    figures = {}
    stops = []
    transient = False
    with open(work / f"{bench.stem}_soa.log", "w") as log, open(work / f"{bench.stem}_soa.err", "w") as errors:
        run = subprocess.Popen(["ngspice", "-b", deck.name], cwd=work, stdout=subprocess.PIPE, stderr=errors,
                               text=True, errors="replace")
        for line in run.stdout:
            if "exceeded" in line and (found := MESSAGE.search(line)):
                if transient:
                    key = (device_name(found[1]), found[2].lower())
                    printed[key] = max(abs(float(found[3])), printed.get(key, 0.0))
                    counts[key] = counts.get(key, 0) + 1
                continue
            transient = transient or line.startswith("Initial Transient Solution")
            log.write(line)
            if STOPS.search(line):
                stops.append(line.strip())
            if found := FIGURE.match(line):
                if probe := re.fullmatch(r"soa_(\d+)_(v\w\w)", found[1]):
                    solved[(names[int(probe[1])], probe[2])] = float(found[2])
                else:
                    figures[found[1]] = found[2]
        code = run.wait()
    for line in (work / f"{bench.stem}_soa.err").read_text(errors="replace").splitlines():
        if STOPS.search(line):
            stops.append(line.strip())
    if not transient:
        stops.append("no transient solution")
    if len(solved) != len(names) * len(LIMITS):
        stops.append(f"{len(solved)} of {len(names) * len(LIMITS)} terminal voltages printed")
    if code != 0 or stops:
        sys.exit(f"soa bench: ngspice stopped with code {code}" + (f", '{stops[0]}'" if stops else "") +
                 f"; see {work / bench.stem}_soa.log and .err")

    over = {key for key, value in solved.items() if value > devices[key[0]][1][key[1]]}
    rows = sorted(over | set(printed), key=lambda key: (block_name(key[0]), key[0], LIMITS.index(key[1])))
    with open(work / "soa.txt", "w") as table:
        table.write(f"{'block':<16} {'device':<40} {'limit':<5} {'max_v':>6} {'solved_v':>9} {'printed_v':>10} "
                    f"{'messages':>9}\n")
        for key in rows:
            device, limit = key
            bound = devices[device][1][limit] if device in devices else float("nan")
            table.write(f"{block_name(device):<16} {device:<40} {limit:<5} {bound:>6.2f} "
                        f"{solved.get(key, float('nan')):>9.4f} {printed.get(key, 0.0):>10.4f} "
                        f"{counts.get(key, 0):>9}\n")

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"listed_devices = {len({device for device, _ in printed})}")
    print(f"soa_devices = {len({device for device, _ in over})}")
    for limit in LIMITS:
        print(f"{limit}_devices = {len([key for key in over if key[1] == limit])}")
        print(f"{limit}_largest_v = {max((value for key, value in solved.items() if key[1] == limit), default=0):.4f}")


if __name__ == "__main__":
    main()
