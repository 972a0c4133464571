"""The real-number model of the converter, with its parameters from block runs at the bench's corner and sample.

The block runs are ngspice decks under benches/model_*.sp and the loop deck. They go
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST like every other run of the bench, so the
model takes the extracted core wherever the bench does.
"""

import math
import subprocess

import numpy as np

from . import decks, measure

ROOT = decks.ROOT
SOURCES = [ROOT / "model/lakelight_model.sv", ROOT / "model/lakelight_model_run.sv"]
DUAL_SOURCES = [ROOT / "model/lakelight_model.sv", ROOT / "model/lakelight_dual_model.sv",
                ROOT / "model/lakelight_dual_model_run.sv"]
PERIOD = decks.PERIOD
VREF = 1.0
PHOTODIODE = 1e-12
WARMUP_CYCLES = decks.RESET_CYCLES + decks.WARMUP_CYCLES

# packet deck: packets in cycles 4 to 7, the 2 uA ramp in cycles 10 to 15, 100 uA from cycle 16
PACKET_CYCLES = range(4, 8)
QUIET_CYCLES = [1, 2, 3, 8, 9]
RAMP_CYCLES = range(11, 16)
RAMP_CURRENT = 2e-6
CLAMP_EDGE = 22

COMPARATOR_START = -4e-3
COMPARATOR_STEP = 0.25e-3
COMPARATOR_CYCLES = 33


def deck_with_includes(template, folder, extra=()):
    """A block deck from benches/, with the corner's supply and the bench's header and netlist included first."""
    text = decks.corner_supply((ROOT / "benches" / template).read_text())
    title, body = text.split("\n", 1)
    includes = [decks.environment("SIGNOFF_HEADER"), decks.environment("SIGNOFF_NETLIST"), *extra]
    path = folder / template
    path.write_text(title + "\n" + "".join(f'.include "{include}"\n' for include in includes) + body)
    return path


def comparator_deck(folder):
    level = VREF + COMPARATOR_START
    points = [f"0 {level:.6f}"]
    for cycle in range(COMPARATOR_CYCLES):
        change = decks.FIRST_RISE + PERIOD / 2 + cycle * PERIOD + 1e-9
        points.append(f"{change - 0.5e-9:.4e} {level:.6f}")
        level += COMPARATOR_STEP
        points.append(f"{change + 0.5e-9:.4e} {level:.6f}")
    path = deck_with_includes("model_comparator.sp", folder)
    stop = decks.FIRST_RISE + (COMPARATOR_CYCLES + 1) * PERIOD + 60e-9
    path.write_text(path.read_text().replace("{ramp}", " ".join(points)).replace("{stop}", f"{stop:.4e}"))
    return path


def block_decks(folder):
    """Every block deck of the model, written into folder, by name."""
    loop, loads, extracted = decks.loop_deck(folder)
    written = {
        "loop": loop,
        "packet": deck_with_includes("model_packet.sp", folder),
        "ota": deck_with_includes("model_ota.sp", folder, [ROOT / "spice/lakelight_ota.spice"]),
        "leakage": deck_with_includes("model_leakage.sp", folder),
        "comparator": comparator_deck(folder),
    }
    return written, loads


def first(printed, name, log):
    for key, value in printed:
        if key == name:
            return value
    raise measure.MeasureError(f"{log} has no figure {name}")


def edge_samples(wave, name, edges, guard=1e-9):
    return np.interp(edges - guard, wave.time, wave.signals[name])


def crossing(time, values, level, rising, start):
    """First time after start at which values cross level in the given direction."""
    inside = time >= start
    time, values = time[inside], values[inside]
    above = values > level
    turns = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    if not len(turns):
        raise measure.MeasureError("a phase line does not switch where the packet deck expects it")
    k = turns[0]
    return float(time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def packet_parameters(folder, vdd):
    """Q0, Cint, the phase timing and SUM's clamp from the packet deck's waveform."""
    wave = measure.read_wrdata(folder / "packet.data", ("clk", "d", "out", "in", "p1", "fire"))
    edges = measure.rising_edges(wave.time, wave.signals["clk"], vdd / 2)
    if len(edges) < CLAMP_EDGE + 1:
        raise measure.MeasureError(f"the packet deck ran {len(edges)} clock cycles of {CLAMP_EDGE + 1}")
    out = edge_samples(wave, "out", edges)
    change = np.diff(out)
    fired = np.array([change[k] for k in PACKET_CYCLES])
    quiet = np.array([change[k] for k in QUIET_CYCLES])
    step = float(np.mean(quiet) - np.mean(fired))
    if step <= 0:
        raise measure.MeasureError(f"a packet moves OUT up by {-step * 1e3:.3g} mV in the packet deck")
    ramp = float(np.mean([change[k] for k in RAMP_CYCLES]))
    if ramp <= 0:
        raise measure.MeasureError("OUT does not rise under the ramp current in the packet deck")
    cint = RAMP_CURRENT * PERIOD / ramp
    sum_fire = float(np.mean([edge_samples(wave, "in", edges[k + 1:k + 2])[0] for k in PACKET_CYCLES]))
    q0 = step * cint * VREF / (VREF - sum_fire)

    # plate A leaves VREF when P1 falls and leaves SUM when FIRE falls
    cycle = PACKET_CYCLES[1]
    fall = edges[cycle] + PERIOD / 2
    p1_open = crossing(wave.time, wave.signals["p1"], vdd / 2, False, edges[cycle])
    fire_close = crossing(wave.time, wave.signals["fire"], vdd / 2, True, fall - 5e-9)
    fire_open = crossing(wave.time, wave.signals["fire"], vdd / 2, False, fire_close)
    clamp = float(edge_samples(wave, "in", edges[CLAMP_EDGE:CLAMP_EDGE + 1])[0])
    rail = float(edge_samples(wave, "out", edges[CLAMP_EDGE:CLAMP_EDGE + 1])[0])
    return {"q0": q0, "cint": cint, "step": step, "sum_fire": sum_fire, "t_ramp": fire_open - p1_open,
            "t_settle": fire_open - fire_close, "sum_clamp": clamp, "out_rail": rail}


def comparator_offset(folder, vdd):
    """Input offset of the comparator from a staircase of OUT about VREF, at mid-step."""
    wave = measure.read_wrdata(folder / "comparator.data", ("clk", "q", "out", "vref"))
    edges = measure.rising_edges(wave.time, wave.signals["clk"], vdd / 2)[:COMPARATOR_CYCLES]
    difference = edge_samples(wave, "out", edges) - edge_samples(wave, "vref", edges)
    decided = np.interp(edges + PERIOD / 4, wave.time, wave.signals["q"]) > vdd / 2
    if decided.all() or not decided.any():
        raise measure.MeasureError("the comparator's decision does not change over the staircase")
    if not (decided[np.argmax(decided):]).all():
        raise measure.MeasureError("the comparator's decision is not monotonic over the staircase")
    flip = int(np.argmax(decided))
    return float((difference[flip - 1] + difference[flip]) / 2)


def parameters(folder, logs):
    """The model's parameters from the finished block runs, by the names of the model's Verilog parameters."""
    vdd = float(decks.environment("SIGNOFF_VDD"))
    loop = decks.figures(logs["loop"])
    ota = decks.figures(logs["ota"])
    leakage = decks.figures(logs["leakage"])
    packet = packet_parameters(folder, vdd)
    return {
        "PERIOD": PERIOD,
        "VREF": VREF,
        "CINT": packet["cint"],
        "Q0": packet["q0"],
        "A0": 10 ** (first(loop, "ota_gain_db", logs["loop"]) / 20),
        "WT": 2 * math.pi * first(loop, "ota_unity", logs["loop"]),
        "VOS": first(loop, "sum_v", logs["loop"]),
        "VOS_CMP": comparator_offset(folder, vdd),
        "I_LEAK": first(leakage, "leak_pa", logs["leakage"]) * 1e-12,
        "SLEW": first(ota, "slew_v_per_us", logs["ota"]) * 1e6,
        "OUT_LOW": first(ota, "out_low", logs["ota"]),
        "OUT_HIGH": first(ota, "out_high", logs["ota"]),
        "SUM_CLAMP": packet["sum_clamp"],
        "C_SUM": PHOTODIODE + logs["loads"]["sum"],
        "C_PLATE_OUT": logs["loads"]["plate_out"],
        "T_RAMP": packet["t_ramp"],
        "T_SETTLE": packet["t_settle"],
    }


def finished_parameters(folder, written, loads):
    """The model's parameters once the block decks have run."""
    logs = {name: deck.with_suffix(".log") for name, deck in written.items()}
    logs["loads"] = loads
    return parameters(folder, logs)


def block_parameters(folder):
    """Run every block deck at once and return the model's parameters."""
    written, loads = block_decks(folder)
    decks.simulate([(deck, None) for deck in written.values()])
    return finished_parameters(folder, written, loads)


def compile_model(folder, values, dual=None):
    """The model's runner compiled with these parameters, for vvp; with `dual`, channel B's parameters
    as well, and the two-channel runner."""
    if dual is None:
        top, sources, output = "lakelight_model_run", SOURCES, folder / "model.vvp"
        overrides = {name: value for name, value in values.items()}
    else:
        top, sources, output = "lakelight_dual_model_run", DUAL_SOURCES, folder / "dual_model.vvp"
        overrides = {f"{name}_A": value for name, value in values.items()}
        overrides.update({f"{name}_B": value for name, value in dual.items()})
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output),
               *(f"-P{top}.{name}={value:.12g}" for name, value in overrides.items()), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode:
        raise measure.MeasureError(f"iverilog failed on the model:\n{result.stdout}{result.stderr}")
    return output


def run_model(program, i_pd, cycles, warmup=WARMUP_CYCLES, burst=None):
    """One model run over a window after warm-up, with an optional (current, first cycle, cycles) burst: its printed figures."""
    command = ["vvp", "-n", str(program), f"+i_pd={i_pd:.9e}", f"+warmup={warmup}", f"+cycles={cycles}"]
    if burst:
        current, start, length = burst
        command += [f"+burst_current={current:.9e}", f"+burst_start={start}", f"+burst_cycles={length}"]
    result = subprocess.run(command, capture_output=True, text=True)
    printed = dict(decks.figures_from_text(result.stdout))
    needed = ("packets", "out_start", "out_end", "fire_step", "dump_step", "longest_run")
    if result.returncode or any(name not in printed for name in needed):
        raise measure.MeasureError(f"the model run at {i_pd:.3g} A failed:\n{result.stdout}{result.stderr}")
    return printed


def model_reading(printed, cycles, prefix=""):
    """The window's reading from a model run, as the transistor benches measure it: count plus residue over the packet's OUT step."""
    step = printed[prefix + "dump_step"] - printed[prefix + "fire_step"]
    if step <= 0:
        raise measure.MeasureError("a packet moves the model's OUT up")
    return measure.Reading(int(printed[prefix + "packets"]), printed[prefix + "out_end"] - printed[prefix + "out_start"],
                           step, cycles, PERIOD)


def run_dual_model(program, i_a, i_b, cycles, swapped, warmup=WARMUP_CYCLES):
    """One run of the two-channel model over two windows of `cycles` after warm-up: each channel's reading
    in each window, by (channel, window), where channel a carries photodiode B in a swapped second window."""
    command = ["vvp", "-n", str(program), f"+i_a={i_a:.9e}", f"+i_b={i_b:.9e}", f"+warmup={warmup}",
               f"+cycles={cycles}", f"+swap={int(swapped)}"]
    result = subprocess.run(command, capture_output=True, text=True)
    printed = dict(decks.figures_from_text(result.stdout))
    prefixes = {(channel, window): f"w{window + 1}_{channel}_" for channel in "ab" for window in (0, 1)}
    if result.returncode or any(prefix + "packets" not in printed for prefix in prefixes.values()):
        raise measure.MeasureError(f"the two-channel model run failed:\n{result.stdout}{result.stderr}")
    return {key: model_reading(printed, cycles, prefix) for key, prefix in prefixes.items()}


def print_parameters(values):
    units = {"CINT": ("pF", 1e12), "Q0": ("pC", 1e12), "WT": ("rad_per_us", 1e-6), "VOS": ("mV", 1e3),
             "VOS_CMP": ("mV", 1e3), "I_LEAK": ("pA", 1e12), "SLEW": ("v_per_us", 1e-6), "OUT_LOW": ("v", 1),
             "OUT_HIGH": ("v", 1), "SUM_CLAMP": ("v", 1), "C_SUM": ("pF", 1e12), "C_PLATE_OUT": ("ff", 1e15),
             "T_RAMP": ("ns", 1e9), "T_SETTLE": ("ns", 1e9), "A0": ("db", None)}
    for name, (unit, scale) in units.items():
        value = 20 * math.log10(values[name]) if scale is None else values[name] * scale
        print(f"model_{name.lower()}_{unit.lower()} = {value:.6g}")
