"""Capacitance of the lateral-flux VPP unit, from the kit's metal stack.

The unit is a set of vertical plates: strips on metal1 to metal4, one above the
other and tied by stacked vias, alternating between the top plate and a bottom
plate. Almost all of the field is lateral, between neighbouring plates, which is
the vertical parallel plate structure of Aparicio and Hajimiri, "Capacity Limits
and Matching Properties of Integrated Capacitors" (section "Maximum Lateral
Field Usage Capacitive Structures").
"""

import argparse
import dataclasses
import math
import os
import re
from pathlib import Path

EPSILON_0 = 8.8541878128e-3  # fF/um

WALLS = ("m1", "m2", "m3")
VIAS = ("v1", "v2")

# Magic layer names of the stack
MAGIC_LAYER = {"li": "allli", "m1": "allm1", "m2": "allm2", "m3": "allm3", "m4": "allm4", "m5": "allm5",
               "v1": "v1", "v2": "v2", "v3": "v3"}

# The layer below and above each metal, for the dielectric around it
NEIGHBOURS = {"m1": ("li", "m2"), "m2": ("m1", "m3"), "m3": ("m2", "m4"), "m4": ("m3", "m5")}

# Extraction variants of Magic's ngspice style for each capacitance corner
CAP_VARIANTS = {"nom": "()", "low": "(hrlc)", "high": "(hrhc)"}

# Unit counts of the three capacitors
UNITS = {"C1": 24, "C2": 227, "C3": 49}


class StackError(ValueError):
    """The technology file lacks a layer or a value that the unit needs, or cannot be read."""


@dataclasses.dataclass(frozen=True)
class Layer:
    name: str
    bottom_um: float
    thickness_um: float


@dataclasses.dataclass(frozen=True)
class Stack:
    layers: dict
    overlap_af_um2: dict  # (upper, lower) -> area capacitance between the two metals

    def layer(self, name):
        if name not in self.layers:
            raise StackError(f"layer {name} is missing from the stack")
        return self.layers[name]

    def gap_um(self, lower, upper):
        return self.layer(upper).bottom_um - (self.layer(lower).bottom_um + self.layer(lower).thickness_um)

    def relative_permittivity(self, lower, upper):
        """Dielectric constant between two metals, from the plate capacitance that the kit gives for them."""
        key = (upper, lower)
        if key not in self.overlap_af_um2:
            raise StackError(f"no overlap capacitance between {upper} and {lower} in the stack")
        gap = self.gap_um(lower, upper)
        if gap <= 0:
            raise StackError(f"{upper} does not lie above {lower}")
        return self.overlap_af_um2[key] * 1e-3 * gap / EPSILON_0


def default_tech_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StackError("PDK_ROOT is not set, so the kit's Magic technology file cannot be found")
    return Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


def _extract_section(text):
    match = re.search(r"(?ms)^extract\s*$(.*?)^end\s*$", text)
    if not match:
        raise StackError("the technology file has no extract section")
    return match[1]


def _lines_of_variant(section, variant):
    """The lines of the extract section that hold for one variant of the ngspice style."""
    active = True
    for line in section.split("\n"):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "style":
            continue
        if words[0] == "variants":
            chosen = "".join(words[1:]).split(",")
            active = chosen == ["*"] or variant in chosen
            continue
        if active:
            yield words


def read_stack(path=None, cap="nom"):
    """Heights, thicknesses and metal-to-metal area capacitances from a Magic technology file."""
    path = Path(path) if path else default_tech_file()
    try:
        text = path.read_text()
    except OSError as error:
        raise StackError(f"cannot read the technology file {path}: {error}") from None
    if cap not in CAP_VARIANTS:
        raise StackError(f"capacitance corner {cap!r} is not one of {', '.join(CAP_VARIANTS)}")
    by_magic = {magic: name for name, magic in MAGIC_LAYER.items()}
    layers, overlaps = {}, {}
    for words in _lines_of_variant(_extract_section(text), CAP_VARIANTS[cap]):
        if words[0] == "height" and len(words) >= 4 and words[1] in by_magic:
            try:
                layers.setdefault(by_magic[words[1]], Layer(by_magic[words[1]], float(words[2]), float(words[3])))
            except ValueError:
                raise StackError(f"unreadable height line: {' '.join(words)}") from None
        elif words[0] == "defaultoverlap" and len(words) == 6 and words[1] in by_magic and words[3] in by_magic:
            try:
                overlaps.setdefault((by_magic[words[1]], by_magic[words[3]]), float(words[5]))
            except ValueError:
                raise StackError(f"unreadable overlap line: {' '.join(words)}") from None
    stack = Stack(layers, overlaps)
    for name in (*WALLS, *VIAS, "m4", "li", "m5"):
        stack.layer(name)
    return stack


def parallel_plate(area_um2, gap_um, permittivity):
    """Plate capacitance in fF."""
    if gap_um <= 0 or area_um2 < 0:
        raise ValueError("a plate needs a positive gap and a non-negative area")
    return EPSILON_0 * permittivity * area_um2 / gap_um


def lateral_per_um(thickness_um, width_um, spacing_um, permittivity):
    """Coupling between two facing strips, fF per um of length.

    The facing sidewalls are a parallel plate. Each strip's top and bottom faces
    add a fringe, taken as the conformal-map term (1/pi) ln(1 + w/s) per face."""
    plate = thickness_um / spacing_um
    fringe = 2 / math.pi * math.log(1 + width_um / spacing_um)
    return EPSILON_0 * permittivity * (plate + fringe)


@dataclasses.dataclass(frozen=True)
class Unit:
    """One drawn VPP unit: walls on metal1 to metal3 alternating between the plates, with
    bottom-plate walls at both edges, and a metal4 lid on the bottom plate over them all.

    The top-plate walls cross the row boundary on metal1 and metal2 only, so metal3 is
    shorter than the other two."""

    strips: int = 13
    length_um: float = 7.4  # facing length on metal1 and metal2
    m3_length_um: float = 1.8
    width_um: float = 0.34  # holds a via3 with its metal3 enclosure
    spacing_um: float = 0.30  # metal3 minimum spacing
    via_fill: float = 0.5  # share of a strip's length that the vias of one layer cover

    @property
    def gaps(self):
        return self.strips - 1

    @property
    def top_strips(self):
        return self.strips // 2

    @property
    def side_um(self):
        return self.strips * self.width_um + (self.strips - 1) * self.spacing_um


def permittivity_around(stack, metal):
    lower, upper = NEIGHBOURS[metal]
    return (stack.relative_permittivity(lower, metal) + stack.relative_permittivity(metal, upper)) / 2


def unit_capacitance(stack, unit=Unit()):
    """Top plate to bottom plate capacitance of one unit in fF, with a breakdown by layer."""
    lengths = {"m1": unit.length_um, "m2": unit.length_um, "m3": unit.m3_length_um}
    parts = {}
    for metal in WALLS:
        per_um = lateral_per_um(stack.layer(metal).thickness_um, unit.width_um, unit.spacing_um, permittivity_around(stack, metal))
        parts[metal] = unit.gaps * lengths[metal] * per_um
    for via, (lower, upper) in zip(VIAS, zip(WALLS, WALLS[1:])):
        height = stack.gap_um(lower, upper)
        length = min(lengths[lower], lengths[upper])
        parts[via] = unit.gaps * length * unit.via_fill * parallel_plate(1.0, unit.spacing_um, stack.relative_permittivity(lower, upper)) * height
    lid_area = unit.top_strips * unit.width_um * unit.m3_length_um
    parts["lid"] = parallel_plate(lid_area, stack.gap_um("m3", "m4"), stack.relative_permittivity("m3", "m4"))
    return sum(parts.values()), parts


def main(argv=None):
    parser = argparse.ArgumentParser(description="VPP unit capacitance from the kit's metal stack")
    parser.add_argument("--tech", help="Magic technology file (default: the kit's)")
    parser.add_argument("--cap", default="nom", choices=sorted(CAP_VARIANTS))
    args = parser.parse_args(argv)
    stack = read_stack(args.tech, args.cap)
    total, parts = unit_capacitance(stack)
    print(f"unit_ff = {total:.3f}")
    for name, value in parts.items():
        print(f"  {name}: {value:.3f} fF")
    print(f"side_um = {Unit().side_um:.2f}")


if __name__ == "__main__":
    main()
