"""Process corners and the model header for runs outside sign-off."""

import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "fukal.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# Crossings of the specification's ranges that sign-off does not run, for the
# block benches run by hand
CROSSINGS = {
    "tt_hot": {"process": "tt", "vdd": 1.8, "temp": 125, "res": "nom", "cap": "nom"},
    "tt_cold": {"process": "tt", "vdd": 1.8, "temp": -40, "res": "nom", "cap": "nom"},
    "tt_res_high_cap_low": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "high", "cap": "low"},
    "tt_res_low_cap_high": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "low", "cap": "high"},
    "ss_passives_low": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "ff_passives_high": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
}


def corners():
    """Corners of the locked limits, by name, with the crossings added."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for entry in table["corner"]:
        found[entry["name"]] = {
            "process": entry["process"],
            "vdd": entry["vdd"],
            "temp": entry["temp"],
            "res": entry.get("res", "nom"),
            "cap": entry.get("cap", "nom"),
        }
    for name, values in CROSSINGS.items():
        if name in found:
            raise ValueError(f"crossing {name} is also a corner of {LIMITS.name}")
        found[name] = values
    return found


def header(name):
    """SPICE lines that load the kit's models at one corner."""
    corner = corners()[name]
    process = corner["process"]
    res, cap = corner["res"], corner["cap"]
    rescap = f"res_{res}__cap_{cap}".replace("nom", "typical")
    lines = [
        f"* models at {name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{res}.spice",
        f".include {KIT}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{part}.spice")
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/{rescap}.spice",
        f".include {KIT}/rescap/{rescap}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


# Kit lines of a header that set the passives' corners (res_typical and
# cap_typical in the rescap files stand for nom)
PASSIVE_LINES = {
    "resistor parameters": r"(parameters_res_)([a-z]+)(\.spice)",
    "capacitor parameters": r"(parameters_cap_)([a-z]+)(\.spice)",
    "rescap models": r"(rescap/res_)([a-z]+)(__cap_)([a-z]+)(\.spice)",
    "rescap linear models": r"(rescap/res_)([a-z]+)(__cap_)([a-z]+)(__lin\.spice)",
}
OTHER_END = {"high": "low", "low": "high"}


def other_end(name):
    if name not in OTHER_END:
        raise ValueError(f"the header's passives are at the {name} corner, which has no other end")
    return OTHER_END[name]


def high_end(name):
    if name not in ("nom", "typical", "high", "low"):
        raise ValueError(f"the header's passives are at an unknown corner {name!r}")
    return "high"


def set_passives(text, pick):
    """A header with each passive corner name in its kit lines replaced by pick(name).

    Each of the four kit lines that set the passives must appear exactly once,
    or a ValueError says which does not.
    """
    lines = text.splitlines()
    for name, pattern in PASSIVE_LINES.items():
        found = [k for k, line in enumerate(lines)
                 if re.match(r"\s*\.include\s", line, re.IGNORECASE) and re.search(pattern + "$", line.strip())]
        if len(found) != 1:
            raise ValueError(f"the header holds {len(found)} lines of {name}, not one")
        line = lines[found[0]]
        match = re.search(pattern + "$", line.strip())
        parts = list(match.groups())
        for k in ((1,) if len(parts) == 3 else (1, 3)):
            parts[k] = pick(parts[k])
        lines[found[0]] = line[:line.rindex(match.group(0))] + "".join(parts)
    return "\n".join(lines) + "\n"
