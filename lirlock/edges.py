# ============================================================================
# edges.py   lock range per corner from the lock-edge printout
# ============================================================================

import argparse
import re
import sys

# -50 dBm lock range budget at the input, MHz
RANGE_MIN_MHZ = 45.0
RANGE_MAX_MHZ = 80.0
TYPICAL_MIN_MHZ = 52.0
TYPICAL_MAX_MHZ = 62.0
SIDE_MIN_MHZ = 22.5
RATIO_MAX = 1.75

LINE = re.compile(r"^(lock_edges|front_rf) (\w+)(.*?): (.*)$")
DIRECTION = re.compile(r"\bdirection=(-?1)(?:\.0)?\b")


class EdgeError(Exception):
    pass


def figures_of(line, text):
    """Scalar figures of one printout line; ranges over several runs are left out."""
    figures = {}
    for item in text.split(", "):
        name, _, value = item.partition("=")
        if ".." in value:
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            raise EdgeError(f"unreadable figure {item!r} in: {line}") from None
    return figures


def read(lines):
    """Edge sweeps keyed by corner and direction, and the tone at M15's gate by corner."""
    sweeps, gates = {}, {}
    for line in lines:
        line = line.strip()
        match = LINE.match(line)
        if not match:
            continue
        bench, corner, settings, text = match.groups()
        figures = figures_of(line, text)
        if bench == "front_rf":
            if "inj_gate_mv" not in figures:
                raise EdgeError(f"front_rf at {corner} has no inj_gate_mv")
            gates[corner] = figures["inj_gate_mv"]
            continue
        direction = DIRECTION.search(settings)
        if not direction:
            raise EdgeError(f"lock_edges line without a direction: {line}")
        sweeps.setdefault(corner, {})[int(direction.group(1))] = figures
    return sweeps, gates


def ranges(sweeps, gates=None):
    """Both edges, the range and the range per mV at M15's gate for each corner."""
    rows = {}
    for corner, sides in sweeps.items():
        if set(sides) != {-1, 1}:
            raise EdgeError(f"{corner} has one edge only")
        for side in sides.values():
            if "edge_mhz" not in side:
                raise EdgeError(f"{corner} has a sweep without edge_mhz")
        low, high = sides[-1]["edge_mhz"], sides[1]["edge_mhz"]
        row = {"low_mhz": low, "high_mhz": high, "range_mhz": high - low}
        if gates and corner in gates:
            row["gate_mv"] = gates[corner]
            row["mhz_per_mv"] = row["range_mhz"] / row["gate_mv"]
        rows[corner] = row
    return rows


def misses(rows):
    """The budget's lines that the ranges miss, as text."""
    found = []
    for corner, row in rows.items():
        span = row["range_mhz"]
        if not RANGE_MIN_MHZ <= span <= RANGE_MAX_MHZ:
            found.append(f"{corner}: range {span:.1f} MHz outside {RANGE_MIN_MHZ:g} to {RANGE_MAX_MHZ:g}")
        if corner == "tt" and not TYPICAL_MIN_MHZ <= span <= TYPICAL_MAX_MHZ:
            found.append(f"tt: range {span:.1f} MHz outside {TYPICAL_MIN_MHZ:g} to {TYPICAL_MAX_MHZ:g}")
        side = min(-row["low_mhz"], row["high_mhz"])
        if side < SIDE_MIN_MHZ:
            found.append(f"{corner}: nearer edge {side:.1f} MHz from the centre, under {SIDE_MIN_MHZ:g}")
    spans = [row["range_mhz"] for row in rows.values()]
    if spans and max(spans) > RATIO_MAX * min(spans):
        found.append(f"largest over smallest range {max(spans) / min(spans):.2f}, over {RATIO_MAX:g}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock range per corner from make lock-edges.")
    parser.add_argument("printout")
    args = parser.parse_args(argv)
    try:
        with open(args.printout) as handle:
            rows = ranges(*read(handle))
    except (OSError, EdgeError) as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1
    if not rows:
        print(f"edges: no lock_edges sweep in {args.printout}", file=sys.stderr)
        return 1

    print(f"{'corner':<14}{'low MHz':>9}{'high MHz':>10}{'range MHz':>11}{'gate mV':>9}{'MHz/mV':>8}")
    for corner, row in rows.items():
        gate = f"{row['gate_mv']:9.2f}{row['mhz_per_mv']:8.2f}" if "gate_mv" in row else f"{'-':>9}{'-':>8}"
        print(f"{corner:<14}{row['low_mhz']:9.1f}{row['high_mhz']:10.1f}{row['range_mhz']:11.1f}{gate}")
    for line in misses(rows):
        print(f"budget missed, {line}")
    if not misses(rows):
        print("budget met at every corner swept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
