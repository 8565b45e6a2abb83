# usage: python layout/plot.py RUN_NAME (a Python with the klayout module)

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/tank.gds"
RECORD = "build/layout/tank_buses.tsv"
PARTS = "build/layout/tank_parts.tsv"
OUT = "doc/tank_layout.png"
WIDTH, HEIGHT = 1400, 640
SHOWN = {"met1", "met2", "met3", "met4", "capm", "nwell", "poly", "diff", "tap"}
SCALE_UM = 50.0


def groups(path):
    found = {}
    with open(path) as stream:
        for line in stream:
            words = line.rstrip("\n").split("\t")
            if not line.strip() or line.startswith("#"):
                continue
            if words[0] == "group" and words[1] == "outp":
                found[words[2]] = (float(words[3]), float(words[4]))
    if not found:
        raise SystemExit(f"plot: no groups in {path}")
    return found


def parts(path):
    found = {}
    with open(path) as stream:
        for line in stream:
            if not line.strip() or line.startswith("#"):
                continue
            words = line.split()
            if len(words) != 5:
                raise SystemExit(f"plot: not NAME X1 Y1 X2 Y2 in {path}: {line.rstrip()}")
            found[words[0]] = tuple(float(word) for word in words[1:])
    needed = {"ladder", "decap_vtap", "decap_tap_b", "decap_tap_a", "decap_tap_d"}
    if not needed <= found.keys():
        raise SystemExit(f"plot: {path} lacks {', '.join(sorted(needed - found.keys()))}")
    return found


def label(view, x, y, text, tip=None):
    note = lay.Annotation()
    note.p1 = db.DPoint(x, y) if tip is None else db.DPoint(*tip)
    note.p2 = db.DPoint(x, y)
    note.fmt = text
    note.style = lay.Annotation.StyleLine if tip is None else lay.Annotation.StyleArrowStart
    note.outline = lay.Annotation.OutlineDiag
    note.main_position = lay.Annotation.PositionP2
    note.main_xalign = lay.Annotation.AlignCenter
    note.main_yalign = lay.Annotation.AlignBottom
    view.insert_annotation(note)


def main():
    if len(sys.argv) != 2 or not sys.argv[1].strip():
        raise SystemExit("usage: python layout/plot.py RUN_NAME")
    run = sys.argv[1]
    found = groups(RECORD)
    lower = parts(PARTS)

    view = lay.LayoutView()
    view.load_layout(GDS)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("ruler-color", "#000000")
    view.set_config("ruler-halo", "false")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")

    # only the drawing layers that tell the floorplan apart
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current().dup()
        props.visible = props.name.split(".")[0].split(" ")[0] in SHOWN and "drawing" in props.name
        view.set_layer_properties(layers, props)
        layers.next()

    box = view.active_cellview().layout().top_cell().dbbox()
    top = box.top + 58
    bottom = box.bottom - 25

    label(view, (box.left + box.right) / 2, top - 10, f"Drawn tank, layout of {run}")
    label(view, 0, box.top + 30, "coil feed (outp over the axis, outn under)", tip=(0, 18))
    label(view, -70, box.top + 18, "fixed MIM halves", tip=(found["fixed_top"][0], 12))
    texts = {"a": (-120, box.top + 6), "c": (40, box.top + 18), "b": (100, box.top + 6)}
    for section, (x, y) in texts.items():
        label(view, x, y, f"varactor {section}", tip=(found[f"couple_{section}"][0], 20))

    # bits over the bank, clear of the varactor rows
    for bit in range(5):
        x1, x2 = found[f"bit{bit}"]
        x = x1 + 30 if bit == 4 else (x2 - 10 if bit == 3 else (x1 + x2) / 2)
        label(view, x, 24, f"bit {bit}", tip=(x, 6))

    # ladder and tap decoupling in the lower band
    x1, y1, x2, y2 = lower["ladder"]
    label(view, x2 + 50, box.bottom - 16, "gate bias ladder", tip=(x2, (y1 + y2) / 2))
    for name, (x1, y1, x2, y2) in lower.items():
        if name.startswith("decap_"):
            label(view, (x1 + x2) / 2, (y1 + y2) / 2, f"{name[6:]} decoupling")

    # scale bar under the lower left corner
    bar = lay.Annotation()
    bar.p1 = db.DPoint(box.left, bottom + 8)
    bar.p2 = db.DPoint(box.left + SCALE_UM, bottom + 8)
    bar.fmt = f"{SCALE_UM:g} um"
    bar.style = lay.Annotation.StyleRuler
    bar.outline = lay.Annotation.OutlineDiag
    view.insert_annotation(bar)

    view.zoom_box(db.DBox(box.left - 10, bottom, box.right + 10, top))
    view.save_image(OUT, WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
