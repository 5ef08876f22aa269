# ============================================================================
# netlist.py
# Capacitor values read from SPICE netlists
# ============================================================================

import collections
import math
import pathlib
import re

# cmim_core sidewall term of the kit, F/m, at every corner
CMIM_SIDEWALL = 40e-18 / 1e-6
CMIM_AREA_TYPICAL = 1.5e-15 / 1e-12


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def joined_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """Element lines of one subcircuit."""
    body, inside = [], False
    for line in joined_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            if inside:
                raise NetlistError(f"subcircuit {name} is not closed")
            inside = words[1].lower() == name.lower()
            if inside and body:
                raise NetlistError(f"subcircuit {name} is defined twice")
        elif words[0].lower() == ".ends":
            if inside:
                return body
        elif inside:
            body.append(line)
    raise NetlistError(f"no subcircuit {name}")


def number(text):
    """A SPICE number with its scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * scales.get(match[2], 1.0)


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

def cmim(width, length, area=CMIM_AREA_TYPICAL):
    """cap_cmim of the kit: area term plus the sidewall term."""
    return area * width * length + 2 * CMIM_SIDEWALL * (width + length)


Capacitor = collections.namedtuple("Capacitor", "first second value area")


def capacitors(lines, area=CMIM_AREA_TYPICAL):
    """Every cap_cmim and plain capacitor in the lines; area is the cap_cmim's in um2, else 0."""
    found = []
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first.startswith("x") and "cap_cmim" in (word.lower() for word in words):
            values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line.lower()))
            if values.get("m", "1") != "1":
                raise NetlistError(f"cap_cmim with m other than 1: {line}")
            width, length = number(values["w"]), number(values["l"])
            found.append(Capacitor(words[1], words[2], cmim(width, length, area), width * length * 1e12))
        elif first.startswith("c") and len(words) >= 4:
            found.append(Capacitor(words[1], words[2], number(words[3]), 0.0))
    return found


def between(found, first, second):
    """Total capacitance between two nodes, either way round."""
    pair = {first.lower(), second.lower()}
    return sum(part.value for part in found if {part.first.lower(), part.second.lower()} == pair)


def on_node(found, node, leave_out=()):
    """Total capacitance from a node to every node but those left out."""
    node = node.lower()
    others = {name.lower() for name in leave_out}
    total = 0.0
    for part in found:
        a, b = part.first.lower(), part.second.lower()
        if node in (a, b) and a != b:
            other = b if a == node else a
            if other not in others:
                total += part.value
    return total


def cmim_area(header_text, pdk_root):
    """Area capacitance of cap_cmim at the corner that the signoff header loads."""
    match = re.search(r"(?im)^\.lib\s+(\S*cornerCAP\.lib)\s+(\w+)", header_text)
    if not match:
        raise NetlistError("the header loads no cornerCAP.lib section")
    path, section = pathlib.Path(match[1]), match[2]
    if not path.is_absolute():
        path = pathlib.Path(pdk_root) / path
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    body = re.search(rf"(?ims)^\.lib\s+{section}\s*$(.*?)^\.endl", text)
    area = body and re.search(r"(?im)^\.param\s+cap_carea\s*=\s*([\d.eE*+-]+)", body[1])
    if not area:
        raise NetlistError(f"{path}: no cap_carea in section {section}")
    return math.prod(float(factor) for factor in area[1].split("*")) / 1e-12


# ----------------------------------------------------------------------------
# Capacitors of the converter's cells
# ----------------------------------------------------------------------------

def stage_capacitors(text, name, area=CMIM_AREA_TYPICAL):
    """Per side: Cf, the two Cs halves and the other capacitance on the summing node."""
    found = capacitors(subcircuit(text, name), area)
    cf = between(found, "cfp", "sump")
    half_a = between(found, "csap", "sump")
    half_b = between(found, "csbp", "sump")
    if min(cf, half_a, half_b) <= 0:
        raise NetlistError(f"{name}: no flip-around array between cfp, csap, csbp and sump")
    units = [part.area for part in found if part.area > 0
             and {part.first.lower(), part.second.lower()} in ({"cfp", "sump"}, {"csap", "sump"}, {"csbp", "sump"})]
    feedback = [part for part in found if part.area > 0 and {part.first.lower(), part.second.lower()} == {"cfp", "sump"}]
    return {"cf": cf, "cs_a": half_a, "cs_b": half_b, "unit_area": min(units), "cf_units": len(feedback),
            "cp": on_node(found, "sump", ("cfp", "csap", "csbp")),
            "out": on_node(found, "outp", ("cmfb",)), "cmfb": between(found, "outp", "cmfb")}


def unit_area(found, first, second):
    """Area in um2 of the one cap_cmim between two nodes."""
    pair = {first.lower(), second.lower()}
    areas = [part.area for part in found if {part.first.lower(), part.second.lower()} == pair and part.area > 0]
    if len(areas) != 1:
        raise NetlistError(f"{len(areas)} cap_cmim units between {first} and {second}, not one")
    return areas[0]


def network_capacitors(text, area=CMIM_AREA_TYPICAL):
    """Ca and one Cb unit of a compnet, with their areas in um2."""
    found = capacitors(subcircuit(text, "compnet"), area)
    ca = between(found, "latp", "platep")
    cb = between(found, "latp", "flip1p")
    if ca <= 0 or cb <= 0:
        raise NetlistError("compnet: no Ca between latp and platep or no Cb between latp and flip1p")
    return {"ca": ca, "cb": cb, "cb_total": on_node(found, "latp", ("platep",)),
            "ca_area": unit_area(found, "latp", "platep"), "cb_area": unit_area(found, "latp", "flip1p")}


# ----------------------------------------------------------------------------
# Comparator networks
# ----------------------------------------------------------------------------

# Gate levels in the sample and hold phases of the stage that holds the network
PHASE_LEVELS = {"ps": (1, 0), "ps_b": (0, 1), "ph": (0, 1), "ph_b": (1, 0),
                "vdda": (1, 1), "vddd": (1, 1), "vss": (0, 0), "0": (0, 0), "gnd": (0, 0)}
FLIP_PLATES = (("u1p", "d1p", 1), ("u2p", "d2p", 1), ("u1n", "d1n", -1), ("u2n", "d2n", -1))


def ports(text, name):
    for line in joined_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            return [word.lower() for word in words[2:] if "=" not in word]
    raise NetlistError(f"no subcircuit {name}")


def plate_level(up, down, phase, where):
    """1 where a Cb plate sits at vrefp, 0 at vrefn: the PMOS on up ties it to vrefp, the NMOS on down to vrefn."""
    try:
        pmos_on = PHASE_LEVELS[up][phase] == 0
        nmos_on = PHASE_LEVELS[down][phase] == 1
    except KeyError as error:
        raise NetlistError(f"{where}: a Cb switch gate is on {error.args[0]}, which is no phase or supply")
    if pmos_on == nmos_on:
        raise NetlistError(f"{where}: a Cb plate is {'shorted between the references' if pmos_on else 'left floating'}")
    return 1 if pmos_on else 0


def comparator_flips(text, name, network_ports):
    """Flipped Cb units of each comparator, p side less n side, one list entry per compnet unit.

    The comparators are keyed by their latch-side node, in the order of the netlist.
    """
    found = {}
    for line in subcircuit(text, name):
        words = [word for word in line.split() if "=" not in word]
        if not words[0].lower().startswith("x") or words[-1].lower() != "compnet":
            continue
        nodes = dict(zip(network_ports, (word.lower() for word in words[1:-1])))
        if len(words) - 2 != len(network_ports):
            raise NetlistError(f"{name}: {words[0]} has {len(words) - 2} nodes, compnet has {len(network_ports)}")
        flips = 0
        for up, down, sign in FLIP_PLATES:
            where = f"{name}.{words[0]}"
            sample = plate_level(nodes[up], nodes[down], 0, where)
            hold = plate_level(nodes[up], nodes[down], 1, where)
            flips += sign * (hold - sample)
        found.setdefault(nodes["latp"], []).append(flips)
    if not found:
        raise NetlistError(f"{name} holds no compnet")
    return list(found.values())
