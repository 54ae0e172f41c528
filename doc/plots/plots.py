# ============================================================================
# plots.py   datasheet curves from named sign-off and sweep runs
# ============================================================================

import argparse
import csv
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", ".."))
from lirlock import edges, gfsk, measure, model, runs  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}


def figures(path):
    with open(path) as handle:
        return runs.figures_in(handle.read().splitlines())


def columns(path):
    rows = [line.split() for line in open(path) if line.strip()]
    header, data = rows[0], [[float(value) for value in row] for row in rows[1:]]
    return {name: [row[index] for row in data] for index, name in enumerate(header)}


def save(figure, out, name):
    path = os.path.join(out, name)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def s11_nf(front, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        folder = os.path.join(front, "spec", "front_sweep", corner)
        s11 = columns(os.path.join(folder, "s11.txt"))
        nf = columns(os.path.join(folder, "nf.txt"))
        top.plot([f / 1e9 for f in s11["frequency"]], s11["s11_db"], color=COLOURS[corner], label=corner)
        bottom.plot([f / 1e9 for f in nf["frequency"]], nf["nf_db"], color=COLOURS[corner], label=corner)
    for axis, limit, label in ((top, -10, "S11 (dB)"), (bottom, 6, "NF, LNA and balun (dB)")):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=1)
        axis.axvspan(2.40, 2.48, color="grey", alpha=0.15)
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    top.legend(fontsize=8)
    bottom.set_xlabel("Frequency (GHz)")
    save(figure, out, "s11_nf.png")


def lock_edges(path):
    """-50 dBm lock range per corner from the lock-edge sweep's printout."""
    with open(path) as handle:
        return {corner: row["range_mhz"] for corner, row in edges.ranges(*edges.read(handle)).items()}


def ber_table(run, corner):
    with open(os.path.join(run, "spec", "ber", corner, "ber.csv")) as handle:
        rows = list(csv.DictReader(handle))
    return ([float(row["power_dbm"]) for row in rows], [float(row["lock_range_mhz"]) for row in rows],
            [float(row["ber"]) for row in rows], [float(row["ber_planned_slicer"]) for row in rows])


def lock_range(run, edges, out):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        powers, spans, _, _ = ber_table(run, corner)
        axis.semilogy(powers, spans, color=COLOURS[corner], label=f"{corner} model")
        if corner in edges:
            axis.semilogy([-50], [edges[corner]], "o", color=COLOURS[corner], label=f"{corner} transistors")
    axis.axhline(30, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("Input power (dBm)")
    axis.set_ylabel("Lock range at the input (MHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2)
    save(figure, out, "lock_range.png")


def ber(run, out):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        powers, _, rates, planned = ber_table(run, corner)
        axis.semilogy(powers, rates, color=COLOURS[corner], label=f"{corner}, front end alone")
        axis.semilogy(powers, planned, color=COLOURS[corner], linestyle="--",
                      label=f"{corner}, behind the planned slicer pole")
    axis.axhline(1e-3, color="grey", linestyle=":", linewidth=1)
    axis.set_ylim(1e-6, 1)
    axis.set_xlabel("Input power (dBm)")
    axis.set_ylabel("BER, 1 Mb/s GFSK (model)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2)
    save(figure, out, "ber.png")


def eye(run, out):
    """The gfsk bench's OUTP - OUTN against the model's output for the same bits."""
    folder = os.path.join(run, "spec", "gfsk", "tt")
    record = measure.read_record(os.path.join(folder, "record.txt"))
    wave = measure.read_wrdata(os.path.join(folder, "wave.txt"))
    found = figures(os.path.join(folder, "post.log"))
    parameters = model.read_parameters(os.path.join(run, "spec", "model", "tt", "parameters.json"))

    # Means over the extractor's span of LO periods, so the LO ripple is left out
    span = gfsk.AVERAGE_LO_PERIODS / (record["f_tone_hz"] / 2)
    start = record["start_s"]
    time = np.arange(start - 0.5e-6, wave["time"][-1] - span / 2, 2e-9)
    vout = gfsk.running_mean(wave["time"], wave["vout"], time, span)
    model_time, model_vout = model.gfsk_output(parameters, gfsk.POWER_DBM, parameters.core_offset_hz,
                                               gfsk.symbols(), gfsk.STEPS_PER_BIT)
    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.plot(time * 1e6, (vout - vout.mean()) * 1e3, color="black", linewidth=1,
              label="transistors, extracted core")
    axis.plot((model_time + start) * 1e6, (model_vout - model_vout.mean()) * 1e3, color="tab:red",
              linewidth=1, linestyle="--", label="model")
    for index, value in enumerate(gfsk.PATTERN):
        instant = start + index * gfsk.BIT_S + found.get("sample_ns", 0.0) * 1e-9
        axis.axvline(instant * 1e6, color="grey", linewidth=0.5)
        axis.text((start + (index + 0.5) * gfsk.BIT_S) * 1e6, 0.62, str(value), ha="center", va="top",
                  transform=axis.get_xaxis_transform(), fontsize=8, clip_on=True)
    axis.set_xlim((start - 0.3e-6) * 1e6, time[-1] * 1e6)
    low, high = axis.get_ylim()
    axis.set_ylim(low, high + 0.6 * (high - low))
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("OUTP - OUTN less its mean (mV)")
    axis.set_title(f"-55 dBm, 1 Mb/s GFSK, tt: eye {found['eye_mv']:.3f} mV", fontsize=9)
    axis.legend(fontsize=8, loc="upper center", ncol=2)
    axis.grid(alpha=0.3)
    save(figure, out, "gfsk_eye.png")


def step(run, out):
    folder = os.path.join(run, "spec", "chain", "tt")
    record = measure.read_record(os.path.join(folder, "record.txt"))
    wave = measure.read_wrdata(os.path.join(folder, "wave.txt"))
    model = figures(os.path.join(run, "spec", "model", "tt", "command.log"))
    before = measure.window_mean(wave["time"], wave["vout"], record["before_start_s"], record["before_stop_s"])

    # Mean over one LO period, so the 1.22 and 2.44 GHz ripple is left out
    period = 2 / record["f_tone_hz"]
    time = np.arange(wave["time"][0], wave["time"][-1], period / 64)
    vout = np.convolve(np.interp(time, wave["time"], wave["vout"]), np.ones(64) / 64, mode="same")
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(time * 1e6, vout * 1e3, color="black", linewidth=1, label="transistors, extracted core, LO-period mean")
    axis.hlines(before * 1e3, record["before_start_s"] * 1e6, record["after_stop_s"] * 1e6,
                color="tab:blue", linestyle=":", label="before the step")
    if "step_model_mv" in model:
        axis.hlines(before * 1e3 + model["step_model_mv"], record["after_start_s"] * 1e6,
                    record["after_stop_s"] * 1e6, color="tab:red", label="model's step")
    axis.axvline(record["step_time_s"] * 1e6, color="grey", linestyle="--", linewidth=1)
    axis.set_xlim(0.8, (time[-1] - period) * 1e6)
    window = (time > 0.8e-6) & (time < time[-1] - period)
    low, high = vout[window].min() * 1e3, vout[window].max() * 1e3
    axis.set_ylim(low - 0.2 * (high - low), high + 0.2 * (high - low))
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("OUTP - OUTN (mV)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out, "baseband_step.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from named runs.")
    parser.add_argument("--run", required=True, help="sign-off run folder of signoff/lirlock.toml")
    parser.add_argument("--gfsk", required=True, help="sign-off run folder of signoff/gfsk.toml")
    parser.add_argument("--front", help="run folder of the front_sweep bench")
    parser.add_argument("--edges", help="printout of make lock-edges")
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)))
    args = parser.parse_args()
    if args.front:
        s11_nf(args.front, args.out)
    else:
        print("s11_nf.png not made: no front sweep given")
    if args.edges:
        lock_range(args.run, lock_edges(args.edges), args.out)
    else:
        print("lock_range.png not made: no lock-edge printout given")
    ber(args.run, args.out)
    step(args.run, args.out)
    eye(args.gfsk, args.out)


if __name__ == "__main__":
    main()
