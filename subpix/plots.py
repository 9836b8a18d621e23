"""Plots of doc/datasheet.md, drawn from the run folders of a sign-off run."""

import argparse
import io
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from . import post  # noqa: E402
from .datasheet import DatasheetError, read_config, read_values  # noqa: E402
from .files import MeasureError  # noqa: E402
from .startup import SETTLE_BAND_E  # noqa: E402
from .trim import trip_points  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (6, 4)
DPI = 100
PALETTE = 64


class Source:
    """The spec folder of one run, and how its benches were netlisted."""

    def __init__(self, runs, name, config):
        self.spec = pathlib.Path(runs) / "spec"
        self.name = name
        self.config = config
        values = self.spec / "values.csv"
        self.values = read_values(values, config) if values.exists() else None

    def folder(self, bench, point):
        path = self.spec / bench / point
        if not path.is_dir():
            raise MeasureError(f"{path}: no such run folder")
        return post.Run(path)

    def netlist(self, bench):
        if self.values is None:
            raise MeasureError(f"{self.spec / 'values.csv'}: no such file, so the netlist of bench {bench} is unknown")
        found = set()
        for row in self.config["spec"]:
            if row.get("figure", "").split(".")[0] == bench:
                found |= self.values.get(row["name"], {}).get("netlists", set())
        drawn = [cell["name"] for cell in self.config["cell"] if cell.get("layout")]
        if found == {"layout"}:
            return "extracted"
        if found == {"schematic"}:
            return f"schematic with {' and '.join(drawn)} extracted" if drawn else "schematic"
        raise MeasureError(f"{self.spec / 'values.csv'}: bench {bench} has netlists {sorted(found) or 'none'}")

    def title(self, axes, text, bench):
        axes.set_title(f"{text}\n{bench} bench, {self.name}, {self.netlist(bench)}", fontsize=8)


def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=rows > 1, squeeze=False)
    for one in axes[:, 0]:
        one.tick_params(labelsize=7)
        one.grid(True, linewidth=0.3)
    return fig, axes[:, 0]


def save(fig, path):
    """PNG with an adaptive palette, which keeps a plot of dense traces well under 60 kB."""
    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=PALETTE).save(path, optimize=True)


def pulses(source, out):
    """shp_out per injected electron, so that the small spread of the injected charge drops out."""
    drawn = []
    for name in ("fine", "coarse"):
        fig, (axes,) = figure()
        for corner in CORNERS:
            run = source.folder("pulse", corner)
            t0 = run.key("pulse.txt", f"{name}_t0")
            charge = run.positive_key("pulse.txt", f"{name}_q_e")
            _, data = run.waveform(f"pulse_{name}.dat", 2)
            time, shp = data[:, 0], data[:, 1]
            level = float(np.mean(shp[time < t0]))
            axes.plot((time - t0) * 1e6, (shp - level) / charge * 1e6, color=COLOURS[corner], linewidth=1,
                      label=f"{corner}, {charge:,.0f} e-")
        axes.set_xlabel("time after injection (us)", fontsize=8)
        axes.set_ylabel("shp_out from baseline (uV/e-)", fontsize=8)
        axes.legend(fontsize=7)
        source.title(axes, f"Shaper output per injected electron, {name} range", "pulse")
        target = out / f"pulse_{name}.png"
        save(fig, target)
        drawn.append(target)
    return drawn


def inl(source, out):
    fig, (axes,) = figure()
    for name, style in (("fine", "-o"), ("coarse", "--s")):
        for corner in CORNERS:
            run = source.folder("linearity", corner)
            full_scale = run.positive_key("linearity.txt", f"{name}_fs_e")
            charges, amplitudes = [], []
            for point in range(1, post.LINEARITY_POINTS + 1):
                charges.append(run.positive_key("linearity.txt", f"{name}_{point}_q_e"))
                amplitudes.append(post.peak(run, f"lin_{name}_{point}.dat", run.key("linearity.txt", f"{name}_{point}_t0"))[0])
            charges, amplitudes = np.array(charges), np.array(amplitudes)
            gain, offset = np.polyfit(charges, amplitudes, 1)
            deviation = (amplitudes - (gain * charges + offset)) / (gain * full_scale + offset) * 100
            axes.plot(charges / full_scale * 100, deviation, style, color=COLOURS[corner], markersize=3, linewidth=1,
                      label=f"{name}, {corner}")
    axes.set_xlabel("charge (% of full scale)", fontsize=8)
    axes.set_ylabel("deviation from the fitted line (% FS)", fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    source.title(axes, "Peak amplitude INL, fine (3,000 e-) and coarse (30,000 e-) range", "linearity")
    target = out / "inl.png"
    save(fig, target)
    return [target]


def noise(source, out):
    fig, (axes,) = figure()
    for corner in CORNERS:
        run = source.folder("noise", corner)
        for file, leakage, style in (("noise_100p.dat", "100 pA", "-"), ("noise_1n.dat", "1 nA", "--")):
            _, data = run.waveform(file, 2)
            axes.loglog(data[:, 0], data[:, 1] * 1e6, style, color=COLOURS[corner], linewidth=1, label=f"{corner}, {leakage}")
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("noise at shp_out (uV/rtHz)", fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    source.title(axes, "Output noise spectrum, fine range (.noise)", "noise")
    target = out / "noise.png"
    save(fig, target)
    return [target]


def trim_samples(source):
    found = {}
    for path in sorted((source.spec / "trim").glob("*_sample_*")):
        match = re.fullmatch(r"(\w+)_sample_(\d+)", path.name)
        if match and match[1] in CORNERS:
            figures = post.trim(post.Run(path))
            found.setdefault(match[1], []).append((int(match[2]), figures["offset_before_e"], figures["residual_e"]))
    if not found:
        raise MeasureError(f"{source.spec / 'trim'}: no sample folders")
    return found


def trim_spread(source, out, samples):
    fig, (axes,) = figure()
    for corner in CORNERS:
        if corner not in samples:
            continue
        _, before, after = np.array(sorted(samples[corner])).T
        axes.plot(before, after, "o", color=COLOURS[corner], markersize=4, label=f"{corner}, {len(before)} samples")
    rows = [row for row in source.config["spec"] if row.get("figure") == "trim.residual_e" and "min" in row and "max" in row]
    if rows:
        low, high = max(row["min"] for row in rows), min(row["max"] for row in rows)
        axes.axhspan(low, high, color="0.9", zorder=0, label=f"limit {low:g} to {high:g} e-")
    axes.set_xlabel("offset before trim (e-)", fontsize=8)
    axes.set_ylabel("residual after one-read trim (e-)", fontsize=8)
    axes.legend(fontsize=7)
    source.title(axes, "Threshold offset before and after trim, fine range", "trim")
    target = out / "trim_spread.png"
    save(fig, target)
    return [target]


def trim_ramps(source, out, samples):
    """The tt sample with the largest offset before trim, both ramps of vth and disc_out."""
    index = max(samples["tt"], key=lambda sample: abs(sample[1]))[0]
    run = source.folder("trim", f"tt_sample_{index}")
    agnd = run.key("trim.txt", "agnd_v")
    _, data = run.waveform("trim_ramps.dat", 3)
    time, vth, disc = data[:, 0] * 1e6, (data[:, 1] - agnd) * 1e3, data[:, 2]
    fig, (upper, lower) = figure(2)
    upper.plot(time, vth, color="tab:blue", linewidth=1)
    upper.set_ylabel("vth - agnd (mV)", fontsize=8)
    lower.plot(time, disc, color="tab:red", linewidth=1)
    lower.set_ylabel("disc_out (V)", fontsize=8)
    lower.set_xlabel("time (us)", fontsize=8)
    threshold = run.positive_key("trim.txt", "vddd_v") / 2
    for window, words in (("before", "code 10000"), ("after", "trimmed")):
        start = run.key("trim.txt", f"{window}_start") * 1e6
        stop = run.key("trim.txt", f"{window}_stop") * 1e6
        for axes in (upper, lower):
            axes.axvspan(start, stop, color="0.92", zorder=0)
        inside = (time >= start) & (time <= stop)
        trips = trip_points(time[inside], vth[inside], disc[inside], threshold)
        middle = sum(trips) / 2
        upper.hlines(middle, start, stop, colors="tab:red", linestyles="--", linewidth=0.8)
        upper.text((start + stop) / 2, 0.9, f"{words}, trips average {middle:+.2f} mV", transform=upper.get_xaxis_transform(),
                    ha="center", fontsize=7)
    source.title(upper, f"Threshold ramps before and after one-read trim, tt sample {index}", "trim")
    target = out / "trim_ramps.png"
    save(fig, target)
    return [target]


def trim(source, out):
    samples = trim_samples(source)
    return trim_spread(source, out, samples) + trim_ramps(source, out, samples)


def startup(source, out):
    """csa_out and shp_out from their operating-point levels in electrons, up to the gain pulse."""
    fig, (upper, lower) = figure(2)
    for corner in CORNERS:
        run = source.folder("startup", corner)
        figures = post.startup(run)
        _, data = run.waveform("startup.dat", 6)
        stop = run.positive_key("startup.txt", "gain_t0")
        kept = data[:, 0] < stop
        time = data[kept, 0] * 1e3
        for axes, column, level, gain in ((upper, 1, "csa_settled_v", "csa_gain_uv_per_e"), (lower, 2, "shp_settled_v", "gain_uv_per_e")):
            electrons = (data[kept, column] - run.key("startup_op.txt", level)) / (figures[gain] * 1e-6)
            axes.plot(time, electrons, color=COLOURS[corner], linewidth=0.8, label=corner)
            axes.axvline(figures["first_decision_us"] * 1e-3, color=COLOURS[corner], linestyle=":", linewidth=0.8)
    for axes, name in ((upper, "csa_out"), (lower, "shp_out")):
        axes.set_yscale("symlog", linthresh=SETTLE_BAND_E)
        axes.axhspan(-SETTLE_BAND_E, SETTLE_BAND_E, color="0.85", zorder=0)
        axes.set_ylabel(f"{name} from its level (e-)", fontsize=8)
    lower.set_xlabel(f"time from the supply ramp (ms); grey: +-{SETTLE_BAND_E:g} e-, dotted: first trim decision", fontsize=8)
    upper.legend(fontsize=7)
    source.title(upper, "Start-up from a supply ramp, 100 pA, product sequencer", "startup")
    target = out / "startup.png"
    save(fig, target)
    return [target]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m subpix.plots", description=__doc__)
    parser.add_argument("--runs", default="build/signoff/subpix", help="folder of a sign-off run, holding spec/")
    parser.add_argument("--run", required=True, help='name of that run, for example "CI run of commit 5c8a51d"')
    parser.add_argument("--config", default="signoff/subpix.toml")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        source = Source(args.runs, args.run, read_config(pathlib.Path(args.config), pathlib.Path(".")))
    except DatasheetError as error:
        print(f"subpix.plots: error: {error}", file=sys.stderr)
        return 1

    # each plot is drawn or named as failed, and any failure fails the script
    failed = 0
    for step in (pulses, inl, noise, trim, startup):
        try:
            for path in step(source, out):
                print(f"{path}: {path.stat().st_size // 1024} kB")
        except (MeasureError, DatasheetError) as error:
            print(f"subpix.plots: error: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
