import re
import sys
from pathlib import Path

# DEVICE FOOTPRINTS
# Drawn area of one kit device in um2, from its W and L and the kit's smallest enclosures: a MOS
# finger with a contacted diffusion each side (0.29 um of extension and 0.17 um of contact), a MIM
# with its 1.0 um of bottom-plate margin a side, a high-resistance poly with its two 2.16 um heads.
# cap_mim_m3_2 is placed over the cap_mim_m3_1 that it pairs with, so it adds no footprint.
DIFFUSION_UM = 2 * (0.29 + 0.17 + 0.17)
MIM_MARGIN_UM = 2 * 1.0
POLY_HEADS_UM = 2 * 2.16

# Wiring, guard rings and spacing: an assumption, not a measured figure.
WIRING_FACTOR = 2.0


def mos(width, length):
    return width * (length + DIFFUSION_UM)


def mim(width, length):
    return (width + MIM_MARGIN_UM) * (length + MIM_MARGIN_UM)


def poly(width, length):
    return width * (length + POLY_HEADS_UM)


FOOTPRINTS = {
    "sky130_fd_pr__nfet_01v8": mos,
    "sky130_fd_pr__nfet_01v8_lvt": mos,
    "sky130_fd_pr__pfet_01v8": mos,
    "sky130_fd_pr__pfet_01v8_lvt": mos,
    "sky130_fd_pr__cap_mim_m3_1": mim,
    "sky130_fd_pr__cap_mim_m3_2": lambda width, length: 0.0,
    "sky130_fd_pr__res_high_po": poly,
    "sky130_fd_pr__res_xhigh_po": poly,
}


# NETLIST
def logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.split(r"\s[$;]\s?|\s[$;]$", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subckts(paths):
    subckts = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise ValueError(f"{path}: .subckt {words[1]} inside .subckt {current['name']}")
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                current = {"name": words[1], "defaults": defaults, "lines": []}
            elif keyword == ".ends":
                if current is None:
                    raise ValueError(f"{path}: .ends with no .subckt")
                subckts[current["name"]] = current
                current = None
            elif current is not None:
                current["lines"].append(words)
        if current is not None:
            raise ValueError(f"{path}: .subckt {current['name']} has no .ends")
    return subckts


def value(text, params):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        name = text[1:-1].strip()
        if name not in params:
            raise ValueError(f"unknown parameter {name}")
        return value(str(params[name]), params)
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"not a number: {text!r}") from None


# AREA
def device_area(subckts, name, params, path=()):
    """Sum of device footprints in um2 inside one instance of subcircuit `name`."""
    if name not in subckts:
        raise ValueError(f"no subcircuit {name}")
    if name in path:
        raise ValueError(f"subcircuit {name} instantiates itself")
    scope = dict(subckts[name]["defaults"])
    scope.update(params)
    total = 0.0
    for words in subckts[name]["lines"]:
        first = words[0][0].lower()
        if first in "crlvie":
            continue
        if first != "x":
            raise ValueError(f"{name}: device {words[0]} is not an instance")
        assignments = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes:
            raise ValueError(f"{name}: {words[0]} names no subcircuit")
        model = nodes[-1]
        count = value(assignments.get("m", "1"), scope)
        if model in FOOTPRINTS:
            if "w" not in assignments or "l" not in assignments:
                raise ValueError(f"{name}: {words[0]} has no w or l")
            width = value(assignments["w"], scope)
            length = value(assignments["l"], scope)
            total += count * FOOTPRINTS[model](width, length)
        else:
            child = {key: value(text, scope) for key, text in assignments.items() if key != "m"}
            total += count * device_area(subckts, model, child, path + (name,))
    return total


def blocks(paths, names):
    subckts = read_subckts(paths)
    return {name: device_area(subckts, name, {}) for name in names}


def main(argv):
    if len(argv) < 2 or "--" not in argv:
        print("usage: python3 -m meas.area NETLIST... -- BLOCK...", file=sys.stderr)
        return 2
    split = argv.index("--")
    paths, names = argv[:split], argv[split + 1:]
    if not paths or not names:
        print("usage: python3 -m meas.area NETLIST... -- BLOCK...", file=sys.stderr)
        return 2
    areas = blocks(paths, names)
    print("ESTIMATE: device footprints from the schematics, and twice that for wiring and spacing")
    for name in names:
        print(f"{name}_devices_um2 = {areas[name]:.0f}")
        print(f"{name}_estimate_um2 = {WIRING_FACTOR * areas[name]:.0f}")
    total = sum(areas.values())
    print(f"total_devices_um2 = {total:.0f}")
    print(f"total_estimate_um2 = {WIRING_FACTOR * total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
