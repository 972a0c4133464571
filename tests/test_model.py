import pytest

from lakelight import decks, measure, model

def test_ngspice_figures_drop_the_location_of_an_extreme():
    text = "out_high            =  1.799616e+00 at=  -2.900000e-02\nslew_v_per_us = 37.4\nno figure here\n"
    assert decks.figures_from_text(text) == [("out_high", pytest.approx(1.799616)), ("slew_v_per_us", 37.4)]


def test_missing_block_figure():
    with pytest.raises(measure.MeasureError, match="no figure sum_v"):
        model.first([("out_v", 1.0)], "sum_v", "loop.log")


def test_reading_of_a_model_run():
    printed = {"packets": 156, "out_start": 1.02726, "out_end": 0.99979, "fire_step": -0.02428, "dump_step": 0.04}
    value = model.model_reading(printed, 250)
    assert value.step == pytest.approx(0.06428)
    assert value.packets == pytest.approx(156 - 0.02747 / 0.06428)


def test_swapped_model_packet_is_refused():
    printed = {"packets": 10, "out_start": 1.0, "out_end": 1.0, "fire_step": 0.04, "dump_step": -0.02}
    with pytest.raises(measure.MeasureError, match="up"):
        model.model_reading(printed, 250)


def test_model_ratio_and_tracking(tmp_path):
    values = {"CINT": 40e-12, "Q0": 2.5e-12, "WT": 4.5e8, "C_PLATE_OUT": 0.0}
    program = model.compile_model(tmp_path, values)
    high = model.model_reading(model.run_model(program, 8e-6, 250), 250)
    low = model.model_reading(model.run_model(program, 1e-6, 250), 250)
    # one packet is Q0 (1 + (I/Cint)/wt / VREF), so the ratio reads low by the difference in SUM's lag
    lag = lambda current: current / 40e-12 / 4.5e8
    expected = 8 * (1 + lag(1e-6)) / (1 + lag(8e-6))
    assert high.packets / low.packets == pytest.approx(expected, rel=2e-5)
    assert high.packets == pytest.approx(8e-6 * 250 * 200e-9 / 2.5e-12 / (1 + lag(8e-6)), rel=2e-4)


def test_burst_rails_out_and_loses_charge(tmp_path):
    program = model.compile_model(tmp_path, {"CINT": 40e-12, "Q0": 2.5e-12, "OUT_HIGH": 1.6, "SUM_CLAMP": -0.6})
    printed = model.run_model(program, 1e-6, 250, burst=(100e-6, 50, 12))
    ideal = (1e-6 * 250 + 99e-6 * 12) * 200e-9 / 2.5e-12
    assert printed["packets"] < ideal - 30
    assert printed["longest_run"] > 16


def test_model_run_without_its_figures(tmp_path):
    program = tmp_path / "broken.vvp"
    program.write_text("not a program\n")
    with pytest.raises(measure.MeasureError, match="failed"):
        model.run_model(program, 1e-6, 250)


def test_gain_term_sign(tmp_path):
    # SUM is on the inverting input, so OUT above VREF pulls SUM below VSS and enlarges the packet.
    # A gain of 2 makes that visible in the count, which must then fall.
    packets = {}
    for name, gain in (("ideal", 1e9), ("low", 2.0)):
        folder = tmp_path / name
        folder.mkdir()
        program = model.compile_model(folder, {"A0": gain})
        packets[name] = model.run_model(program, 8e-6, 2000)["packets"]
    assert packets["low"] < packets["ideal"] - 5
