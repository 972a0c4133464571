"""Whole-circuit command benches: ratio and offset.

signoff runs `python3 -m lakelight.benches NAME` once for each corner and sample,
with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. The runs of one bench
go in parallel, one ngspice process each.
"""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 200e-9
FIRST_RISE = 100e-9
RESET_CYCLES = 2
WARMUP_CYCLES = 26
SIGNALS = ("clk", "d", "out", "sum", "vref", "supply")

DECK = """\
* lakelight {name}: {ipd_na:g} nA for {cycles} cycles
.include "{header}"
.include "{netlist}"
.include "{root}/spice/lakelight.spice"
.include "{root}/benches/decision_path.spice"

* supply, reference and clock sources
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 1
vreference reference_source 0 1.0
rreference reference_source vref 10
creference vref 0 100n
vclock clock_source 0 pulse(0 {vdd} {clock_delay} 1n 1n 99n 200n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {reset_end} 0 {reset_rise} {vdd})
rreset reset_source rst_n 50

* photodiode model
ipd in 0 {ipd}
cpd in 0 1p
rpd in 0 1g

xdut vdd 0 vref in clk dec d lakelight
xcontroller vdd 0 clk rst_n dec d decision_path

* settled start: OUT at VREF, SUM at VSS, decision latched low
.ic v(xdut.out)=1.0 v(in)=0 v(dec)=0
.save v(clk) v(d) v(xdut.out) v(in) v(vref) i(vsupply)
.tran 0.5n {stop}

.control
run
let supply = -i(vsupply)
wrdata {output} v(clk) v(d) v(xdut.out) v(in) v(vref) supply
.endc
.end
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{name} is not set: this bench runs under signoff (signoff sim signoff/lakelight.toml BENCH)")
    return value


def write_deck(folder, name, ipd, cycles):
    """A deck of one run, and the wrdata file that it will write."""
    vdd = float(environment("SIGNOFF_VDD"))
    edges = RESET_CYCLES + WARMUP_CYCLES + cycles + 1
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{name}.data"
    output.unlink(missing_ok=True)
    text = DECK.format(
        name=name, ipd=ipd, ipd_na=ipd * 1e9, cycles=cycles, root=ROOT, vdd=vdd,
        header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
        clock_delay=FIRST_RISE - 0.5e-9, reset_end=FIRST_RISE + RESET_CYCLES * PERIOD - 1e-9,
        reset_rise=FIRST_RISE + RESET_CYCLES * PERIOD,
        stop=FIRST_RISE + edges * PERIOD - 50e-9, output=output)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck, output


def simulate(runs):
    """Start every run's ngspice at once and wait for all. Returns the CPU seconds they took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    started = []
    for deck, _ in runs:
        log = deck.with_suffix(".log").open("w")
        started.append((deck, subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT)))
    failed = [deck for deck, process in started if process.wait() != 0]
    if failed:
        sys.exit(f"ngspice failed on {', '.join(map(str, failed))}; see the .log beside each deck")
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before


def read_run(output, cycles):
    vdd = float(environment("SIGNOFF_VDD"))
    wave = measure.read_wrdata(output, SIGNALS)
    value = measure.reading(wave, RESET_CYCLES + WARMUP_CYCLES, cycles, vdd)
    wrong = measure.wrong_decisions(wave, RESET_CYCLES + WARMUP_CYCLES, cycles, vdd)
    return wave, value, wrong


def window(wave, value):
    edges = measure.rising_edges(wave.time, wave.signals["clk"], float(environment("SIGNOFF_VDD")) / 2)
    start = edges[RESET_CYCLES + WARMUP_CYCLES]
    return start, start + value.cycles * value.period


def mean_between(wave, name, start, stop):
    inside = (wave.time >= start) & (wave.time <= stop)
    return float(np.trapezoid(wave.signals[name][inside], wave.time[inside]) / (stop - start))


def sum_at_fire_end(wave, value, guard=1e-9):
    """Mean SUM voltage at the end of P2 in fire cycles, where S_fire opens."""
    vdd = float(environment("SIGNOFF_VDD"))
    start, stop = window(wave, value)
    edges = measure.rising_edges(wave.time, wave.signals["clk"], vdd / 2)
    edges = edges[(edges > start + value.period / 2) & (edges <= stop + value.period / 2)] - guard
    fired = np.interp(edges, wave.time, wave.signals["d"]) > vdd / 2
    return float(np.mean(np.interp(edges[fired], wave.time, wave.signals["sum"])))


def ratio():
    folder = Path(environment("SIGNOFF_DIR"))
    cycles = 250
    runs = {name: write_deck(folder, name, ipd, cycles) for name, ipd in (("high", 8e-6), ("low", 1e-6))}
    cpu = simulate(runs.values())
    (high_wave, high, high_wrong), (low_wave, low, low_wrong) = (read_run(runs[name][1], cycles) for name in ("high", "low"))

    print(f"ratio_error_pct = {measure.ratio_error_pct(high, low, 8):.6g}")
    print(f"supply_ua = {mean_between(high_wave, 'supply', *window(high_wave, high)) * 1e6:.6g}")
    print(f"packets_8ua = {high.packets:.6g}")
    print(f"packets_1ua = {low.packets:.6g}")
    print(f"packet_step_mv = {high.step * 1e3:.6g}")
    print(f"vsum_fire_8ua_mv = {sum_at_fire_end(high_wave, high) * 1e3:.6g}")
    print(f"vsum_fire_1ua_mv = {sum_at_fire_end(low_wave, low) * 1e3:.6g}")
    print(f"ratio_8_to_1 = {high.packets / low.packets:.6g}")
    print(f"wrong_decisions = {high_wrong + low_wrong}")
    print(f"cpu_minutes_per_run = {cpu / 2 / 60:.4g}")


def offset():
    folder = Path(environment("SIGNOFF_DIR"))
    cycles = 200
    runs = {name: write_deck(folder, name, ipd, cycles) for name, ipd in (("low", 100e-9), ("high", 1e-6))}
    simulate(runs.values())
    (_, low, low_wrong), (_, high, high_wrong) = (read_run(runs[name][1], cycles) for name in ("low", "high"))
    print(f"offset_na = {measure.intercept_na(low, high, 100, 1000):.6g}")
    print(f"wrong_decisions = {high_wrong + low_wrong}")
    print(f"packets_100na = {low.packets:.6g}")
    print(f"packets_1ua = {high.packets:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=("ratio", "offset"))
    bench = parser.parse_args().bench
    try:
        {"ratio": ratio, "offset": offset}[bench]()
    except measure.MeasureError as error:
        sys.exit(f"{bench}: {error}")


if __name__ == "__main__":
    main()
