"""Datasheet plots from the runs that `make plots` makes first: the demo (ratio bench at tt),
the loop bench at ff, its worst corner for phase margin, the startup and dual benches at tt, and the
linearity bench at every corner.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lakelight import benches, decks, dual, measure

RUNS = Path("build/signoff")
RATIO = Path("build/demo/spec/ratio/tt")
LOOP = RUNS / "lakelight.sim.loop/spec/loop/ff"
STARTUP = RUNS / "lakelight.sim.startup/spec/startup/tt"
LINEARITY = RUNS / "lakelight.sim.linearity/spec/linearity"
DUAL = RUNS / "lakelight.sim.dual/spec/dual/tt"
SHOWN_CYCLES = 30


def conversion(target):
    figure, axes = plt.subplots(2, 2, figsize=(8, 4.5), sharex="col", height_ratios=[3, 1])
    for column, (name, label) in enumerate((("low", "1 uA"), ("high", "8 uA"))):
        wave = measure.read_wrdata(RATIO / f"{name}.data", benches.SIGNALS)
        edges = measure.rising_edges(wave.time, wave.signals["clk"], 0.9)
        start = edges[decks.RESET_CYCLES + decks.WARMUP_CYCLES]
        inside = (wave.time >= start) & (wave.time <= start + SHOWN_CYCLES * decks.PERIOD)
        cycles = (wave.time[inside] - start) / decks.PERIOD
        axes[0, column].plot(cycles, wave.signals["out"][inside], linewidth=0.8)
        axes[0, column].axhline(1.0, color="grey", linewidth=0.5, linestyle="--")
        axes[0, column].set_title(f"I_pd = {label}")
        axes[1, column].plot(cycles, wave.signals["d"][inside], linewidth=0.8, color="tab:red")
        axes[1, column].set_xlabel("cycle")
    axes[0, 0].set_ylabel("OUT (V)")
    axes[1, 0].set_ylabel("D (V)")
    figure.suptitle("Conversion at tt, extracted macro (signoff sim ratio --corner tt)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def bode(target):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for state, label in ((1, "packet connected"), (0, "packet not connected")):
        data = np.loadtxt(LOOP / f"loop_packet_{state}.data")
        # below about 10 Hz the DC-closing inductor of the bench shapes the curve
        data = data[data[:, 0] >= 10]
        frequency, decibels, degrees = data[:, 0], data[:, 1], data[:, 3]
        gain.semilogx(frequency, decibels, label=label)
        phase.semilogx(frequency, degrees, label=label)
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=8)
    gain.set_title("Loop at ff, open copy with the extracted loads (signoff sim loop --corner ff)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def linearity(target):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner in ("tt", "ss", "ff"):
        data = np.genfromtxt(LINEARITY / corner / "linearity.csv", delimiter=",", names=True)
        axes.semilogx(data["current_a"] * 1e6, data["inl_pct_of_10ua"], marker=".", label=corner)
    axes.axhline(0.03, color="grey", linewidth=0.5, linestyle="--")
    axes.axhline(-0.03, color="grey", linewidth=0.5, linestyle="--")
    axes.set_xlabel("I_pd (uA)")
    axes.set_ylabel("INL (% of 10 uA)")
    axes.legend(fontsize=8)
    axes.set_title("INL of the model, 65,536-cycle windows, endpoint fit (signoff sim linearity)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def startup(target):
    data = np.loadtxt(STARTUP / "startup.data")
    time, bias = data[:, 0], data[:, 1]
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(time * 1e6, bias * 1e6, linewidth=0.8)
    axes.axvline(10, color="grey", linewidth=0.5, linestyle="--")
    axes.axvline(30, color="grey", linewidth=0.5, linestyle=":")
    axes.set_xlim(0, 60)
    axes.set_xlabel("time (us), supply ramp 0 to 1.8 V over the first 10 us")
    axes.set_ylabel("bias supply current (uA)")
    axes.set_title("Bias start-up at tt, extracted bias with the ota as load (signoff sim startup)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def dual_swap(target):
    """Both channels of the dual ratio run around the swap: A's photodiode at 8 uA, B's at 1 uA."""
    wave = measure.read_wrdata(DUAL / "ratio.data", dual.SIGNALS)
    edges = measure.rising_edges(wave.time, wave.signals["clk"], 0.9)
    swap = edges[dual.FIRST + dual.RATIO_CYCLES]
    inside = (wave.time >= swap - SHOWN_CYCLES * decks.PERIOD) & (wave.time <= swap + SHOWN_CYCLES * decks.PERIOD)
    cycles = (wave.time[inside] - swap) / decks.PERIOD
    figure, axes = plt.subplots(3, 1, figsize=(8, 5), sharex=True, height_ratios=[3, 1, 1])
    for channel, colour in (("a", "tab:blue"), ("b", "tab:orange")):
        axes[0].plot(cycles, wave.signals["out" + channel][inside], linewidth=0.8, color=colour,
                     label=f"OUT{channel.upper()}")
    axes[0].axhline(1.0, color="grey", linewidth=0.5, linestyle="--")
    axes[0].set_ylabel("OUT (V)")
    axes[0].legend(fontsize=8, loc="upper right")
    axes[1].plot(cycles, wave.signals["da"][inside], linewidth=0.8, color="tab:blue", label="DA")
    axes[1].plot(cycles, wave.signals["db"][inside] - 2.0, linewidth=0.8, color="tab:orange", label="DB - 2 V")
    axes[1].set_ylabel("D (V)")
    axes[1].legend(fontsize=8, loc="upper right")
    axes[2].plot(cycles, wave.signals["swap"][inside], linewidth=0.8, color="tab:green")
    axes[2].set_ylabel("SWAP (V)")
    axes[2].set_xlabel("cycle from the swap (photodiode A at 8 uA, B at 1 uA)")
    figure.suptitle("Dual converter through a swap at tt: channel A takes B's 1 uA and B takes A's 8 uA "
                    "(signoff sim dual --corner tt)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "plots")
    folder.mkdir(exist_ok=True)
    conversion(folder / "conversion_tt.png")
    bode(folder / "loop_ff.png")
    linearity(folder / "inl_model.png")
    startup(folder / "startup_tt.png")
    dual_swap(folder / "dual_swap_tt.png")


if __name__ == "__main__":
    main()
