"""The logic's cell netlist against the SPICE view of fll_logic that the loop simulates."""

import re
from collections import Counter

TOP = "fll_logic"
CORE = "fll_logic_core"
SUPPLIES = {"vdd", "vss"}


class NetlistError(ValueError):
    """A netlist that can't be read, or two views of fll_logic that differ."""


def verilog_instances(text, module=TOP):
    """[(cell, {pin: net})] of every instance in a module of a Yosys netlist, lower case."""
    found = re.search(rf"(?ms)^module\s+{module}\s*\(.*?\);(.*?)^endmodule", text)
    if not found:
        raise NetlistError(f"the cell netlist has no module {module}")
    instances = []
    for cell, body in re.findall(r"(?ms)^\s*(\w+)\s+\S+\s*\((\s*\..*?)\);", found[1]):
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)", body))
        instances.append((cell.lower(), {pin.lower(): net.lower() for pin, net in pins.items()}))
    return instances


def spice_instances(text, subcircuit=TOP, library=""):
    """([(cell, {pin: net})] of the subcircuit's X instances without supplies, d_cosim instances).
    Pin orders come from the subcircuits of the text and of the library."""
    text = re.sub(r"\n\+", " ", text)
    defined = re.sub(r"\n\+", " ", library) + "\n" + text
    pins = {name.lower(): words.lower().split() for name, words in re.findall(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", defined)}
    found = re.search(rf"(?ims)^\.subckt\s+{subcircuit}\s.*?$(.*?)^\.ends", text)
    if not found:
        raise NetlistError(f"the SPICE netlist has no subcircuit {subcircuit}")
    body = found[1]
    cosim_models = {name.lower() for name in re.findall(r"(?im)^\.model\s+(\S+)\s+d_cosim\b", text)}
    instances, cosim = [], 0
    for line in body.split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if not words:
            continue
        if words[0][0] in "xX":
            cell = words[-1].lower()
            if cell not in pins:
                raise NetlistError(f"the SPICE netlist does not define {cell}, used by {words[0]}")
            if len(pins[cell]) != len(words) - 2:
                raise NetlistError(f"{words[0]} connects {len(words) - 2} nets to the {len(pins[cell])} pins of {cell}")
            nets = dict(zip(pins[cell], (word.lower() for word in words[1:-1])))
            instances.append((cell, {pin: net for pin, net in nets.items() if pin not in SUPPLIES}))
        elif words[0][0] in "aA" and words[-1].lower() in cosim_models:
            cosim += 1
    return instances, cosim


def same_top(verilog, spice, library=""):
    """Raises unless the SPICE netlist's fll_logic holds the kit cells of the Verilog netlist's,
    net for net, and its core as the same subcircuit instance or as one d_cosim instance.
    Returns the count of instances matched."""
    gates = verilog_instances(verilog)
    cells, cosim = spice_instances(spice, library=library)
    events = cosim > 0 and not any(cell == CORE for cell, _ in cells)
    if events:
        if cosim != 1:
            raise NetlistError(f"{TOP} in the SPICE netlist holds {cosim} d_cosim instances, not one core")
        gates = [(cell, pins) for cell, pins in gates if cell != CORE]
    wanted = Counter((cell, tuple(sorted(pins.items()))) for cell, pins in gates)
    given = Counter((cell, tuple(sorted(pins.items()))) for cell, pins in cells)
    if wanted != given:
        missing = [f"{cell} {dict(pins)}" for cell, pins in (wanted - given)]
        extra = [f"{cell} {dict(pins)}" for cell, pins in (given - wanted)]
        raise NetlistError(f"{TOP} differs between the cell netlist and the SPICE netlist: only in the cell netlist "
                         f"{'; '.join(missing[:3]) or 'nothing'}, only in the SPICE netlist {'; '.join(extra[:3]) or 'nothing'}")
    return sum(wanted.values()) + int(events)
