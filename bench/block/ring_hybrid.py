# ============================================================================
# ring_hybrid.py   drawn ring stages with the schematic's injection path
# ============================================================================
"""The devices on ginj or iinj, and any on a net the drawing lacks, come from
the xschem netlist. The drawing's wiring capacitance is kept."""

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


def main(extracted, schematic, out):
    drawn = lines_of(extracted)
    drawn_nets = set()
    kept = []
    for line in drawn:
        if line.upper().startswith("X"):
            nets = device_nets(line, terminal_count(line))
            drawn_nets.update(nets)
            if PATH_NETS & set(nets):
                continue
        kept.append(line)

    added = []
    for line in lines_of(schematic):
        if not line.upper().startswith("X"):
            continue
        nets = set(device_nets(line, terminal_count(line)))
        if PATH_NETS & nets or nets - drawn_nets - {"vss", "vdd"}:
            added.append(line)

    end = max(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    kept[end:end] = ["* injection path from the schematic"] + added
    with open(out, "w") as handle:
        handle.write("\n".join(kept) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:4])
