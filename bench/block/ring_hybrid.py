# ============================================================================
# ring_hybrid.py   drawn ring stages with the schematic's injection path
# ============================================================================
"""The devices on ginj or iinj, any on a net the drawing lacks, and any named
after the three paths (such as XM4) come from the xschem netlist in place of
the drawn ones on the same nets. The drawing's wiring capacitance is kept."""

import sys

PATH_NETS = {"ginj", "iinj"}


def lines_of(path):
    logical = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and logical:
            logical[-1] += " " + raw[1:].strip()
        else:
            logical.append(raw)
    return logical


def device_nets(line, count):
    return line.split()[1:1 + count]


def terminal_count(line):
    name = line.split()[0].upper()
    if name.startswith("C") or name.startswith("R"):
        return 2
    model = next((word for word in line.split()[1:] if word.startswith("sky130")), "")
    if "res_" in model or "cap_var" in model:
        return 3
    if "cap_mim" in model:
        return 2
    return 4


def same_terminals(first, second):
    """Drain and source may be swapped."""
    if len(first) != len(second):
        return False
    if first == second:
        return True
    return len(first) == 4 and [first[2], first[1], first[0], first[3]] == second


def main(extracted, schematic, out, *names):
    names = {name.upper() for name in names}
    taken = [line for line in lines_of(schematic)
             if line.split() and line.split()[0].upper() in names]
    taken_nets = [device_nets(line, terminal_count(line)) for line in taken]

    drawn_nets = set()
    kept = []
    for line in lines_of(extracted):
        if line.upper().startswith("X"):
            nets = device_nets(line, terminal_count(line))
            drawn_nets.update(nets)
            if PATH_NETS & set(nets):
                continue
            if any(same_terminals(nets, other) for other in taken_nets):
                continue
        kept.append(line)

    added = list(taken)
    for line in lines_of(schematic):
        if not line.upper().startswith("X") or line in taken:
            continue
        nets = set(device_nets(line, terminal_count(line)))
        if PATH_NETS & nets or nets - drawn_nets - {"vss", "vdd"}:
            added.append(line)

    end = max(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    kept[end:end] = ["* injection path from the schematic"] + added
    with open(out, "w") as handle:
        handle.write("\n".join(kept) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
