from pathlib import Path

import numpy as np
import pytest

from lakelight import measure

CASES = Path(__file__).parent / "cases"
PERIOD = 200e-9
VDD = 1.8
VREF = 1.0
NOMINAL_STEP = 2.5e-12 / 40e-12
SIGNALS = ("clk", "d", "out", "sum", "vref", "supply")


def synthetic(rise, step, cycles, sign=-1):
    """An ideal charge-balancing loop: OUT moves by `rise` a cycle and a packet moves it by sign x step."""
    times, clock, decision, out = [], [], [], []
    level, fired = VREF - 0.01, False
    for cycle in range(cycles):
        start = 100e-9 + cycle * PERIOD
        decide = level > VREF if sign < 0 else level < VREF
        points = [
            (start - 0.5e-9, 0, fired, level),
            (start + 0.5e-9, VDD, fired, level + rise * 0.005),
            (start + 99.5e-9, VDD, fired, level + rise * 0.5),
            (start + 100.5e-9, 0, fired, level + rise * 0.5025),
            (start + 103e-9, 0, fired, level + rise * 0.515),
            (start + 104e-9, 0, decide, level + rise * 0.52),
            (start + 108e-9, 0, decide, level + rise * 0.54),
            (start + 128e-9, 0, decide, level + rise * 0.64 + sign * step * decide),
        ]
        for time, clk, d, value in points:
            times.append(time)
            clock.append(clk)
            decision.append(VDD * d)
            out.append(value)
        level += rise + sign * step * decide
        fired = decide
    wave = {"clk": np.array(clock), "d": np.array(decision), "out": np.array(out)}
    wave["sum"] = np.zeros(len(times))
    wave["vref"] = np.full(len(times), VREF)
    wave["supply"] = np.full(len(times), 2e-4)
    return measure.Waveform(np.array(times), wave)


def read(rise, step=NOMINAL_STEP, cycles=250):
    return measure.reading(synthetic(rise, step, cycles + 40), 28, cycles, VDD)


def rise_of(current_na):
    return current_na * 1e-9 * PERIOD / 40e-12


def test_known_answer():
    value = read(0.05 * 0.8)
    assert value.packets == pytest.approx(250 * 0.04 / NOMINAL_STEP, abs=1e-6)
    assert value.count == pytest.approx(value.packets, abs=1.5)
    assert value.step == pytest.approx(NOMINAL_STEP, rel=1e-9)
    assert value.period == pytest.approx(PERIOD, rel=1e-9)


def test_ratio_of_eight():
    high, low = read(rise_of(8000)), read(rise_of(1000))
    assert measure.ratio_error_pct(high, low, 8) < 1e-6


def test_ratio_catches_a_factor_of_two():
    high, low = read(rise_of(8000)), read(rise_of(2000))
    assert measure.ratio_error_pct(high, low, 8) == pytest.approx(50, rel=1e-6)
    assert measure.ratio_error_pct(low, high, 8) == pytest.approx(100 * (1 - 1 / 32), rel=1e-6)


def test_packet_two_percent_off_nominal():
    step = NOMINAL_STEP * 1.02
    rise = rise_of(1000)
    value = read(rise, step)
    assert value.step == pytest.approx(step, rel=1e-9)
    assert value.packets == pytest.approx(250 * rise / step, abs=1e-6)
    with_nominal = value.count + value.residue / NOMINAL_STEP
    assert abs(with_nominal - 250 * rise / step) > 1e-3


def test_swapped_packet_sign_is_caught():
    wave = synthetic(-rise_of(1000), NOMINAL_STEP, 290, sign=+1)
    with pytest.raises(measure.MeasureError, match="sign"):
        measure.reading(wave, 28, 250, VDD)


@pytest.mark.parametrize("offset", [3.0, -2.0])
def test_intercept(offset):
    low = read(rise_of(100 + offset), cycles=200)
    high = read(rise_of(1000 + offset), cycles=200)
    assert measure.intercept_na(low, high, 100, 1000) == pytest.approx(offset, abs=1e-6)


def test_window_longer_than_run():
    wave = synthetic(rise_of(1000), NOMINAL_STEP, 100)
    with pytest.raises(measure.MeasureError, match="clock cycles"):
        measure.reading(wave, 28, 250, VDD)


def test_window_without_fire_cycles():
    wave = synthetic(0.0, NOMINAL_STEP, 290)
    with pytest.raises(measure.MeasureError, match="fire and dump"):
        measure.reading(wave, 28, 250, VDD)


def test_missing_output(tmp_path):
    with pytest.raises(measure.MeasureError, match="no simulation output"):
        measure.read_wrdata(tmp_path / "high.data", SIGNALS)


def test_empty_output(tmp_path):
    (tmp_path / "high.data").write_text("")
    with pytest.raises(measure.MeasureError, match="no waveform"):
        measure.read_wrdata(tmp_path / "high.data", SIGNALS)


@pytest.mark.parametrize("case, message", [
    ("garbled.data", "not a number"),
    ("truncated.data", "columns"),
    ("nan.data", "not finite"),
])
def test_garbled_output(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(CASES / case, SIGNALS)


def written(tmp_path, wave, name="low.data"):
    columns = []
    for signal in SIGNALS:
        columns += [wave.time, wave.signals[signal]]
    table = np.column_stack(columns)
    return tmp_path / name, table


def test_written_output_reads_back(tmp_path):
    path, table = written(tmp_path, synthetic(rise_of(1000), NOMINAL_STEP, 290))
    np.savetxt(path, table, fmt="%.15e")
    value = measure.reading(measure.read_wrdata(path, SIGNALS), 28, 250, VDD)
    assert value.packets == pytest.approx(250 * rise_of(1000) / NOMINAL_STEP, abs=1e-6)


def test_repeated_time_stamps(tmp_path):
    path, table = written(tmp_path, synthetic(rise_of(1000), NOMINAL_STEP, 290))
    # ngspice can take steps shorter than the printed precision; the last row of a repeated time stamp stands
    early = table[100] * ([1, 0.5] * len(SIGNALS))
    np.savetxt(path, np.insert(table, 100, early, axis=0), fmt="%.15e")
    wave = measure.read_wrdata(path, SIGNALS)
    assert len(wave.time) == len(table)
    assert wave.signals["out"][100] == table[100, 5]
    value = measure.reading(wave, 28, 250, VDD)
    assert value.packets == pytest.approx(250 * rise_of(1000) / NOMINAL_STEP, abs=1e-6)


def test_time_running_backwards(tmp_path):
    path, table = written(tmp_path, synthetic(rise_of(1000), NOMINAL_STEP, 290))
    table[[100, 101]] = table[[101, 100]]
    np.savetxt(path, table, fmt="%.15e")
    with pytest.raises(measure.MeasureError, match="backwards"):
        measure.read_wrdata(path, SIGNALS)


def test_decisions_follow_out():
    wave = synthetic(rise_of(8000), NOMINAL_STEP, 290)
    assert measure.wrong_decisions(wave, 28, 250, VDD) == 0


def test_wrong_decisions_counted():
    wave = synthetic(rise_of(8000), NOMINAL_STEP, 290)
    flipped = measure.Waveform(wave.time, dict(wave.signals, d=VDD - wave.signals["d"]))
    assert measure.wrong_decisions(flipped, 28, 250, VDD) > 100



def delayed_decision(wave, cycle, extra):
    """The synthetic run with D of one cycle moving `extra` later."""
    time = wave.time.copy()
    start = 100e-9 + cycle * PERIOD
    for offset in (103e-9, 104e-9):
        time[np.argmin(np.abs(time - (start + offset)))] += extra
    return measure.Waveform(time, wave.signals)


def test_clock_fall_to_d():
    wave = synthetic(rise_of(4000), NOMINAL_STEP, 60)
    # the synthetic clock crosses half the supply 100 ns into a cycle and D 103.5 ns in
    assert measure.clock_fall_to_d(wave, VDD) == pytest.approx(3.5e-9, abs=1e-12)


@pytest.mark.parametrize("cycle", [5, 50])
def test_clock_fall_to_d_keeps_the_late_one(cycle):
    wave = synthetic(rise_of(6000), NOMINAL_STEP, 60)
    late = delayed_decision(wave, cycle, 3e-9)
    delays = measure.clock_fall_to_d(late, VDD)
    assert np.max(delays) == pytest.approx(6.5e-9, abs=1e-12)
    assert np.min(delays) == pytest.approx(3.5e-9, abs=1e-12)


def test_clock_fall_to_d_without_decisions():
    wave = synthetic(0.0, NOMINAL_STEP, 60)
    with pytest.raises(measure.MeasureError, match="never changes"):
        measure.clock_fall_to_d(wave, VDD)


def test_endpoint_inl_of_a_straight_line_is_zero():
    currents = np.logspace(-8, -5, 21)
    assert np.max(np.abs(measure.endpoint_inl(currents, 3 + 5e9 * currents))) < 1e-18


def test_endpoint_inl_of_a_bow():
    currents = np.linspace(0, 10e-6, 11)
    counts = 5e9 * currents * (1 + 1e-3 * currents / 10e-6)
    inl = measure.endpoint_inl(currents, counts)
    # a packet that grows by k over the range bows the transfer by k/4 of full scale at mid-range
    assert inl[5] == pytest.approx(-10e-6 * 1e-3 / 4, rel=0.01)
    assert inl[0] == inl[-1] == 0


def test_endpoint_inl_refuses_a_falling_transfer():
    with pytest.raises(measure.MeasureError, match="do not rise"):
        measure.endpoint_inl([1, 2, 3], [3, 2, 1])


def test_endpoint_inl_needs_three_points():
    with pytest.raises(measure.MeasureError, match="three points"):
        measure.endpoint_inl([1, 2], [1, 2])


def test_fire_pattern_and_longest_run():
    wave = synthetic(rise_of(8000), NOMINAL_STEP, 100)
    fired = measure.fire_pattern(wave, 28, 60, VDD)
    value = measure.reading(wave, 28, 60, VDD)
    assert fired.sum() == value.count
    assert measure.longest_run([0, 1, 1, 0, 1, 1, 1, 0]) == 3
    assert measure.longest_run([1, 1, 1, 0, 1, 1]) == 3
    assert measure.longest_run([0, 0]) == 0


def test_fire_pattern_window_longer_than_run():
    with pytest.raises(measure.MeasureError, match="clock cycles"):
        measure.fire_pattern(synthetic(rise_of(1000), NOMINAL_STEP, 50), 28, 60, VDD)


def phase_wave(cycles, fireb_idle=VDD):
    """Clock falls 100 ns into each cycle. cycles gives (D after the fall, FIREB fall, DUMP rise) in ns
    into the cycle, None where the line stays idle. Both lines return to idle 190 ns into the cycle."""
    times = np.arange(0, len(cycles) * 2000) * 0.1e-9
    into = (times % PERIOD) * 1e9
    cycle = (times // PERIOD).astype(int)
    clk = np.where(into < 100.0, VDD, 0.0)
    d = np.zeros(len(times))
    fireb = np.full(len(times), fireb_idle)
    dump = np.zeros(len(times))
    previous = 0.0
    for number, (decision, release, rise) in enumerate(cycles):
        inside = cycle == number
        d[inside] = np.where(into[inside] < 103.5, previous, decision)
        if release is not None:
            fireb[inside & (into >= release) & (into < 190.0)] = VDD - fireb_idle
        if rise is not None:
            dump[inside & (into >= rise) & (into < 190.0)] = VDD
        previous = decision
    return measure.Waveform(times, {"clk": clk, "d": d, "fireb": fireb, "dump": dump})


def test_p2_margin_known_answer():
    wave = phase_wave([(VDD, 110.0, None), (0.0, None, 108.0), (VDD, 109.0, None)])
    # D crosses half the supply at 103.5 ns, FIREB at 110 ns and DUMP at 108 ns
    assert measure.p2_margins(wave, VDD) == pytest.approx([6.5e-9, 4.5e-9, 5.5e-9], abs=1e-12)


@pytest.mark.parametrize("order", [(111.0, 106.0), (106.0, 111.0)])
def test_p2_margin_takes_the_earlier_move(order):
    release, dump = order
    wave = phase_wave([(VDD, release, dump)])
    assert measure.p2_margins(wave, VDD) == pytest.approx([2.5e-9], abs=1e-12)


def test_p2_margin_ignores_a_rising_fireb():
    wave = phase_wave([(VDD, 110.0, None)], fireb_idle=0.0)
    with pytest.raises(measure.MeasureError, match="neither FIREB nor DUMP"):
        measure.p2_margins(wave, VDD)


def test_p2_margin_without_decisions():
    wave = phase_wave([(0.0, None, 108.0), (0.0, None, 108.0)])
    with pytest.raises(measure.MeasureError, match="never changes"):
        measure.p2_margins(wave, VDD)


def test_p2_margin_needs_the_phase_lines():
    wave = phase_wave([(VDD, 110.0, None)])
    del wave.signals["dump"]
    with pytest.raises(measure.MeasureError, match="no dump"):
        measure.p2_margins(wave, VDD)
