import os
import sys

from meas.table import MeasureError, command, figure, read_values

CORNERS = ["slow", "fast"]
TIMING = ["setup_slack_ns", "hold_slack_ns", "unconstrained", "unannotated"]
POWER = ["power_mw", "unannotated"]
LAYOUT = ["antenna_nets", "unrouted_nets", "core_area_um2", "cells"]
DRC_REPORT = os.path.join("reports", "sky130hd", "pll_ctrl", "base", "5_route_drc.rpt")
LONGEST_SLACK_NS = 1000.0    # OpenSTA reports a corner with no timed path as an infinite slack


def values(path, names):
    """Each of names exactly once, from a file of 'name = value' lines."""
    pairs = read_values(path, names)
    found = {}
    for name, value in pairs:
        if name in found:
            raise MeasureError(f"{path}: {name} appears twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path} has no {', '.join(missing)}")
    return found


def markers(path):
    """Router DRC markers: one 'violation type:' line each. The router writes the report even when it is clean."""
    try:
        with open(path) as stream:
            lines = [line.strip() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    count = sum(1 for line in lines if line.startswith("violation type:"))
    if lines and not count:
        raise MeasureError(f"{path} holds text but no 'violation type:' line")
    return count


def whole(value, name, path):
    if value != int(value) or value < 0:
        raise MeasureError(f"{path}: {name} is not a count: {value}")
    return int(value)


def figures(folder):
    timing = {corner: values(os.path.join(folder, f"check_{corner}.rpt"), TIMING) for corner in CORNERS}
    power_path = os.path.join(folder, "check_power.rpt")
    power = values(power_path, POWER)
    layout_path = os.path.join(folder, "check_layout.rpt")
    layout = values(layout_path, LAYOUT)

    for corner in CORNERS:
        path = f"check_{corner}.rpt"
        count = whole(timing[corner]["unconstrained"], "unconstrained", path)
        if count:
            raise MeasureError(f"{count} unconstrained endpoints or ports at the {corner} corner")
        count = whole(timing[corner]["unannotated"], "unannotated", path)
        if count:
            raise MeasureError(f"{count} drivers without parasitics at the {corner} corner")
        for name in ("setup_slack_ns", "hold_slack_ns"):
            if not abs(timing[corner][name]) < LONGEST_SLACK_NS:
                raise MeasureError(f"{path}: no timed path for {name}: {timing[corner][name]}")

    count = whole(power["unannotated"], "unannotated", power_path)
    if count:
        raise MeasureError(f"{count} drivers without parasitics in the power estimate")
    if not 0 < power["power_mw"] < 1000:
        raise MeasureError(f"{power_path}: power_mw out of range: {power['power_mw']}")

    drc = markers(os.path.join(folder, DRC_REPORT))
    antenna = whole(layout["antenna_nets"], "antenna_nets", layout_path)
    unrouted = whole(layout["unrouted_nets"], "unrouted_nets", layout_path)
    cells = whole(layout["cells"], "cells", layout_path)
    if cells == 0 or layout["core_area_um2"] <= 0:
        raise MeasureError(f"{layout_path}: an empty layout")

    lines = [
        figure("setup_slack_ns", min(timing[corner]["setup_slack_ns"] for corner in CORNERS)),
        figure("hold_slack_ns", min(timing[corner]["hold_slack_ns"] for corner in CORNERS)),
        figure("violations", drc + antenna + unrouted),
        figure("core_area_um2", layout["core_area_um2"], 6),
        figure("cells", cells, 6),
        figure("power_mw", power["power_mw"]),
        figure("unconstrained", 0),
    ]
    for corner in CORNERS:
        lines.append(figure(f"setup_slack_{corner}_ns", timing[corner]["setup_slack_ns"]))
        lines.append(figure(f"hold_slack_{corner}_ns", timing[corner]["hold_slack_ns"]))
    lines += [figure("drc_markers", drc), figure("antenna_nets", antenna), figure("unrouted_nets", unrouted)]
    return lines


if __name__ == "__main__":
    sys.exit(command(sys.argv, "flow", ["BUILD_FOLDER"], figures))
