import numpy as np
import pytest

from lakelight import dual, measure

PERIOD = 200e-9
VDD = 1.8
VREF = 1.0
STEP = 2.5e-12 / 40e-12
CYCLES = 64


def channel(rises, step, sign=-1):
    """An ideal charge-balancing channel whose OUT rises by rises[k] in cycle k and falls by step for a packet."""
    times, clock, decision, out = [], [], [], []
    level, fired = VREF - 0.01, False
    for cycle, rise in enumerate(rises):
        start = 100e-9 + cycle * PERIOD
        decide = level > VREF if sign < 0 else level < VREF
        # OUT is flat over the last 2 ns of a cycle, where the readings sample it
        points = [
            (start - 2e-9, 0, fired, level),
            (start - 0.5e-9, 0, fired, level),
            (start + 0.5e-9, VDD, fired, level + rise * 0.005),
            (start + 99.5e-9, VDD, fired, level + rise * 0.5),
            (start + 100.5e-9, 0, fired, level + rise * 0.5025),
            (start + 104e-9, 0, decide, level + rise * 0.52),
            (start + 128e-9, 0, decide, level + rise * 0.64 + sign * step * decide),
        ]
        for time, clk, d, value in points:
            times.append(time)
            clock.append(clk)
            decision.append(VDD * d)
            out.append(value)
        level += rise + sign * step * decide
        fired = decide
    return np.array(times), np.array(clock), np.array(decision), np.array(out)


def rise_of(current):
    return current * PERIOD / 40e-12


def write_run(path, rises_a, rises_b, step_a=STEP, step_b=STEP, sign_b=-1):
    """A wrdata file of a dual run in the column order of lakelight.dual.SIGNALS."""
    time, clock, decision_a, out_a = channel(rises_a, step_a)
    _, _, decision_b, out_b = channel(rises_b, step_b, sign_b)
    columns = {"clk": clock, "da": decision_a, "db": decision_b, "outa": out_a, "outb": out_b,
               "vref": np.full(len(time), VREF), "supply": np.full(len(time), 6e-4), "swap": np.zeros(len(time)),
               "fireba": VDD - decision_a, "firebb": VDD - decision_b, "dumpa": 0 * time, "dumpb": 0 * time}
    with path.open("w") as output:
        for row in range(len(time)):
            output.write(" ".join(f"{time[row]:.12e} {columns[name][row]:.12e}" for name in dual.SIGNALS) + "\n")
    return path


def schedule(currents):
    """Per-cycle rises: the warm-up at the first window's current, then each window's."""
    rises = [rise_of(currents[0])] * dual.FIRST
    for current in currents:
        rises += [rise_of(current)] * CYCLES
    return rises + [rises[-1]] * 3


def run_of(windows):
    return dual.Run([0.0] * windows, 0.0, swapped=windows == 2, cycles=CYCLES)


def test_channel_mismatch_is_read_and_the_swap_cancels_it(tmp_path):
    # both photodiodes at 4 uA, channel B's packet 0.2% larger, photodiodes crossed in the second window
    current = 4e-6
    path = write_run(tmp_path / "match.data", schedule([current, current]), schedule([current, current]),
                     step_b=STEP * 1.002)
    result = dual.read(path, run_of(2), 0.0, VDD)
    a, b = dual.packets(result, "a", 0), dual.packets(result, "b", 0)
    assert a == pytest.approx(CYCLES * rise_of(current) / STEP, rel=1e-9)
    assert dual.deviation_pct(a, b) == pytest.approx(0.2, rel=1e-6)
    assert dual.deviation_pct(dual.pair(result, "a"), dual.pair(result, "b")) < 1e-9


def test_pair_takes_each_photodiode_through_both_channels(tmp_path):
    # A at 8 uA and B at 1 uA, crossed in the second window: channel A then carries B's current
    high, low = 8e-6, 1e-6
    path = write_run(tmp_path / "ratio.data", schedule([high, low]), schedule([low, high]), step_b=STEP * 1.01)
    result = dual.read(path, run_of(2), 0.0, VDD)
    expected_a = CYCLES * rise_of(high) * (1 / STEP + 1 / (STEP * 1.01))
    expected_b = CYCLES * rise_of(low) * (1 / STEP + 1 / (STEP * 1.01))
    assert dual.pair(result, "a") == pytest.approx(expected_a, rel=1e-9)
    assert dual.pair(result, "b") == pytest.approx(expected_b, rel=1e-9)
    assert dual.pair(result, "a") / dual.pair(result, "b") == pytest.approx(8, rel=1e-9)


def crosstalk_runs(tmp_path, b_currents):
    """The runs alone, loud, burst and overload, with B at the currents given and A as in the bench."""
    results = []
    for index, (a, b) in enumerate(zip((10e-9, 10e-6, 1e-6, 4e-6), b_currents)):
        path = write_run(tmp_path / f"crosstalk_{index}.data", schedule([a]), schedule([b]))
        results.append(dual.read(path, run_of(1), 0.0, VDD))
    return results


def test_crosstalk_picks_the_worse_overload_in_both_orders(tmp_path):
    # B's reading moved by 0.1% in the burst run and 0.3% in the steady one, then the other way round
    first = dual.crosstalk_figures(*crosstalk_runs(tmp_path, [1e-6, 1e-6, 1.001e-6, 1.003e-6]))
    assert first["crosstalk_pct"] == pytest.approx(0, abs=1e-9)
    assert first["overload_burst_pct"] == pytest.approx(0.1, rel=1e-6)
    assert first["overload_steady_pct"] == pytest.approx(0.3, rel=1e-6)
    assert first["overload_crosstalk_pct"] == pytest.approx(0.3, rel=1e-6)
    second = dual.crosstalk_figures(*crosstalk_runs(tmp_path, [1e-6, 1.002e-6, 1.003e-6, 1.001e-6]))
    assert second["crosstalk_pct"] == pytest.approx(0.2, rel=1e-6)
    assert second["overload_crosstalk_pct"] == pytest.approx(0.3, rel=1e-6)


def test_a_channel_with_no_reading_fails_only_where_it_is_read(tmp_path):
    # channel A held at 15 uA fires in every cycle, so it has no packet step and no reading
    path = write_run(tmp_path / "railed.data", schedule([15e-6]), schedule([1e-6]), step_a=STEP / 10)
    result = dual.read(path, run_of(1), 0.0, VDD)
    assert dual.packets(result, "b", 0) == pytest.approx(CYCLES * rise_of(1e-6) / STEP, rel=1e-9)
    with pytest.raises(measure.MeasureError, match="channel a has no reading"):
        dual.packets(result, "a", 0)


def test_swapped_packet_sign_fails(tmp_path):
    # a packet that lifts OUT balances a current that lowers it
    path = write_run(tmp_path / "sign.data", schedule([1e-6]), [-rise for rise in schedule([1e-6])], sign_b=1)
    result = dual.read(path, run_of(1), 0.0, VDD)
    with pytest.raises(measure.MeasureError, match="sign is swapped"):
        dual.packets(result, "b", 0)


def test_missing_output_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no simulation output"):
        dual.read(tmp_path / "none.data", run_of(1), 0.0, VDD)


def test_garbled_output_fails(tmp_path):
    path = write_run(tmp_path / "garbled.data", schedule([1e-6]), schedule([1e-6]))
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2][:40]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        dual.read(path, run_of(1), 0.0, VDD)


def test_burst_falls_inside_its_window():
    run = dual.Run([1e-6], 1e-6, cycles=dual.CROSSTALK_CYCLES, burst_window=0)
    text = dual.photodiode_a(run)
    values = [float(word) for word in text[4:-1].split()]
    times, currents = values[0::2], values[1::2]
    loud = [time for time, current in zip(times, currents) if current == dual.BURST[0]]
    start = dual.edge_time(dual.FIRST)
    stop = dual.edge_time(dual.FIRST + run.cycles)
    _, first, length = dual.BURST
    assert min(loud) == pytest.approx(start + first * PERIOD + 1e-9)
    assert max(loud) == pytest.approx(start + (first + length) * PERIOD)
    # the burst and about 20 cycles of recovery end inside the window
    assert max(loud) + 20 * PERIOD < stop
