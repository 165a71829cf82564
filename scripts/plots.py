#!/usr/bin/env python3
"""Generator of every plot in doc/plots, from the run folders given."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.colors import LogNorm  # noqa: E402

import model_bench  # noqa: E402
import model_params  # noqa: E402
import plot_model  # noqa: E402
from plot_model import CODES_PER_UI, STATES, UI_PS, PlotInputError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PLOTS = ("channel", "eye", "training", "scan", "bathtub")
CORNERS = ("tt", "ss", "ff")

MODEL_RUN = ROOT / "build" / "signoff" / "saascan.sim.model" / "spec" / "model" / "tt"
LANE_RUN = ROOT / "build" / "signoff" / "saascan.sim.lane" / "spec" / "lane" / "tt"
WORK = ROOT / "build" / "plots"
OUTPUT = ROOT / "doc" / "plots"

# 800 x 500 pixels
SIZE = (8.0, 5.0)
DPI = 100

# 20,000 UI of traffic after the sequence keep the trace on the training itself
TRAFFIC_BITS = 20000
RATE_LIMIT = 1e-12
FLOOR = 1e-20


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="dimgrey", ha="left", va="bottom")


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {shown(path)}")


# ---------------------------------------------------------------- inputs

def lane_runs(args):
    """(corner, folder) of every lane run whose eye is drawn."""
    if args.signoff:
        return [(corner, args.signoff / "spec" / "lane" / corner) for corner in CORNERS]
    return [(args.lane_corner or args.lane_run.name, args.lane_run)]


def signoff_model_run(signoff):
    """Folder of the tt model parameters in a whole sign-off run.

    Within one run the model bench and the lanes share one characterisation a
    corner, so the parameters lie in the run's characterisation folders.
    """
    found = []
    for path in sorted((signoff / "characterisation").glob("*/model_params.txt")):
        if model_params.read(path)["corner"] == "tt":
            found.append(path.parent)
    if len(found) != 1:
        raise PlotInputError(f"{len(found)} characterisations at tt in {shown(signoff / 'characterisation')}, "
                             "expected one")
    return found[0]


def check_inputs(args):
    """Every input of the chosen plots, before anything is drawn."""
    missing = []
    if "eye" in args.plots:
        for corner, folder in lane_runs(args):
            if not (folder / "prbs.dat").is_file():
                made_by = ("signoff run signoff/saascan.toml" if args.signoff
                           else f"signoff sim signoff/saascan.toml lane --corner {corner}")
                missing.append(f"lane waveform {shown(folder / 'prbs.dat')} (run: {made_by})")
    if set(args.plots) & {"training", "scan", "bathtub"}:
        if not (args.model_run / "model_params.txt").is_file():
            missing.append(f"model parameters {shown(args.model_run / 'model_params.txt')} "
                           "(run: signoff sim signoff/saascan.toml model --corner tt)")
        if not args.runner.is_file():
            missing.append(f"model runner {shown(args.runner)} (run: make model-sim)")
    if missing:
        raise PlotInputError("missing input:\n  " + "\n  ".join(missing))


def model_runs(args):
    """Power-up and a host-paced scan on the long channel, with the model bench's noise and jitter."""
    params_path = args.model_run / "model_params.txt"
    params = model_params.read(params_path)
    common = {"channel": "long", "noise_mv": params["slicer_noise_mv"], "rj_ps": model_bench.RJ_PS}
    work = args.work / params["corner"]
    runs = {"params": params, "params_path": params_path, "corner": params["corner"]}

    if set(args.plots) & {"training", "bathtub"}:
        figures, out = model_bench.run_model(args.runner, params_path, work, "powerup_long", "powerup",
                                             bits=TRAFFIC_BITS, **common)
        if figures.get("traffic") != 1 or figures.get("sequencer_error") != 0:
            raise PlotInputError(f"power-up on the model ended without traffic, see {shown(out)}")
        runs["powerup"] = (figures, out)
    if "scan" in args.plots:
        figures, out = model_bench.run_model(args.runner, params_path, work, "scan_long", "scan",
                                             **common, **model_bench.SCAN_GRID)
        runs["scan"] = (figures, out)
    return runs


# ---------------------------------------------------------------- transistor plots

def plot_channel(args):
    import plot_channel
    plot_channel.main(args.output / "channel_loss.png")


def plot_eye(args):
    import plot_eye
    for corner, folder in lane_runs(args):
        if corner not in CORNERS:
            raise PlotInputError(f"no corner in the lane run's folder name {folder.name}: give --lane-corner")
        title = f"CTLE output, long channel, lane at {corner}, CTLE extracted"
        plot_eye.main([str(folder), "--output", str(args.output / f"eye_long_{corner}.png"), "--title", title])
        print(f"wrote {shown(args.output / f'eye_long_{corner}.png')} from {shown(folder)}")


# ---------------------------------------------------------------- model plots

def plot_training(args, runs):
    figures, out = runs["powerup"]
    trace = plot_model.read_trace(out / "trace.txt")
    spans = plot_model.state_spans(trace["ui"], trace["state"])
    microseconds = trace["ui"] * UI_PS * 1e-6
    long_chosen = int(figures["ctle_long_chosen"])
    areas = {"short": int(figures["area_short"]), "long": int(figures["area_long"])}

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=SIZE,
                                gridspec_kw={"height_ratios": [1, 1.4, 1]})
    # dots, because the code wraps from 63 to 0 in one step
    axes[0].plot(microseconds, trace["cdr_code"], ".", color="tab:blue", markersize=2)
    axes[0].set_ylabel("CDR code")
    axes[0].set_ylim(-2, 65)

    axes[1].step(microseconds, trace["state"], where="post", color="black", linewidth=1)
    used = sorted({state for state, _, _ in spans})
    axes[1].set_yticks(used)
    axes[1].set_yticklabels([STATES[state] for state in used], fontsize=7)
    axes[1].set_ylim(min(used) - 0.5, max(used) + 0.5)

    axes[2].step(microseconds, trace["roam"], where="post", label="roam", linewidth=1)
    axes[2].step(microseconds, trace["threshold"], where="post", label="threshold", linewidth=1)
    axes[2].set_ylabel("monitor code")
    axes[2].set_ylim(-34, 34)
    axes[2].legend(loc="upper right", fontsize=7)
    axes[2].set_xlabel("model time (us)")

    # both scanned settings, the kept one in green
    for state, first, end in spans:
        setting = {"SHORT_SCAN": "short", "LONG_SCAN": "long"}.get(STATES[state])
        if setting is None:
            continue
        kept = (setting == "long") == (long_chosen == 1)
        for axis in axes:
            axis.axvspan(first * UI_PS * 1e-6, end * UI_PS * 1e-6, color="tab:green" if kept else "tab:orange",
                         alpha=0.2, linewidth=0)
        axes[0].text(0.5 * (first + end) * UI_PS * 1e-6, 30, f"{setting}\narea {areas[setting]}",
                     ha="center", va="center", fontsize=7)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
        axis.yaxis.label.set_size(8)

    chosen = "long" if long_chosen == 1 else "short"
    axes[0].set_title(f"Power-up on the model, long channel, {runs['corner']}: {chosen} setting kept "
                      f"(area short {areas['short']}, long {areas['long']}), traffic after "
                      f"{figures['powerup_us']:.1f} us", fontsize=9)
    caption(figure, f"model: powerup scenario in {shown(out)}, "
                    f"parameters from {shown(runs['params_path'])}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, args.output / f"training_long_{runs['corner']}.png")
    return {"powerup_us": figures["powerup_us"], "area_short": areas["short"], "area_long": areas["long"],
            "ctle_long_chosen": long_chosen, "cdr_code": figures["cdr_code"]}


def plot_scan(args, runs):
    figures, out = runs["scan"]
    scan = plot_model.read_scan(out / "scan.txt")
    found = plot_model.scan_eye(scan)
    ratio = scan["counts"] / scan["bits"]

    # cell edges half a step either side of every point
    def edges(centres):
        middle = 0.5 * (centres[1:] + centres[:-1])
        return np.concatenate([[2 * centres[0] - middle[0]], middle, [2 * centres[-1] - middle[-1]]])

    roam_ui = scan["roam"] / CODES_PER_UI
    figure, axis = plt.subplots(figsize=SIZE)
    colours = plt.get_cmap("viridis").copy()
    colours.set_bad("white")
    shading = axis.pcolormesh(edges(roam_ui), edges(scan["threshold_mv"]),
                              np.ma.masked_equal(ratio, 0).T, cmap=colours,
                              norm=LogNorm(vmin=1 / scan["bits"].max(), vmax=1.0))
    bar = figure.colorbar(shading, ax=axis)
    bar.set_label("disagreements per compared bit (white: none)", fontsize=8)

    low = found["threshold_mv"] - 0.5 * found["height_mv"]
    axis.plot([found["roam"] / CODES_PER_UI] * 2, [low, low + found["height_mv"]], color="tab:red",
              linewidth=1.5)
    axis.axhline(found["threshold_mv"], color="tab:red", linewidth=0.8, linestyle=":")
    axis.set_xlabel("roam from the data sample (UI)")
    axis.set_ylabel("monitor threshold (mV)")
    axis.set_title(f"Monitor scan on the model, long channel, {runs['corner']}: "
                   f"height {found['height_mv']:.0f} mV, width {found['width_ui']:.2f} UI", fontsize=9)
    axis.tick_params(labelsize=7)
    bits = int(scan["bits"].max())
    caption(figure, f"model: host-paced scan of {ratio.size} points, {bits} bits each, "
                    f"in {shown(out)}, eye area {figures.get('eye_area', float('nan')):.0f}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, args.output / f"scan_map_long_{runs['corner']}.png")
    return {"scan_height_mv": found["height_mv"], "scan_width_ui": found["width_ui"]}


def plot_bathtub(args, runs):
    figures, out = runs["powerup"]
    params = runs["params"]
    result = model_bench.model_eye(out, "long")
    trim = int(figures["trim_de"])
    threshold_mv = params["slicer_de_offset_mv"] + params["slicer_de_trim_mv"][trim + 31]
    noise_mv = params["slicer_noise_mv"]
    ui = UI_PS * 1e-12
    step = ui / result["traces"].shape[1]
    rates = plot_model.bathtub(result["traces"], result["levels"], step, threshold_mv * 1e-3,
                               noise_mv * 1e-3, model_bench.RJ_PS * 1e-12)
    phase = (np.arange(rates.size) * step - result["centre"]) / ui
    width = plot_model.bathtub_width(phase, rates, RATE_LIMIT)
    samples = plot_model.sampling_phases(params, int(figures["cdr_code"]), result, model_bench.TX_DELAY_PS)

    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogy(phase, np.maximum(rates, FLOOR), color="tab:blue", linewidth=1.2)
    axis.axhline(RATE_LIMIT, color="grey", linewidth=0.8, linestyle="--")
    for name, colour, style in (("even", "tab:red", "--"), ("odd", "tab:purple", ":")):
        axis.axvline(samples[name], color=colour, linewidth=1, linestyle=style,
                     label=f"{name} data sample at CDR code {int(figures['cdr_code'])} "
                           f"({samples[name]:+.3f} UI)")
    axis.set_ylim(FLOOR, 1)
    axis.set_xlim(-0.5, 0.5)
    axis.set_xlabel("sampling phase from the eye centre (UI)")
    axis.set_ylabel("estimated error rate")
    axis.grid(True, linewidth=0.3, which="both")
    axis.legend(loc="lower left", fontsize=7)
    axis.tick_params(labelsize=7)
    axis.set_title(f"Bathtub on the model, long channel, {runs['corner']}: "
                   f"{width:.2f} UI open at {RATE_LIMIT:.0e}", fontsize=9)
    caption(figure, f"model: estimate over {result['bits']} noise-free bits of the CTLE output in {shown(out)}\n"
                    f"{noise_mv:.2g} mV rms slicer noise, {model_bench.RJ_PS:.2g} ps rms random jitter, "
                    f"threshold {threshold_mv:.1f} mV (de offset and trim), rates below {FLOOR:.0e} drawn at it")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, args.output / f"bathtub_long_{runs['corner']}.png")
    return {"bathtub_width_ui": width, "even_phase_ui": samples["even"], "odd_phase_ui": samples["odd"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", help=f"plots to make, of {', '.join(PLOTS)} (default all)")
    parser.add_argument("--model-run", type=Path, default=MODEL_RUN,
                        help="folder of a model bench run (holds model_params.txt)")
    parser.add_argument("--lane-run", type=Path, default=LANE_RUN, help="folder of a lane run (holds prbs.dat)")
    parser.add_argument("--lane-corner", choices=CORNERS, help="corner of the lane run (default its folder name)")
    parser.add_argument("--signoff", type=Path,
                        help="folder of a sign-off run (build/signoff/saascan): the eye at every corner from its "
                             "lane runs, the model plots from its characterisation at tt")
    parser.add_argument("--runner", type=Path, default=model_bench.RUNNER)
    parser.add_argument("--work", type=Path, default=WORK, help="folder for the model's runs")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")
    args.plots = args.plots or list(PLOTS)
    for name in ("model_run", "lane_run", "runner", "work", "output", "signoff"):
        if getattr(args, name) is not None:
            setattr(args, name, getattr(args, name).resolve())

    try:
        if args.signoff and set(args.plots) & {"training", "scan", "bathtub"}:
            args.model_run = signoff_model_run(args.signoff)
        check_inputs(args)
        if "channel" in args.plots:
            plot_channel(args)
        if "eye" in args.plots:
            plot_eye(args)
        if set(args.plots) & {"training", "scan", "bathtub"}:
            runs = model_runs(args)
            shown_figures = {}
            if "training" in args.plots:
                shown_figures.update(plot_training(args, runs))
            if "scan" in args.plots:
                shown_figures.update(plot_scan(args, runs))
            if "bathtub" in args.plots:
                shown_figures.update(plot_bathtub(args, runs))
            for name, value in shown_figures.items():
                print(f"{name} = {value:.6g}")
    except (PlotInputError, model_bench.BenchError, model_params.ParameterError, ValueError,
            KeyError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
