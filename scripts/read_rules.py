import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db

LIBRARY = "sky130_fd_sc_hd"
LOGIC_CELLS = [
    f"{LIBRARY}__inv_1",
    f"{LIBRARY}__nand2_1",
    f"{LIBRARY}__and4_1",
    f"{LIBRARY}__a21o_1",
    f"{LIBRARY}__o22a_1",
]
TAP_CELL = f"{LIBRARY}__tapvpwrvgnd_1"
ALL_CELLS = LOGIC_CELLS + [TAP_CELL]

LAYERS = {
    "diff": (65, 20),
    "nwell": (64, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "areaid.standardc": (81, 4),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
}

GDS_HEADER = b"\x00\x06\x00\x02"
REPOSITORY = Path(__file__).resolve().parent.parent


class RuleError(Exception):
    pass


def um(nanometres):
    text = f"{nanometres / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def show(value):
    if isinstance(value, tuple):
        return " ".join(um(part) for part in value)
    return um(value)


def layer_name(layer):
    number, datatype = LAYERS[layer]
    return f"{number}/{datatype}"


def shown_path(path):
    path = Path(path).resolve()
    pdk_root = Path(os.environ["PDK_ROOT"]).resolve()
    if path.is_relative_to(pdk_root):
        return "$PDK_ROOT/" + path.relative_to(pdk_root).as_posix()
    return Path(os.path.relpath(path)).as_posix()


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.name = name
        self.cell = layout.cell(name)
        self.regions = {}

    def region(self, layer):
        if layer not in self.regions:
            index = self.layout.find_layer(*LAYERS[layer])
            region = db.Region()
            if index is not None:
                region = db.Region(self.cell.begin_shapes_rec(index))
            self.regions[layer] = region.merged()
        return self.regions[layer]

    def shapes(self, layer):
        region = self.region(layer)
        if region.is_empty():
            raise RuleError(f"{self.name} has no {layer} ({layer_name(layer)}) shapes")
        return region

    def box(self, layer):
        return self.shapes(layer).bbox()

    def band(self, layer):
        box = self.box(layer)
        return (box.bottom, box.top)

    def full_width_strips(self, layer):
        # A y interval is a strip when no gap in the layer crosses it anywhere over the cell width.
        region = self.shapes(layer)
        marker = self.box("areaid.standardc")
        extent = region.bbox()
        frame = db.Region(db.Box(marker.left, extent.bottom, marker.right, extent.top))
        gaps = sorted((gap.bbox().bottom, gap.bbox().top) for gap in (frame - region).each())
        strips = []
        bottom = extent.bottom
        for gap_bottom, gap_top in gaps:
            if gap_bottom > bottom:
                strips.append((bottom, gap_bottom))
            bottom = max(bottom, gap_top)
        if extent.top > bottom:
            strips.append((bottom, extent.top))
        return strips

    def rails(self, layer):
        strips = self.full_width_strips(layer)
        if len(strips) != 2:
            raise RuleError(f"{self.name} has {len(strips)} full-width {layer} ({layer_name(layer)}) strips, expected one on each rail")
        widths = {top - bottom for bottom, top in strips}
        if len(widths) != 1:
            shown = ", ".join(um(top - bottom) for bottom, top in strips)
            raise RuleError(f"{self.name} has {layer} rails of different widths {shown}")
        centres = tuple((bottom + top) / 2 for bottom, top in strips)
        return centres, widths.pop()


def agree(name, cells, measure):
    groups = {}
    for cell in cells:
        groups.setdefault(measure(cell), []).append(cell.name)
    if len(groups) > 1:
        shown = "; ".join(f"{show(value)} in {', '.join(names)}" for value, names in groups.items())
        raise RuleError(f"{name}: cells disagree: {shown}")
    return next(iter(groups))


def pitch_of(differences):
    # Positions are whole nanometres, so the largest pitch dividing every difference within 0.001 um is their common divisor.
    pitch = 0
    for difference in differences:
        pitch = math.gcd(pitch, difference)
    return pitch


def differences(positions):
    ordered = sorted(set(positions))
    return [upper - lower for lower, upper in zip(ordered, ordered[1:])]


def rail_contact_positions(cell):
    strips = cell.full_width_strips("li1")
    positions = []
    for cut in cell.shapes("mcon").each():
        box = cut.bbox()
        middle = (box.bottom + box.top) / 2
        if any(bottom <= middle <= top for bottom, top in strips):
            positions.append((box.left + box.right) // 2)
    if not positions:
        raise RuleError(f"{cell.name} has no mcon ({layer_name('mcon')}) cuts on the rails")
    return positions


def rail_contact_grid(cell):
    # Count the cell width as a difference because the cut row continues into the abutting cell.
    positions = rail_contact_positions(cell)
    pitch = pitch_of(differences(positions) + [cell.box("areaid.standardc").width()])
    return pitch, min(position % pitch for position in positions)


def diffusion_band(cell, inside):
    diffusion = cell.shapes("diff")
    nwell = cell.shapes("nwell")
    part = diffusion & nwell if inside else diffusion - nwell
    if part.is_empty():
        where = "inside" if inside else "outside"
        raise RuleError(f"{cell.name} has no diff ({layer_name('diff')}) {where} the nwell")
    box = part.bbox()
    return (box.bottom, box.top)


def nwell_overhang(cell):
    nwell = cell.box("nwell")
    marker = cell.box("areaid.standardc")
    left = marker.left - nwell.left
    right = nwell.right - marker.right
    if left != right:
        raise RuleError(f"{cell.name} nwell overhangs the cell by {um(left)} on the left and {um(right)} on the right")
    return left


def read_rules(layout, tracks):
    for name in ALL_CELLS:
        if layout.cell(name) is None:
            raise RuleError(f"cell {name} is not in the GDS")
    logic = [Cell(layout, name) for name in LOGIC_CELLS]
    tap = Cell(layout, TAP_CELL)
    every = logic + [tap]
    rules = {}

    # site and cell size
    site = tap.box("areaid.standardc").width()
    for cell in logic:
        width = cell.box("areaid.standardc").width()
        if width % site:
            raise RuleError(f"{cell.name} is {um(width)} wide, not a whole multiple of the site width {um(site)}")
    rules["site_width"] = site
    rules["cell_height"] = agree("cell height", every, lambda cell: cell.box("areaid.standardc").height())

    # diffusion
    rules["ndiff_band"] = agree("ndiff band", logic, lambda cell: diffusion_band(cell, inside=False))
    rules["pdiff_band"] = agree("pdiff band", logic, lambda cell: diffusion_band(cell, inside=True))

    # wells and implants
    rules["nwell_band"] = agree("nwell band", every, lambda cell: cell.band("nwell"))
    rules["nwell_overhang"] = agree("nwell overhang", every, nwell_overhang)
    rules["nsdm_band"] = agree("nsdm band", logic, lambda cell: cell.band("nsdm"))
    rules["psdm_band"] = agree("psdm band", logic, lambda cell: cell.band("psdm"))
    rules["hvtp_band"] = agree("hvtp band", every, lambda cell: cell.band("hvtp"))
    rules["marker_band"] = agree("marker band", every, lambda cell: cell.band("areaid.standardc"))

    # power rails
    edges = rules["marker_band"]
    for layer, key in (("met1", "met1_rail_width"), ("li1", "li_rail_width")):
        centres = agree(f"{layer} rail centres", every, lambda cell: cell.rails(layer)[0])
        if centres != edges:
            raise RuleError(f"{layer} rails are centred at {show(centres)}, not on the cell edges {show(edges)}")
        rules[key] = agree(f"{layer} rail width", every, lambda cell: cell.rails(layer)[1])
    rules["rail_contact_pitch"] = agree("rail contact pitch", every, lambda cell: rail_contact_grid(cell)[0])
    rules["rail_contact_offset"] = agree("rail contact offset", every, lambda cell: rail_contact_grid(cell)[1])

    # signal pin grid
    x_offset, x_pitch = tracks["li1", "X"]
    y_offset, y_pitch = tracks["li1", "Y"]
    if x_pitch != site:
        raise RuleError(f"the li1 X track pitch {um(x_pitch)} and the site width {um(site)} disagree")

    # Report the first y grid line above the met1 rail, since a pin on a lower line would sit under the rail.
    rail_top = edges[0] + rules["met1_rail_width"] // 2
    y_offset += y_pitch * ((rail_top - y_offset) // y_pitch + 1)
    rules["pin_grid"] = (x_offset, x_pitch, y_offset, y_pitch)
    return rules


def track_length(text):
    try:
        value = float(text) * 1000
    except ValueError:
        return None
    if not math.isfinite(value) or abs(value - round(value)) > 1e-6:
        return None
    return round(value)


def load_tracks(path):
    if not path.is_file():
        raise RuleError(f"tracks file {shown_path(path)} does not exist")
    try:
        lines = path.read_bytes().decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise RuleError(f"{shown_path(path)} is not a text file")
    tracks = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        lengths = [track_length(field) for field in fields[2:]]
        if len(fields) != 4 or fields[1] not in ("X", "Y") or None in lengths or lengths[1] <= 0:
            raise RuleError(f"{shown_path(path)} line {number} is not layer, direction, offset and pitch: {line.strip()!r}")
        key = (fields[0], fields[1])
        if key in tracks:
            raise RuleError(f"{shown_path(path)} lists {fields[0]} {fields[1]} twice")
        tracks[key] = tuple(lengths)
    for direction in ("X", "Y"):
        if ("li1", direction) not in tracks:
            raise RuleError(f"{shown_path(path)} has no li1 {direction} line")
    return tracks


def load(path):
    if not path.is_file():
        raise RuleError(f"GDS file {shown_path(path)} does not exist")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise RuleError(f"{shown_path(path)} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown reason"
        raise RuleError(f"cannot read {shown_path(path)}: {reason}")
    if abs(layout.dbu - 0.001) > 1e-9:
        raise RuleError(f"{shown_path(path)} has a database unit of {layout.dbu} um, expected 0.001 um")
    return layout


def render(rules, command, sources):
    lines = [
        f"# generated by {command}; do not edit",
        f"# read from {' and '.join(sources)}, lengths in um",
        "",
        "namespace eval otkeep::rules {",
    ]
    for key, value in rules.items():
        text = f"{{{show(value)}}}" if isinstance(value, tuple) else show(value)
        lines.append(f"    variable {key} {text}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(path, text):
    # Write beside the target and rename, so that a failure never leaves a partial file.
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def main():
    parser = argparse.ArgumentParser(description="Write tcl/rules.tcl from the layout and routing tracks of the kit's hd cells.")
    parser.add_argument("--kit", default="sky130A", help="kit folder under $PDK_ROOT")
    parser.add_argument("--gds", type=Path, help="read this GDS instead of the kit's hd library")
    parser.add_argument("--tracks", type=Path, help="read this tracks file instead of the kit's hd tracks.info")
    parser.add_argument("--out", type=Path, default=REPOSITORY / "tcl" / "rules.tcl", help="rules file to write")
    arguments = parser.parse_args()

    try:
        if not os.environ.get("PDK_ROOT"):
            raise RuleError("PDK_ROOT is not set")
        kit = Path(os.environ["PDK_ROOT"]) / arguments.kit
        if not kit.is_dir():
            raise RuleError(f"kit {arguments.kit} is not installed, there is no folder $PDK_ROOT/{arguments.kit}")
        gds = arguments.gds or kit / "libs.ref" / LIBRARY / "gds" / f"{LIBRARY}.gds"
        tracks_file = arguments.tracks or kit / "libs.tech" / "openlane" / LIBRARY / "tracks.info"
        command = f"scripts/read_rules.py --kit {arguments.kit}"
        if arguments.gds:
            command += f" --gds {shown_path(gds)}"
        if arguments.tracks:
            command += f" --tracks {shown_path(tracks_file)}"
        tracks = load_tracks(tracks_file)
        rules = read_rules(load(gds), tracks)
        write(arguments.out, render(rules, command, [shown_path(gds), shown_path(tracks_file)]))
    except (RuleError, OSError) as error:
        print(f"read_rules: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
