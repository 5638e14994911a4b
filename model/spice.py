# ==========================================================================
# spice.py                ngspice runs and netlist reading for the model
# ==========================================================================
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

MeasureError = measure.MeasureError
read_columns = measure.read_columns


def run_deck(folder, name, text):
    """Runs one deck with ngspice in folder and returns its standard output and its
    CPU seconds. A failed run raises; the log stays beside the deck."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error", log):
        raise MeasureError(f"ngspice failed on {deck}; see {name}.log")
    return done.stdout


def printed(output, name):
    """A value that the deck printed as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", output)
    if len(found) != 1:
        raise MeasureError(f"the deck printed {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]!r} is not a number") from None


# ---- MIM capacitance ---------------------------------------------------------------

def mim_area_parameters(header):
    """Capacitance per area (F/um^2) and edge growth (um) of cap_mim_m3_1 at the corner
    that header selects, from the kit's parameter file that it includes."""
    text = Path(header).read_text()
    files = re.findall(r'(?mi)^\.include\s+"?(\S*parameters_cap_\w+\.spice)"?', text)
    if len(files) != 1:
        raise MeasureError(f"{header} includes {len(files)} capacitor parameter files, not one")
    factor = re.findall(r"(?mi)^\.param\s+corner_factor\s*=\s*(\S+)", text)
    if len(factor) != 1:
        raise MeasureError(f"{header} sets corner_factor {len(factor)} times, not once")
    corner_factor = float(factor[0])
    kit = Path(files[0]).read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"(?m)^\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\}}",
                          kit)
        if not match:
            raise MeasureError(f"{files[0]} has no readable {name}")
        values[name] = float(match[1]) + corner_factor * float(match[2])
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def subcircuit(netlist_text, name):
    """Body lines of one .subckt, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(rf"(?msi)^\.subckt\s+{re.escape(name)}\s(.*?)^\.ends", text)
    if not match:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    return match[1].splitlines()


def mim_units(lines):
    """(node, node, w, l) of every cap_mim_m3_1 instance among lines."""
    units = []
    for line in lines:
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("x"):
            continue
        if fields[3].lower() != "sky130_fd_pr__cap_mim_m3_1":
            continue
        sizes = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
        try:
            w, l = float(sizes["w"]), float(sizes["l"])
            count = float(sizes.get("mult", sizes.get("m", 1)))
        except (KeyError, ValueError):
            raise MeasureError(f"the MIM unit line {line.strip()!r} has no readable w and l") from None
        units += [(fields[1], fields[2], w, l)] * int(round(count))
    return units


def plain_node(node):
    """A node name without the extractor's or the schematic's hierarchy prefix."""
    return re.sub(r"^(xnet[_.])", "", node.lower())


def integrator_capacitors(header, netlist):
    """CS, CF, CH and CT in farads from the MIM units in the netlist's integrator,
    drawn (flat, extracted) or schematic (network subcircuit)."""
    area, growth = mim_area_parameters(header)
    text = Path(netlist).read_text()
    lines = subcircuit(text, "integrator")
    if any(re.search(r"(?i)\sintegrator_network\s*$", line) for line in lines):
        lines = subcircuit(text, "integrator_network")
    pairs = {"cs": {"top", "bottom"}, "cf": {"sum", "out"}, "ct": {"track", "out"}}
    found = {name: 0.0 for name in [*pairs, "ch"]}
    for first, second, w, l in mim_units(lines):
        nodes = {plain_node(first), plain_node(second)}
        size = area * (w + growth) * (l + growth)
        for name, pair in pairs.items():
            if nodes == pair:
                found[name] += size
        # CH is every unit on the amplifier input, whichever node it returns to
        if "gate" in nodes and len(nodes) == 2:
            found["ch"] += size
    missing = [name for name, value in found.items() if value <= 0]
    if missing:
        raise MeasureError(f"no MIM unit of {', '.join(missing)} in the integrator of {netlist}")
    return found


def comparator_capacitance(header, netlist):
    """The comparator's sampling capacitance: its MIM units on pre_in."""
    area, growth = mim_area_parameters(header)
    lines = subcircuit(Path(netlist).read_text(), "comparator")
    total = sum(area * (w + growth) * (l + growth) for first, second, w, l in mim_units(lines)
                if "pre_in" in (first.lower(), second.lower()))
    if total <= 0:
        raise MeasureError(f"no MIM unit on pre_in in the comparator of {netlist}")
    return total


def integrator_node(netlist, instance, node):
    """Full name of a node of the integrator instance, in the flat drawn cell or in the
    schematic's network subcircuit."""
    lines = subcircuit(Path(netlist).read_text(), "integrator")
    network = [line.split()[0] for line in lines if re.search(r"(?i)\sintegrator_network\s*$", line)]
    if network:
        return f"{instance}.{network[0].lower()}.{node}"
    if not any(node in line.lower().split()[1:] for line in lines):
        raise MeasureError(f"the integrator of {netlist} has no node {node}")
    return f"{instance}.{node}"
