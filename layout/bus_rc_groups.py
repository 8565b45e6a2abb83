"""Split Magic's resistance extraction of the tank by net group, for layout/bus_rc.sp."""
import re
import sys

# Each group names the nets whose wiring is made ideal in its own copy of the netlist.
GROUPS = {
    "outputs": r"outp|outn",
    "switch": r"xbit\d_sw_[pn]",
    "gates": r"xsec_[abc]_gate_[pn]",
    "vctrl": r"vctrl",
    "vss": r"vss",
    "taps": r"vtap|tap_[abd]",
    "others": r"(?!outp|outn|xbit\d_sw_[pn]|xsec_[abc]_gate_[pn]|vctrl|vss|vtap|tap_[abd]).*",
}


def fail(message):
    sys.exit(f"bus_rc_groups: {message}")


def read_netlist(path):
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    start = [index for index, line in enumerate(lines) if line.startswith(".subckt tank_rc ")]
    end = [index for index, line in enumerate(lines) if line.strip() == ".ends tank_rc"]
    if len(start) != 1 or len(end) != 1 or end[0] < start[0]:
        fail(f"{path} does not hold one tank_rc subcircuit")
    body = lines[start[0] + 1:end[0]]
    if not any(line.startswith("R") for line in body):
        fail(f"{path} has no resistors: is it the resistance extraction?")
    return lines[start[0]], body


def net_of(node):
    return node.split("__")[0]


def is_node(word):
    return "__" in word and "=" not in word and not word.startswith("sky130_")


def shorted(body, pattern):
    """The body with every subnode of the matching nets merged into its net, and their resistors dropped."""
    matcher = re.compile(rf"(?:{pattern})$")
    merged = []
    count = 0
    for line in body:
        words = line.split()
        if words and line.startswith("R"):
            if len(words) < 4:
                fail(f"resistor line not understood: {line}")
            if matcher.match(net_of(words[1])) and matcher.match(net_of(words[2])):
                count += 1
                continue
        if words and words[0][0] in "RCX":
            words = [words[0]] + [net_of(word) if is_node(word) and matcher.match(net_of(word)) else word
                                  for word in words[1:]]
            line = " ".join(words)
        merged.append(line)
    if count == 0:
        fail(f"no resistor in the group {pattern}")
    return merged


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 layout/bus_rc_groups.py RC_NETLIST OUT.spice")
    header, body = read_netlist(sys.argv[1])
    ports = header.split()[2:]
    out = []
    for name, pattern in GROUPS.items():
        out.append(f".subckt tank_rc_{name} {' '.join(ports)}")
        out.extend(shorted(body, pattern))
        out.append(f".ends tank_rc_{name}")
    out.append(f".subckt tank_rc_none {' '.join(ports)}")
    out.extend(shorted(body, ".*"))
    out.append(".ends tank_rc_none")
    with open(sys.argv[2], "w") as stream:
        stream.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
