"""Area of the drawn VPP array against cap_mim_m3_1 of the same value."""

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from navrix import model
from navrix.ratios import netlist_path, read_netlist

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "sc_array.gds"
ARRAY_CELL = "vpp_array"
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_CELL = "mim_compare"

# largest side that the kit's generator draws (wmax and lmax of its defaults)
MAX_SIDE_UM = 30.0
MIN_SIDE_UM = 2.0


class AreaError(RuntimeError):
    """A layout, a kit file or a Magic run that gives no area."""


# cap_mim_m3_1 from the kit's models

@dataclasses.dataclass(frozen=True)
class Mim:
    """C = camimc wc lc + cpmimc 2 (wc + lc), with wc and lc the drawn sides plus m3_dw and tol_m3."""

    area_ff_um2: float
    perimeter_ff_um: float
    bias_um: float

    def capacitance_ff(self, w_um, l_um):
        w, l = w_um + self.bias_um, l_um + self.bias_um
        return self.area_ff_um2 * w * l + self.perimeter_ff_um * 2 * (w + l)

    def square_side_um(self, farads_ff):
        """Drawn side of a square unit of the given value."""
        a, b = self.area_ff_um2, 4 * self.perimeter_ff_um
        return (-b + math.sqrt(b * b + 4 * a * farads_ff)) / (2 * a) - self.bias_um


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AreaError("PDK_ROOT is not set, so the kit's capacitor models cannot be found")
    return Path(root) / "sky130A"


def read_params(path, names):
    """Values of some .param entries of a kit model file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AreaError(f"cannot read the kit's model file {path}: {error.strerror}") from None
    lines = [line.split(";")[0] for line in text.split("\n") if not line.startswith("*")]
    text = re.sub(r"\n\+", " ", "\n".join(lines))
    found = {}
    for line in text.split("\n"):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s']+)", line):
                found.setdefault(name, value)
    missing = [name for name in names if name not in found]
    if missing:
        raise AreaError(f"{path} has no {', '.join(missing)}")
    try:
        return {name: model.spice_number(found[name]) for name in names}
    except model.ModelError as error:
        raise AreaError(f"{path}: {error}") from None


def read_mim(kit=None):
    """cap_mim_m3_1 at the typical corner, because the extracted netlist is Magic's nominal extraction.

    The form is the .param lines wc, lc, carea and cperim of the device's own subcircuit
    (libs.ref, sky130_fd_pr spice models, cap_mim_m3_1), checked here before its constants
    are used. camimc and cpmimc are the typical capacitor corner's (libs.tech ngspice, r+c
    parameters, res_typical__cap_typical__lin), tol_m3 the typical width tolerances
    (res_typical__cap_typical) and m3_dw the width bias in the .param block of the r+c models."""
    kit = Path(kit) if kit else kit_root()
    device = kit / "libs.ref" / "sky130_fd_pr" / "spice" / f"{MIM}.model.spice"
    ngspice = kit / "libs.tech" / "ngspice"
    try:
        form = re.sub(r"\s+", "", device.read_text())
    except OSError as error:
        raise AreaError(f"cannot read the kit's model file {device}: {error.strerror}") from None
    for term in ("wc='w+m3_dw*1e6+tol_m3*1e6'", "lc='l+m3_dw*1e6+tol_m3*1e6'", "carea='camimc*(wc)*(lc)'",
                 "cperim='cpmimc*((wc)+(lc))*2'"):
        if f".param{term}" not in form:
            raise AreaError(f"{device} no longer has {term}, so the area comparison's capacitance form is not the kit's")
    per_area = read_params(ngspice / "r+c" / "res_typical__cap_typical__lin.spice", ["camimc", "cpmimc"])
    tolerance = read_params(ngspice / "r+c" / "res_typical__cap_typical.spice", ["tol_m3"])
    bias = read_params(ngspice / "sky130_fd_pr__model__r+c.model.spice", ["m3_dw"])
    return Mim(area_ff_um2=per_area["camimc"] * 1e15, perimeter_ff_um=per_area["cpmimc"] * 1e15,
               bias_um=(bias["m3_dw"] + tolerance["tol_m3"]) * 1e6)


@dataclasses.dataclass(frozen=True)
class MimColumn:
    units: int
    side_um: float


def mim_column(total_ff, mim):
    """Equal square units, as few as the generator's largest side allows, in one column.

    The generator joins the plates of a column only, so one column is one capacitor."""
    if not total_ff > 0:
        raise AreaError(f"no capacitance to match ({total_ff} fF)")
    units = math.ceil(total_ff / mim.capacitance_ff(MAX_SIDE_UM, MAX_SIDE_UM))
    side = min(round(mim.square_side_um(total_ff / units), 2), MAX_SIDE_UM)
    if side < MIN_SIDE_UM:
        raise AreaError(f"{total_ff:.1f} fF is under one cap_mim_m3_1 of the smallest side")
    return MimColumn(units, side)


# Magic: the array's box, and the generator's MIM
# Magic reads the GDS too, since the generator needs it anyway and a bench's python3 may lack KLayout.

def magic_script(gds, column, folder):
    return f"""crashbackups stop
drc off
if {{[catch {{
    gds read {{{gds}}}
    if {{[cellname list exists {ARRAY_CELL}] eq 0}} {{ error "{gds} has no cell {ARRAY_CELL}" }}
    load {ARRAY_CELL}
    select top cell
    units microns
    puts "array_box [box values]"

    load {MIM_CELL}
    units internal
    box values 0 0 0 0
    magic::gencell sky130::{MIM} mim w {column.side_um:.2f} l {column.side_um:.2f} nx 1 ny {column.units}
    select top cell
    units microns
    puts "mim_box [box values]"

    extract path {{{folder}}}
    extract all
    ext2spice lvs
    ext2spice -p {{{folder}}} -o {{{folder / (MIM_CELL + '.spice')}}}
}} problem]}} {{ puts "area_failed: $problem" }} else {{ puts "area_finished" }}
quit -noprompt
"""


def run_magic(script, folder, minutes=10):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AreaError("PDK_ROOT is not set, so Magic has no technology")
    path = folder / "area.tcl"
    path.write_text(script)
    rc = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), path.name], cwd=folder,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise AreaError(f"Magic ran over {minutes} minutes; see {folder / 'area.log'}") from None
    except OSError as error:
        raise AreaError(f"Magic did not start: {error.strerror}") from None
    text = done.stdout + done.stderr
    (folder / "area.log").write_text(text)
    # A damaged GDS is only reported, and Magic goes on with what it read.
    damaged = re.search(r"(?m)^Error.*$", text)
    if damaged:
        raise AreaError(f"Magic: {damaged[0]}; see {folder / 'area.log'}")
    failed = re.search(r"(?m)^area_failed: (.*)$", text)
    if failed:
        raise AreaError(f"Magic: {failed[1]}; see {folder / 'area.log'}")
    if done.returncode or not re.search(r"(?m)^area_finished$", text):
        raise AreaError(f"Magic stopped early (exit code {done.returncode}); see {folder / 'area.log'}")
    return text


def box_area_um2(text, name):
    match = re.search(rf"(?m)^{name} (\S+) (\S+) (\S+) (\S+)\s*$", text)
    if not match:
        raise AreaError(f"Magic printed no {name}")
    x0, y0, x1, y1 = map(float, match.groups())
    if not (x1 > x0 and y1 > y0):
        raise AreaError(f"{name} is empty: {match[0].strip()}")
    return (x1 - x0) * (y1 - y0)


def drawn_mims(text):
    """(w, l) in um of every cap_mim_m3_1 in Magic's netlist of the generated cell, and the nets of their plates."""
    sizes, nets = [], set()
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split()
        if not words or not words[0].lower().startswith("x") or MIM not in words:
            continue
        given = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            w, l = model.spice_number(given["w"]), model.spice_number(given["l"])
            copies = int(model.spice_number(given.get("m", "1")) * model.spice_number(given.get("mult", "1")))
        except (KeyError, model.ModelError):
            raise AreaError(f"unreadable MIM line in Magic's netlist: {line.strip()}") from None
        sizes += [(w, l)] * copies
        nets.add(tuple(words[1:3]))
    return sizes, nets


@dataclasses.dataclass(frozen=True)
class Comparison:
    array_area_um2: float
    mim_area_um2: float
    mim_ff: float

    @property
    def area_ratio(self):
        """VPP array over MIM."""
        return self.array_area_um2 / self.mim_area_um2


def compare(total_ff, gds, folder, mim=None):
    gds = Path(gds)
    if not gds.is_file():
        raise AreaError(f"no layout at {gds}")
    mim = mim or read_mim()
    column = mim_column(total_ff, mim)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{MIM_CELL}.spice"
    netlist.unlink(missing_ok=True)
    text = run_magic(magic_script(gds.resolve(), column, folder.resolve()), folder)
    try:
        sizes, nets = drawn_mims(netlist.read_text())
    except OSError:
        raise AreaError(f"Magic wrote no netlist of the MIM at {netlist}") from None

    # The generator clamps a size that it refuses and says so only on stderr.
    if len(sizes) != column.units or any(abs(w - column.side_um) > 1e-3 or abs(l - column.side_um) > 1e-3 for w, l in sizes):
        raise AreaError(f"the generator drew {len(sizes)} MIM units of {sorted(set(sizes))} um, not {column.units} of "
                        f"{column.side_um:.2f} um")
    if len(nets) != 1:
        raise AreaError(f"the generated MIM units are not one capacitor: plates on {sorted(nets)}")
    return Comparison(box_area_um2(text, "array_box"), box_area_um2(text, "mim_box"),
                      sum(mim.capacitance_ff(w, l) for w, l in sizes))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(GDS), help="layout that holds the array cell")
    parser.add_argument("--cell", default="sc_array", help="subcircuit of the extracted netlist that holds the plates")
    parser.add_argument("--folder", help="work folder for Magic (default: $SIGNOFF_DIR, else build/area)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "area")
    try:
        plates = model.read_ratios(read_netlist(netlist_path()), cell=args.cell)
        result = compare((plates.c1 + plates.c2 + plates.c3) * 1e15, args.gds, folder)
    except (AreaError, model.ModelError) as error:
        sys.exit(f"area: {error}")
    print(f"array_area_um2 = {result.array_area_um2:.2f}")
    print(f"mim_area_um2 = {result.mim_area_um2:.2f}")
    print(f"area_ratio = {result.area_ratio:.4f}")
    print(f"mim_ff = {result.mim_ff:.2f}")


if __name__ == "__main__":
    main()
