#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from floorplans import FLOORPLANS

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"

# LAYERS
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, MET2, VIA2, MET3 = (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4 = (70, 44), (71, 20)
NSDM, PSDM = (93, 44), (94, 20)
MET3_LABEL, MET3_PIN = (70, 5), (70, 16)

# RULES, NM
TRACK_WIDTH, TRACK_PITCH = 320, 900      # met2; the 0.58 um space (rule 0.14) cuts coupling between signal tracks
TRUNK_WIDTH, TRUNK_PITCH = 400, 800      # met3
VIA1_SIZE, VIA2_SIZE = 150, 200
PAD_X, PAD_Y = 260, 320                  # met1 around via1, 0.055 and 0.085 enclosure
DEVICE_GAP = 500                         # between device cells in a row
TAP_WIDTH, LICON_SIZE, LICON_PITCH = 170, 170, 340
TAP_CLEAR = 600                          # tap strip to the device cells' edge
CHANNEL_MARGIN = 500
ROW_LENGTH = 160000                      # a filled row wraps past this
STUB_WIDTH, VIA3_SIZE, STACK_PAD = 600, 200, 600
CAP_CLEAR = 1500                         # a MIM's bottom plate to other met3


# SCHEMATIC
def read_schematic(cell):
    """Devices of the xschem netlist: name -> model, nets, parameters."""
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    text = re.sub(r"\n\+", " ", path.read_text())
    devices, ports = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx" and ports is not None:
            model = next(w for w in words if w.startswith("sky130_fd_pr__"))
            index = words.index(model)
            params = dict(w.split("=", 1) for w in words[index + 1:] if "=" in w)
            devices[words[0]] = {"model": model[len("sky130_fd_pr__"):], "nets": words[1:index], "params": params}
    if ports is None:
        raise SystemExit(f"draw_cells.py: no .subckt in {path}")
    return ports, devices


def is_cap(device):
    return device["model"].startswith("cap_mim")


def is_res(device):
    return device["model"].startswith("res_")


def mos_key(device):
    params = device["params"]
    if is_cap(device):
        return (device["model"], float(params["W"]), float(params["L"]), 1)
    if is_res(device):
        return (device["model"], 0.35, float(params["L"]), 1)
    width, length, fingers = float(params["W"]), float(params["L"]), int(params.get("nf", 1))
    return (device["model"], round(width / fingers, 3), length, fingers)


# DEVICE CELLS
# Magic's generators draw every transistor, so the kit's own rules shape each device. Gate
# contacts are on top only, which leaves the source and drain strips free to run down. Each
# device is generated in a Magic run of its own: in one long run a later generator call drew a
# two-finger device with poly notches inside its diffusion, which Magic's own DRC refused.
def generate_device(key, index, folder):
    model, width, length, fingers = key
    call = f"magic::gencell sky130::sky130_fd_pr__{model} D{index} w {width} l {length}"
    if model.startswith("res_"):
        call += " guard 0"
    elif not model.startswith("cap_mim"):
        call += f" nf {fingers} guard 0 topc 1 botc 0 full_metal 1"
    name = f"device{index}"
    script = [f"load {name} -silent", "box 0um 0um 0um 0um", call, "select top cell",
              f"gds write {folder}/{name}.gds", "quit -noprompt"]
    (folder / f"{name}.tcl").write_text("\n".join(script) + "\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(KIT / "libs.tech/magic/sky130A.magicrc"),
                             str(folder / f"{name}.tcl")], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    path = folder / f"{name}.gds"
    if not path.is_file():
        raise SystemExit(f"draw_cells.py: Magic wrote no {name}, see {folder}/{name}.log")
    library = db.Layout()
    library.read(str(path))
    children = [instance.cell_index for instance in library.cell(name).each_inst()]
    if len(children) != 1:
        raise SystemExit(f"draw_cells.py: {path} holds {len(children)} devices, not one")
    return library, library.cell(children[0])


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    return [] if index is None else [s.bbox() for s in cell.shapes(index).each() if not s.is_text()]


def terminals(layout, cell):
    """Source and drain strips, left to right, and the gate pads above the diffusion."""
    diffusion = shapes(layout, cell, DIFF)[0]
    metal = shapes(layout, cell, MET1)
    strips = sorted((b for b in metal if b.height() > b.width() and b.top <= diffusion.top + 10), key=lambda b: b.left)
    pads = [b for b in metal if b.bottom > diffusion.top]
    if len(strips) < 2 or not pads:
        raise SystemExit(f"draw_cells.py: cannot read the terminals of {cell.name}")
    return strips, pads


def plates(layout, cell):
    """A MIM's top plate and the met4 strip that reaches its bottom plate."""
    metal = sorted(shapes(layout, cell, MET4), key=lambda b: b.left)
    if len(metal) != 2:
        raise SystemExit(f"draw_cells.py: cannot read the plates of {cell.name}")
    return metal[0], metal[1]


# WIRING
class Sheet:
    def __init__(self, layout, top):
        self.layout, self.top = layout, top

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Box(int(left), int(bottom), int(right), int(top)))

    def via1(self, x, y):
        self.box(MET1, x - PAD_X // 2, y - PAD_Y // 2, x + PAD_X // 2, y + PAD_Y // 2)
        self.box(VIA1, x - VIA1_SIZE // 2, y - VIA1_SIZE // 2, x + VIA1_SIZE // 2, y + VIA1_SIZE // 2)

    def via2(self, x, y):
        self.box(VIA2, x - VIA2_SIZE // 2, y - VIA2_SIZE // 2, x + VIA2_SIZE // 2, y + VIA2_SIZE // 2)

    def stack(self, x, y):
        """met4 down to a met2 track."""
        self.box(MET3, x - STACK_PAD // 2, y - STACK_PAD // 2, x + STACK_PAD // 2, y + STACK_PAD // 2)
        self.box(VIA3, x - VIA3_SIZE // 2, y - VIA3_SIZE // 2, x + VIA3_SIZE // 2, y + VIA3_SIZE // 2)
        self.via2(x, y)

    def tap_strip(self, left, right, y, well):
        """A tap strip of the row's well type, tied through its left end to a met1 stub."""
        implant = NSDM if well == "n" else PSDM
        self.box(TAP, left, y, right, y + TAP_WIDTH)
        self.box(LI, left, y, right, y + TAP_WIDTH)
        self.box(implant, left - 125, y - 125, right + 125, y + TAP_WIDTH + 125)
        x = left + 120
        while x + LICON_SIZE <= right - 120:
            self.box(LICON, x, y, x + LICON_SIZE, y + LICON_SIZE)
            x += LICON_PITCH
        self.box(MCON, left + 120, y, left + 290, y + 170)
        self.box(MET1, left + 60, y - 30, left + 350, y + 200)
        return left + 205

    def tap_column(self, x, bottom, top, well):
        """The ring's side, joining the two strips."""
        implant = NSDM if well == "n" else PSDM
        self.box(TAP, x, bottom, x + TAP_WIDTH, top)
        self.box(LI, x, bottom, x + TAP_WIDTH, top)
        self.box(implant, x - 125, bottom - 125, x + TAP_WIDTH + 125, top + 125)
        y = bottom + 400
        while y + LICON_SIZE <= top - 400:
            self.box(LICON, x, y, x + LICON_SIZE, y + LICON_SIZE)
            y += LICON_PITCH


def expand_rows(cell, plan, devices):
    """Floor-plan rows with dummies and half units resolved, and fill rows packed."""
    rows, placed = [], set()
    for row in plan["rows"]:
        if "fill" in row:
            continue
        names = []
        for name in row["devices"]:
            if name.startswith("DUMMY"):
                model, template = name.split(":")[1], name.split(":")[2]
                dummy = f"{name}#{len(devices)}"
                devices[dummy] = dict(devices[template], nets=[row["rail"]] * 4, model=model)
                names.append(dummy)
            elif name.endswith(("/a", "/b")) and name[:-2] in devices:
                # One half of a unit, so that both halves sit about the array's centre.
                whole = devices[name[:-2]]
                params = dict(whole["params"], W=str(float(whole["params"]["W"]) / 2),
                              nf=str(int(whole["params"].get("nf", 1)) // 2))
                devices[name] = dict(whole, params=params, half=name[:-2])
                names.append(name)
                placed.add(name[:-2])
            elif name in devices:
                names.append(name)
                placed.add(name)
            else:
                raise SystemExit(f"draw_cells.py: {cell} has no device {name}")
        rows.append(dict(row, devices=names))

    # The rest, in rows by kind and bulk, in netlist order.
    for row in plan["rows"]:
        if "fill" not in row:
            continue
        kind, rail = row["fill"], row["rail"]
        chosen = [name for name, device in devices.items() if name not in placed and "half" not in device
                  and not name.startswith("DUMMY") and device_kind(device) == kind
                  and (kind in ("cap", "res") or device["nets"][-1] == rail)]
        length, names = 0, []
        for name in chosen:
            width = 2000 + 1000 * float(devices[name]["params"].get("W", 1))
            if names and length + width > ROW_LENGTH:
                rows.append(dict(rail=rail, devices=names))
                length, names = 0, []
            names.append(name)
            length += width
            placed.add(name)
        if names:
            rows.append(dict(rail=rail, devices=names))

    missing = sorted(name for name, device in devices.items() if name not in placed
                     and not name.startswith("DUMMY") and "half" not in device)
    if missing:
        raise SystemExit(f"draw_cells.py: {cell}: devices not in the floor plan: {' '.join(missing)}")
    for row in rows:
        kinds = {device_kind(devices[name]) for name in row["devices"]}
        if len(kinds) != 1:
            raise SystemExit(f"draw_cells.py: {cell}: a row mixes {' and '.join(sorted(kinds))}")
        for name in row["devices"]:
            device = devices[name]
            if not is_cap(device) and device["nets"][-1] != row["rail"]:
                raise SystemExit(f"draw_cells.py: {cell}: {name} has its bulk on {device['nets'][3]}, "
                                 f"its row on {row['rail']}")
    return rows


def device_kind(device):
    if is_cap(device):
        return "cap"
    if is_res(device):
        return "res"
    return "pmos" if device["model"].startswith("pfet") else "nmos"


def side_order(all_nets):
    """Orders a channel's tracks or the spine's trunks: the P side's nets, then the shared ones
    (rails, biases, controls), then the N side's, so that signal nets of opposite sides are
    never neighbours. A net is on a side when it ends in P or N (before any index) and
    its twin with the other letter exists: INP and INN, XOP[0] and XON[0]."""
    def twin(net, letter):
        stem, bracket, index = net.partition("[")
        return stem[:-1] + letter + bracket + index

    def side(net):
        stem = net.partition("[")[0]
        if stem.endswith("P") and twin(net, "N") in all_nets:
            return "p"
        if stem.endswith("N") and twin(net, "P") in all_nets:
            return "n"
        return "shared"

    def order(nets):
        rank = {"p": 0, "shared": 1, "n": 2}
        return sorted(nets, key=lambda net: (rank[side(net)], net))
    return order


def draw(cell, folder):
    plan = FLOORPLANS[cell]
    ports, devices = read_schematic(cell)
    rows = expand_rows(cell, plan, devices)
    # Opposite sides of the differential signal never run on neighbouring tracks or trunks: the
    # coupling between them counts twice in the differential gain.
    order = side_order({net for device in devices.values() for net in device["nets"]})
    placed = [name for row in rows for name in row["devices"]]

    keys = sorted({mos_key(devices[name]) for name in placed})
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    mapping = {}
    for index, key in enumerate(keys):
        library, device = generate_device(key, index, folder)
        target = layout.create_cell(device.name)
        target.copy_tree(device)
        mapping[key] = target
    sheet = Sheet(layout, top)

    # ROWS AND CHANNELS
    # Each row has a channel of met2 tracks below it for sources and drains and one above it
    # for gates, one track for each net. Every track runs right to that net's met3 trunk.
    # A row of MIM capacitors has only the upper channel, reached from met4 by stacked vias.
    tracks = []      # (net, y)
    vias = []        # (net, x, y) on met2 tracks
    y = 0
    for row in rows:
        row_devices = [(name, devices[name]) for name in row["devices"]]
        cells = [mapping[mos_key(device)] for _, device in row_devices]
        height = max(c.bbox().height() for c in cells)
        capacitors = device_kind(row_devices[0][1]) == "cap"
        bottom_nets, top_nets = [], []
        for name, device in row_devices:
            if capacitors:
                top_nets += [net for net in device["nets"][:2] if net not in top_nets]
                continue
            if device_kind(device) == "res":
                top_nets += [device["nets"][0]] if device["nets"][0] not in top_nets else []
                bottom_nets += [device["nets"][1]] if device["nets"][1] not in bottom_nets else []
                continue
            drain, gate, source = device["nets"][:3]
            for net in (source, drain):
                if net not in bottom_nets:
                    bottom_nets.append(net)
            if gate not in top_nets:
                top_nets.append(gate)
        if not capacitors and row["rail"] not in bottom_nets:
            bottom_nets.append(row["rail"])
        bottom_nets, top_nets = order(bottom_nets), order(top_nets)

        bottom_y = {net: y + CHANNEL_MARGIN + k * TRACK_PITCH for k, net in enumerate(bottom_nets)}
        y = y + CHANNEL_MARGIN + len(bottom_nets) * TRACK_PITCH
        strip_low = y + TAP_CLEAR
        device_bottom = strip_low + TAP_WIDTH + TAP_CLEAR
        device_top = device_bottom + height
        strip_high = device_top + TAP_CLEAR + (CAP_CLEAR if capacitors else 0)
        y = strip_high + TAP_WIDTH + CHANNEL_MARGIN
        top_y = {net: y + k * TRACK_PITCH for k, net in enumerate(top_nets)}
        y = y + len(top_nets) * TRACK_PITCH + CHANNEL_MARGIN

        x = 2000
        for (name, device), device_cell in zip(row_devices, cells):
            box = device_cell.bbox()
            origin_x = x - box.left
            centre = device_bottom - box.bottom
            top.insert(db.CellInstArray(device_cell.cell_index(), db.Trans(db.Point(origin_x, centre))))
            if capacitors:
                for plate, net in zip(plates(layout, device_cell), device["nets"][:2]):
                    middle = origin_x + plate.center().x
                    sheet.box(MET4, middle - STUB_WIDTH // 2, centre + plate.top - STUB_WIDTH,
                              middle + STUB_WIDTH // 2, top_y[net] + STACK_PAD // 2)
                    sheet.stack(middle, top_y[net])
                    vias.append((net, middle, top_y[net]))
                x += box.width() + 4 * DEVICE_GAP
                continue
            if device_kind(device) == "res":
                ends = sorted(shapes(layout, device_cell, MET1), key=lambda b: b.top, reverse=True)
                for end, net, track in ((ends[0], device["nets"][0], top_y), (ends[-1], device["nets"][1], bottom_y)):
                    middle = origin_x + end.center().x
                    inside = centre + (end.bottom if track is top_y else end.top)
                    low, high = sorted((inside, track[net]))
                    sheet.box(MET1, middle - 130, low, middle + 130, high)
                    sheet.via1(middle, track[net])
                    vias.append((net, middle, track[net]))
                x += box.width() + 3 * DEVICE_GAP
                continue
            drain, gate, source = device["nets"][:3]
            strips, pads = terminals(layout, device_cell)
            for k, strip in enumerate(strips):
                net = source if k % 2 == 0 else drain
                middle = origin_x + strip.center().x
                track = bottom_y[net]
                sheet.box(MET1, middle - strip.width() // 2, track, middle + strip.width() // 2, centre + strip.bottom)
                sheet.via1(middle, track)
                vias.append((net, middle, track))
            left = origin_x + min(p.left for p in pads)
            right = origin_x + max(p.right for p in pads)
            pad_bottom = centre + min(p.bottom for p in pads)
            pad_top = centre + max(p.top for p in pads)
            sheet.box(MET1, left, pad_bottom, right, pad_top)
            middle = (left + right) // 2
            sheet.box(MET1, middle - 130, pad_bottom, middle + 130, top_y[gate])
            sheet.via1(middle, top_y[gate])
            vias.append((gate, middle, top_y[gate]))
            x += box.width() + DEVICE_GAP
        row_right = x + 400
        tracks += [(net, track) for net, track in bottom_y.items()] + [(net, track) for net, track in top_y.items()]
        if capacitors:
            continue

        # GUARD RING AND WELL
        well = "n" if device_kind(row_devices[0][1]) == "pmos" else "p"      # resistors sit on the substrate
        for strip_y in (strip_low, strip_high):
            stub_x = sheet.tap_strip(800, row_right, strip_y, well)
            sheet.box(MET1, stub_x - 130, bottom_y[row["rail"]], stub_x + 130, strip_y + 100)
            sheet.via1(stub_x, bottom_y[row["rail"]])
            vias.append((row["rail"], stub_x, bottom_y[row["rail"]]))
        for column_x in (800, row_right - TAP_WIDTH):
            sheet.tap_column(column_x, strip_low, strip_high + TAP_WIDTH, well)
        if well == "n":
            sheet.box(NWELL, 800 - 180, strip_low - 180, row_right + 180, strip_high + TAP_WIDTH + 180)

    # SPINE
    nets = order({net for net, _ in tracks})
    spine_x = max(x for _, x, _ in vias) + 3000
    trunk_x = {net: spine_x + k * TRUNK_PITCH for k, net in enumerate(nets)}
    for net, track in tracks:
        left = min(x for n, x, t in vias if n == net and t == track) - STACK_PAD // 2
        sheet.box(MET2, left, track - TRACK_WIDTH // 2, trunk_x[net] + 200, track + TRACK_WIDTH // 2)
        sheet.via2(trunk_x[net], track)
    for net in nets:
        ys = [t for n, t in tracks if n == net]
        low, high = min(ys) - 400, max(ys) + 400
        sheet.box(MET3, trunk_x[net] - TRUNK_WIDTH // 2, low, trunk_x[net] + TRUNK_WIDTH // 2, high)
        if net in ports:
            for layer in (MET3_LABEL, MET3_PIN):
                top.shapes(layout.layer(*layer)).insert(db.Text(net, db.Trans(db.Point(trunk_x[net], (low + high) // 2))))
    missing = [port for port in ports if port not in trunk_x]
    if missing:
        raise SystemExit(f"draw_cells.py: {cell}: ports with no wire: {' '.join(missing)}")

    layout.write(str(folder / f"{cell}.gds"))
    print(f"{cell}: {len(placed)} devices in {len(rows)} rows, {top.bbox().width() / 1000:.1f} x "
          f"{top.bbox().height() / 1000:.1f} um, {folder / (cell + '.gds')}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"))
    args = parser.parse_args(argv)
    for cell in args.cells:
        folder = Path(args.out).resolve() / cell
        folder.mkdir(parents=True, exist_ok=True)
        draw(cell, folder)
        (Path(args.out) / f"{cell}.gds").write_bytes((folder / f"{cell}.gds").read_bytes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
