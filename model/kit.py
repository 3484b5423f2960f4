"""Bitcell devices and the PDK's mismatch figures."""
import math
import re
from dataclasses import dataclass
from pathlib import Path

# One-sigma mismatch of the sg13_lv devices, typed in from the IHP SG13G2 ngspice model library,
# section "ngspice mismatch parameters" of its low-voltage MOS mismatch file
# (sg13g2_lv_nmos_delvto_mm and the like). delvto and factuo scale as 1 / sqrt(W L) with W and L
# in um, w and l are absolute.
MISMATCH = {
    "nmos": {"delvto": 3.9e-3, "factuo": 5.0e-3, "w": 4e-9, "l": 2e-9},
    "pmos": {"delvto": 2.2e-3, "factuo": 3.3e-3, "w": 4e-9, "l": 2e-9},
}
PARAMETERS = ("delvto", "factuo", "w", "l")
NOMINAL = {"delvto": 0.0, "factuo": 1.0}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    """The cell netlist has no usable st_half."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    width: float
    length: float

    @property
    def psp(self):
        """Name of the PSP instance inside the PDK's MOS subcircuit."""
        return f"nsg13_lv_{self.kind}"

    def nominal(self, parameter):
        return {"w": self.width, "l": self.length}.get(parameter, NOMINAL.get(parameter))

    def sigma(self, parameter):
        figure = MISMATCH[self.kind][parameter]
        if parameter in ("w", "l"):
            return figure
        return figure / math.sqrt(self.width * self.length * 1e12)


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def half_devices(netlist, cell="st_half"):
    """The MOS devices of one st_half, in netlist order."""
    path = Path(netlist)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    devices, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif head == ".ends" and inside:
            break
        elif inside and head.startswith("x"):
            kind = re.fullmatch(r"sg13_lv_(nmos|pmos)", words[5].lower()) if len(words) > 5 else None
            if not kind:
                continue
            values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in values or "l" not in values:
                raise NetlistError(f"{cell}: {words[0]} has no w or l")
            devices.append(Device(head, kind.group(1), spice_number(values["w"]), spice_number(values["l"])))
    if not devices:
        raise NetlistError(f"{path}: no sg13_lv device inside subcircuit {cell}")
    return devices
