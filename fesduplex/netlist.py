# ============================================================================
# netlist.py  Reader and convention checks for the block netlists
# ============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

# ============================================================================
# Rules
# ============================================================================

MODELS     = {f"{kind}_{flavour}" for kind in ("nmos", "pmos") for flavour in ("lvt", "rvt", "slvt")}
ELEMENTS   = {"n", "r", "c", "l", "x"}
SUPPLIES   = {"vdd", "vss", "0"}
FIN_AREA   = 0.891e-15
FIN_EDGE   = 27e-9
END_EDGE   = 66e-9
SUFFIX     = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def read(path):
    """Subcircuits of a SPICE file, with continuation lines joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    joined = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}: continuation with nothing before it")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    found, current = {}, None
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} inside {current.name}")
            current = Subcircuit(words[1].lower(), [word.lower() for word in words[2:]])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            found[current.name] = current
            current = None
        elif current is None:
            raise NetlistError(f"{path}: '{line}' outside any subcircuit")
        else:
            current.lines.append(words)
    if current is not None:
        raise NetlistError(f"{path}: {current.name} has no .ends")
    if not found:
        raise NetlistError(f"{path}: no subcircuit")
    return found


# ============================================================================
# Checks
# ============================================================================

def parameters(words):
    return {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}


def problems(subcircuit, known, helper=False):
    """Convention breaches of one subcircuit, as readable lines.

    A helper's ports are loaded once, where the net lives in its parent."""
    found, nets, loaded = [], set(subcircuit.ports), set()
    series = {}
    for words in subcircuit.lines:
        name = words[0].lower()
        kind = name[0]
        if kind not in ELEMENTS:
            found.append(f"{name}: element kind '{kind}' is not allowed in a block")
            continue
        if kind == "x":
            master = words[-1].lower()
            if master not in known:
                found.append(f"{name}: unknown subcircuit {master}")
            nets.update(word.lower() for word in words[1:-1])
            continue
        if kind == "n":
            drain, gate, source, bulk, model = (word.lower() for word in words[1:6])
            nets.update((drain, gate, source, bulk))
            if model not in MODELS:
                found.append(f"{name}: model {model} is not an ASAP7 transistor")
                continue
            values = parameters(words[6:])
            fins = int(values.get("nfin", 0)) * int(values.get("nf", 1))
            if values.get("l") != "21n" or fins < 1:
                found.append(f"{name}: needs l=21n and nfin")
                continue
            fingers = int(values.get("nf", 1))
            area = fins * FIN_AREA
            perimeter = fins * FIN_EDGE + fingers * END_EDGE
            for key, want in (("asej", area), ("adej", area), ("psej", perimeter), ("pdej", perimeter)):
                if key not in values or abs(number(values[key]) - want) > 0.01 * want:
                    found.append(f"{name}: {key} must be {want:.4g}")
            bulk_rail = "vss" if model.startswith("nmos") else "vdd"
            if bulk != bulk_rail:
                found.append(f"{name}: bulk on {bulk}, not {bulk_rail}")
            continue
        first, second, value = words[1].lower(), words[2].lower(), words[3].lower()
        nets.update((first, second))
        if kind == "c" and name.startswith("cw_"):
            if value != "{0.15f*wire}" or second != "vss":
                found.append(f"{name}: a wire load is {{0.15f*wire}} to vss")
            loaded.add(first)
        elif kind == "c":
            if not re.fullmatch(r"\{[0-9.]+[fp]?\*kc\}", value):
                found.append(f"{name}: a capacitor carries kc")
            series[second] = ("2", name)
        elif kind == "l":
            if not re.fullmatch(r"\{[0-9.]+n?\*kl\}", value):
                found.append(f"{name}: an inductor carries kl")
            series[second] = (value, name)
        elif kind == "r":
            if not re.fullmatch(r"\{[0-9.]+(k|meg)?\*kr\}|\{6\.3\*[0-9.]+\*kr\}|2", value):
                found.append(f"{name}: a resistor carries kr (or is a 2 ohm capacitor series resistor)")
    for words in subcircuit.lines:
        if words[0].lower().startswith("r") and words[3] == "2":
            node = {words[1].lower(), words[2].lower()} & set(series)
            if not node:
                found.append(f"{words[0]}: a 2 ohm resistor that serves no capacitor")
    for node, (value, name) in series.items():
        partners = [words for words in subcircuit.lines if words[0].lower().startswith("r")
                    and node in (words[1].lower(), words[2].lower())]
        if name.startswith("c") and not any(words[3] == "2" for words in partners):
            found.append(f"{name}: no 2 ohm series resistor")
        if name.startswith("l"):
            henries = number(re.sub(r"[{}]|\*kl", "", value))
            want = f"{{{6.3 * henries * 1e9:.4g}*kr}}"
            if not any(words[3].replace(" ", "") == want or words[3] == f"{{6.3*{henries * 1e9:g}*kr}}"
                       for words in partners):
                found.append(f"{name}: series resistance must be 6.3 ohm per nH times kr")
    exempt = set(subcircuit.ports) if helper else set()
    for net in sorted(nets - SUPPLIES - loaded - exempt):
        found.append(f"net {net}: no 0.15 fF wire load")
    return found
