import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

CONFIG = "signoff/ambro.toml"
CORNERS = ["tt", "slow_cold", "fast_hot"]
LOADS = ["10u", "200u", "20m"]
BOARD = ["1f", "300p", "1n", "3n", "30n", "300n", "600n", "1u"]
ON_CHIP = 100e-12
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# 8 x 5 inches at 100 dpi
SIZE = (8, 5)
DPI = 100


class PlotError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise PlotError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


# RUNS
class Runs:
    def __init__(self, work):
        self.work = work
        self.times = []

    def signoff(self, bench, corners, at=()):
        out = os.path.join(self.work, bench)
        command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
                   "--samples", "0", "-j", "2", "--out", out]
        for item in at:
            command += ["--at", item]
        start = time.time()
        result = subprocess.run(command, capture_output=True, text=True)
        seconds = time.time() - start
        self.times.append((" ".join(command), seconds))
        with open(out + ".log", "w") as handle:
            handle.write(result.stdout + result.stderr)
        # A missed row also ends signoff sim non-zero, so each caller checks its figures
        return result.stdout, out

    # A copy of a signoff run deck with lines added to its control block
    def rerun(self, run_folder, name, saves, control):
        deck = os.path.join(run_folder, "run.sp")
        if not os.path.isfile(deck):
            raise PlotError(f"no run deck {deck}")
        folder = os.path.join(self.work, "waves", name)
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)
        # The run folder also holds what the deck reads, such as the controller's compiled copy
        for entry in os.listdir(run_folder):
            if entry != "run.sp" and not entry.startswith("run.log"):
                shutil.copy(os.path.join(run_folder, entry), folder)
        spiceinit = os.path.join(run_folder, "..", "..", "..", "spice", ".spiceinit")
        shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))

        with open(deck) as handle:
            lines = handle.read().split("\n")
        starts = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
        ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
        if len(starts) != 1 or len(ends) != 1:
            raise PlotError(f"{deck}: expected one .control block")
        head = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"] + list(saves)
        lines = lines[:starts[0] + 1] + head + lines[starts[0] + 1:ends[0]] + list(control) + lines[ends[0]:]
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write("\n".join(lines))

        start = time.time()
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        seconds = time.time() - start
        self.times.append((f"ngspice -b on a copy of {os.path.relpath(deck)}", seconds))
        log = result.stdout + result.stderr
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(log)
        if (result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE)
                or "mismatched XSPICE/co-simulator" in log):
            raise PlotError(f"ngspice failed in {folder}, see run.log there")
        return folder, log


def printed(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise PlotError(f"the rerun printed no {name}")
    return float(match.group(1))


# WAVEFORM FILES
# wrdata with wr_singlescale and wr_vecnames writes one header line of names
def read_wrdata(path, names):
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    if len(rows) < 3 or rows[0] != list(names):
        raise PlotError(f"{path}: expected the header {' '.join(names)} and data")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise PlotError(f"{path}, line {number}: expected {len(names)} columns, found {len(row)}")
        for name, text in zip(names, row):
            try:
                reading = float(text)
            except ValueError:
                raise PlotError(f"{path}, line {number}: '{text}' is not a number")
            if not math.isfinite(reading):
                raise PlotError(f"{path}, line {number}: '{text}' is not finite")
            columns[name].append(reading)
    return columns


# Two numbers a line, time in seconds and vout in volts, as the model bench writes them
def read_pairs(path):
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    times, volts = [], []
    for number, row in enumerate(rows, start=1):
        try:
            if len(row) != 2:
                raise ValueError
            times.append(float(row[0]))
            volts.append(float(row[1]))
        except ValueError:
            raise PlotError(f"{path}, line {number}: expected two numbers")
        if not (math.isfinite(times[-1]) and math.isfinite(volts[-1])):
            raise PlotError(f"{path}, line {number}: expected two finite numbers")
    if len(times) < 2:
        raise PlotError(f"{path} holds fewer than two points")
    return times, volts


def decode_code(columns, threshold=0.6):
    bits = [columns[f"v(trim_code{k})"] for k in range(5)]
    return [sum((level > threshold) << k for k, level in enumerate(levels)) for levels in zip(*bits)]


def first_rise(times, levels, threshold):
    for time_point, previous, level in zip(times[1:], levels, levels[1:]):
        if previous < threshold <= level:
            return time_point
    raise PlotError(f"no rise through {threshold} V")


# PLOTS
def figure(rows=1, height_ratios=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    grid = {"height_ratios": height_ratios} if height_ratios else None
    fig, axes = pyplot.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, gridspec_kw=grid, squeeze=False)
    return pyplot, fig, [row[0] for row in axes]


def save(pyplot, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    pyplot.close(fig)

    # A palette image of the few colours used is a third of the size
    from PIL import Image
    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=64)
    small.save(path, optimize=True)
    size = os.path.getsize(path)
    if size > 100_000:
        raise PlotError(f"{path} is {size} bytes, over 100 kB")
    print(f"wrote {path} ({size // 1024} kB)")


def load_step(runs, out):
    _, folder = runs.signoff("load_step", ["tt"])
    wave, log = runs.rerun(os.path.join(folder, "spec", "load_step", "tt"), "load_step", [],
                           ["wrdata load_step.txt v(vout) v(out)"])
    under, over = printed(log, "undershoot_mv"), printed(log, "overshoot_mv")
    data = read_wrdata(os.path.join(wave, "load_step.txt"), ["time", "v(vout)", "v(out)"])
    micro = [t * 1e6 for t in data["time"]]

    # The model bench applies the same step 60 us in, after the model's own trim
    text, model_folder = runs.signoff("model", ["tt"])
    model_under = re.search(r"model_undershoot_mv=(\S+?),", text)
    model_over = re.search(r"model_overshoot_mv=(\S+?),", text)
    if not (model_under and model_over):
        raise PlotError("the model bench printed no undershoot or overshoot")
    times, volts = read_pairs(os.path.join(model_folder, "spec", "model", "tt", "model_vout.txt"))

    pyplot, fig, (top, bottom) = figure(2, [3, 2])
    top.plot(micro, data["v(vout)"], color="tab:blue", label="vout, transistors, extracted ota")
    top.plot([t * 1e6 - 50 for t in times], volts, color="tab:red", linestyle="--", label="vout, model")
    top.set_ylabel("vout (V)")
    top.set_title(f"Load step 10 uA to 20 mA and back, 1 us edges, 100 pF, tt, nominal devices\n"
                  f"transistors {under:.1f} mV under, {over:.1f} mV over; "
                  f"model {float(model_under.group(1)):.1f} mV under, {float(model_over.group(1)):.1f} mV over",
                  fontsize=10)
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(micro, data["v(out)"], color="tab:green")
    bottom.set_ylabel("gate (V)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    save(pyplot, fig, os.path.join(out, "load_step.png"))


def loop(runs, out):
    grid = [f"iload={','.join(LOADS)}", f"cext={','.join(BOARD)}"]
    text, _ = runs.signoff("loop", CORNERS, grid)
    margins = {}
    for corner, cext, iload, margin in re.findall(
            r"^loop (\w+) cext=(\S+) iload=(\S+): pm_deg=(\S+),", text, re.MULTILINE):
        margins[(corner, cext, iload)] = float(margin)
    expected = len(CORNERS) * len(LOADS) * len(BOARD)
    if len(margins) != expected:
        raise PlotError(f"the loop bench printed {len(margins)} margins, expected {expected}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    from matplotlib.ticker import EngFormatter
    fig, axes = pyplot.subplots(1, len(CORNERS), figsize=SIZE, dpi=DPI, sharey=True)
    colours = {"10u": "tab:blue", "200u": "tab:orange", "20m": "tab:green"}
    loads = [ON_CHIP + value(cext) for cext in BOARD]
    for axis, corner in zip(axes, CORNERS):
        for iload in LOADS:
            axis.plot(loads, [margins[(corner, cext, iload)] for cext in BOARD], color=colours[iload],
                      marker="o", markersize=3, label=f"{iload[:-1]} {iload[-1]}A")
        axis.axhline(35, color="black", linewidth=1)
        axis.set_xscale("log")
        axis.xaxis.set_major_formatter(EngFormatter(unit="F"))
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("vout capacitance")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("phase margin (deg)")
    axes[0].legend(fontsize=8, loc="upper left")
    fig.suptitle("Phase margin, loop broken at the pass gate, nominal devices, extracted ota", fontsize=10)
    save(pyplot, fig, os.path.join(out, "phase_margin.png"))

    below = [key for key, margin in margins.items() if margin < 35]
    lowest = min(margins, key=margins.get)
    print(f"phase margin: {len(below)} of {expected} points below 35 deg, lowest {margins[lowest]} deg "
          f"at {' '.join(lowest)}")


def psrr(runs, out):
    _, folder = runs.signoff("psrr", ["tt"])
    control = [
        "alter lbreak 1p",
        "ac dec 20 10 100meg",
        "let psrr_closed_db = -vdb(vout)",
        "wrdata psrr_closed.txt psrr_closed_db",
    ]
    wave, log = runs.rerun(os.path.join(folder, "spec", "psrr", "tt"), "psrr", [], control)
    closed = read_wrdata(os.path.join(wave, "psrr_closed.txt"), ["frequency", "psrr_closed_db"])

    # The wider sweep must agree with the bench's own figure at 10 kHz
    bench = printed(log, "psrr_10k_db")
    at_10k = closed["psrr_closed_db"][closed["frequency"].index(min(closed["frequency"], key=lambda f: abs(f - 1e4)))]
    if abs(at_10k - bench) > 0.1:
        raise PlotError(f"PSRR at 10 kHz is {at_10k:.2f} dB in the sweep and {bench:.2f} dB in the bench")

    pyplot, fig, (axis,) = figure()
    axis.semilogx(closed["frequency"], closed["psrr_closed_db"], color="tab:blue", label="loop closed")
    axis.plot([1e4], [bench], "o", color="tab:red", label=f"bench figure {bench:.1f} dB at 10 kHz")
    axis.axhline(40, color="black", linewidth=1)
    axis.text(12, 41, "40 dB at 10 kHz", fontsize=8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("VIN to vout rejection, 20 mA, 100 pF, tt, nominal devices, extracted ota", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(pyplot, fig, os.path.join(out, "psrr.png"))


def startup(runs, out):
    _, folder = runs.signoff("startup", ["tt"], ["load_ma=1"])
    names = ["time", "v(en)", "v(xdut.xanalog.ready)", "v(vout)", "v(xdut.rst_n)", "v(trim_done)"]
    names += [f"v(trim_code{k})" for k in range(5)]
    wave, log = runs.rerun(os.path.join(folder, "spec", "startup", "tt_load_ma_1.0"), "startup",
                           ["save v(en) v(xdut.xanalog.ready)"],
                           ["wrdata startup.txt " + " ".join(names[1:])])
    error, code = printed(log, "trim_error_pct"), printed(log, "final_code")
    data = read_wrdata(os.path.join(wave, "startup.txt"), names)
    micro = [t * 1e6 for t in data["time"]]
    ready = first_rise(data["time"], data["v(xdut.xanalog.ready)"], max(data["v(en)"]) / 2)
    print(f"startup: ready {ready * 1e6:.2f} us, rst_n {printed(log, 'reset_time') * 1e6:.2f} us, "
          f"done {printed(log, 'done_time') * 1e6:.2f} us, code {code:.0f}, error {error:.3f}%")

    pyplot, fig, axes = figure(4, [2, 3, 2, 2])
    axes[0].plot(micro, data["v(en)"], label="en")
    axes[0].plot(micro, data["v(xdut.xanalog.ready)"], label="ready")
    axes[0].set_ylabel("(V)")
    axes[1].plot(micro, data["v(vout)"], color="tab:blue")
    axes[1].axhspan(1.188, 1.212, color="tab:green", alpha=0.2, label="1.2 V within 1%")
    axes[1].set_ylabel("vout (V)")
    axes[2].plot(micro, data["v(xdut.rst_n)"], label="rst_n")
    axes[2].plot(micro, data["v(trim_done)"], label="trim_done")
    axes[2].set_ylabel("(V)")
    axes[3].step(micro, decode_code(data), where="post", color="tab:purple")
    axes[3].set_ylabel("trim_code")
    axes[3].set_yticks([0, 8, 16, 24, 32])
    axes[3].set_xlabel("time (us)")
    axes[0].set_title(f"Start-up and trim, 1 mA, 100 pF, 2 MHz clock, tt, nominal devices, extracted ota "
                      f"(code {code:.0f}, error {error:.3f}%)", fontsize=9)
    for axis in axes:
        axis.grid(True, alpha=0.3)
        if axis.get_legend_handles_labels()[0]:
            axis.legend(loc="center right", fontsize=7)
    save(pyplot, fig, os.path.join(out, "startup.png"))


PLOTS = {"load_step": load_step, "loop": loop, "psrr": psrr, "startup": startup}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--work", default="build/plots")
    parser.add_argument("--only", action="append", choices=sorted(PLOTS))
    arguments = parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)

    os.makedirs(arguments.out, exist_ok=True)
    os.makedirs(arguments.work, exist_ok=True)
    runs = Runs(arguments.work)
    failed = False
    for name in arguments.only or list(PLOTS):
        start = time.time()
        try:
            PLOTS[name](runs, arguments.out)
        except PlotError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed = True
        print(f"{name}: {time.time() - start:.0f} s")

    with open(os.path.join(arguments.work, "times.txt"), "w") as handle:
        for command, seconds in runs.times:
            handle.write(f"{seconds:7.0f} s  {command}\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
