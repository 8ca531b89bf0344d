"""Model bench measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from monlvs import model
from monlvs.waveform import MeasurementError, Waveform, read_waveform

UI = 3.125e-9
VDD = 1.2
START = 5e-9
CHANNEL = Path(__file__).resolve().parent.parent / "benches" / "channel.sp"


def stream_wave(bits, latency, rise_shift, fall_shift, glitch=None, ui=UI, points=20):
    """TXD carrying bits and RXD the same bits latency bits later, with linear edges.

    Each RXD edge sits 0.3 UI after its grid edge, moved by rise_shift or
    fall_shift UI. A glitch at a time adds two extra crossings.
    """
    time = np.arange(0, START + (len(bits) + latency + 3) * ui, ui / points)
    txd = np.full(time.size, bits[0] * VDD, dtype=float)
    rxd = np.full(time.size, bits[0] * VDD, dtype=float)
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        level = bits[index] * VDD
        edge = START + index * ui
        txd = np.where(time >= edge, level, txd)
        shift = rise_shift if bits[index] else fall_shift
        moment = edge + (latency + 0.3 + shift) * ui
        ramp = np.clip((time - moment) / (0.04 * ui) + 0.5, 0, 1)
        previous = bits[index - 1] * VDD
        rxd = np.where(time >= moment - 0.02 * ui, previous + (level - previous) * ramp, rxd)
    if glitch is not None:
        inside = np.abs(time - glitch) < 0.05 * ui
        rxd = np.where(inside, VDD - rxd, rxd)
    return Waveform("inline", {"time": time, "txd": txd, "rxd": rxd})


# Eye against the bits sent

def test_eye_clean_stream():
    bits = model.prbs7(170)
    result = model.measure_eye(stream_wave(bits, 1, 0.0, 0.0), bits, START, UI, VDD, 8)
    assert result.width_ui == pytest.approx(1.0, abs=1e-6)
    assert result.latency_bits == 1
    assert result.bits >= 150
    assert result.crossings == result.transitions


@pytest.mark.parametrize("rise, fall", [(0.10, -0.05), (-0.05, 0.10)])
def test_eye_rise_and_fall_apart_in_both_orders(rise, fall):
    bits = model.prbs7(170)
    result = model.measure_eye(stream_wave(bits, 1, rise, fall), bits, START, UI, VDD, 8)
    assert result.width_ui == pytest.approx(0.85, abs=1e-6)


def test_eye_latency_of_two_bits():
    bits = model.prbs7(170)
    result = model.measure_eye(stream_wave(bits, 2, 0.05, 0.0), bits, START, UI, VDD, 8)
    assert result.latency_bits == 2
    assert result.width_ui == pytest.approx(0.95, abs=1e-6)


def test_eye_fails_on_an_extra_crossing_pair():
    bits = model.prbs7(170)
    ones = np.nonzero(bits[20:] == 1)[0]
    run_start = 20 + int(ones[np.nonzero(np.diff(ones) == 1)[0][0]])
    glitch = START + (run_start + 1 + 1.8) * UI
    with pytest.raises(MeasurementError, match="crosses vdd/2"):
        model.measure_eye(stream_wave(bits, 1, 0.0, 0.0, glitch=glitch), bits, START, UI, VDD, 8)


def test_eye_fails_below_150_bits():
    bits = model.prbs7(150)
    with pytest.raises(MeasurementError, match="at least 150"):
        model.measure_eye(stream_wave(bits, 1, 0.0, 0.0), bits, START, UI, VDD, 8)


def test_eye_fails_when_txd_carries_other_bits():
    bits = model.prbs7(170)
    wave = stream_wave(bits, 1, 0.0, 0.0)
    with pytest.raises(MeasurementError, match="txd does not carry"):
        model.measure_eye(wave, 1 - bits, START, UI, VDD, 8)


def test_eye_fails_on_an_inverted_rxd():
    bits = model.prbs7(170)
    wave = stream_wave(bits, 1, 0.0, 0.0)
    wave.columns["rxd"] = VDD - wave["rxd"]
    with pytest.raises(MeasurementError, match="differs from the bits sent"):
        model.measure_eye(wave, bits, START, UI, VDD, 8)


def test_eye_from_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_waveform(tmp_path / "link_model.txt", required=["txd", "rxd"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(txd) v(rxd)\n0 0 0\n1e-9 1.2 nan\n2e-9 1.2 1.2\n")
    with pytest.raises(MeasurementError):
        read_waveform(garbled, required=["txd", "rxd"])


# Eye difference

@pytest.mark.parametrize("model_eye, transistor_eye", [(0.95, 0.90), (0.90, 0.95)])
def test_delta_of_unequal_eyes_in_both_orders(model_eye, transistor_eye):
    assert model.eye_delta(model_eye, transistor_eye) == pytest.approx(0.05)


def test_delta_of_equal_eyes():
    assert model.eye_delta(0.93, 0.93) == 0.0


@pytest.mark.parametrize("value", [None, math.nan, -0.1, 1.2])
def test_delta_refuses_a_missing_or_garbled_eye(value):
    with pytest.raises(MeasurementError):
        model.eye_delta(value, 0.95)
    with pytest.raises(MeasurementError):
        model.eye_delta(0.95, value)


# Parameter extraction

def ramp(time, start, duration, low, high):
    return low + (high - low) * np.clip((time - start) / duration, 0, 1)


def test_transmitter_levels():
    time = np.arange(0, 30e-9, 10e-12)
    vcm = 0.2 + 0.012 * (time > 20e-9)
    vod = np.where(time < 10e-9, 0.2, -0.2)
    result = model.transmitter_levels(time, vcm + vod / 2, vcm - vod / 2, (8e-9, 9.9e-9),
                                      (17e-9, 19e-9), (27e-9, 29e-9), 100e-6)
    assert result["current"] == pytest.approx(2e-3)
    assert result["vcm"] == pytest.approx(0.2)
    assert result["rcm"] == pytest.approx(120.0)


def test_transmitter_levels_refuse_swapped_pins():
    time = np.arange(0, 30e-9, 10e-12)
    vod = np.where(time < 10e-9, 0.2, -0.2)
    with pytest.raises(MeasurementError, match="do not follow"):
        model.transmitter_levels(time, 0.2 - vod / 2, 0.2 + vod / 2, (8e-9, 9.9e-9),
                                 (17e-9, 19e-9), (27e-9, 29e-9), 100e-6)


def test_edge_times_of_a_linear_ramp():
    time = np.arange(0, 10e-9, 1e-12)
    values = ramp(time, 2e-9, 100e-12, -0.2, 0.2) - ramp(time, 6e-9, 200e-12, 0, 0.4)
    times = np.sort(model.edge_times(time, values, -0.2, 0.2, 1e-9, 9e-9))
    assert times == pytest.approx([60e-12, 120e-12], abs=0.01e-12)


def test_delays_keep_rise_and_fall_apart():
    time = np.arange(0, 20e-9, 1e-12)
    reference = ramp(time, 2e-9, 50e-12, -1, 1) - ramp(time, 10e-9, 50e-12, 0, 2)
    output = ramp(time, 2.1e-9, 50e-12, 0, 1.2) - ramp(time, 10.2e-9, 50e-12, 0, 1.2)
    rise, fall = model.delays(time, reference, 0.0, output, 0.6, 1e-9, 19e-9, 1e-9)
    assert rise == pytest.approx([100e-12], abs=0.01e-12)
    assert fall == pytest.approx([200e-12], abs=0.01e-12)


def test_delays_fail_when_the_output_never_follows():
    time = np.arange(0, 20e-9, 1e-12)
    reference = ramp(time, 2e-9, 50e-12, -1, 1)
    with pytest.raises(MeasurementError, match="does not follow"):
        model.delays(time, reference, 0.0, np.zeros(time.size), 0.6, 1e-9, 19e-9, 1e-9)


def test_offset_keeps_its_sign():
    sweep = np.linspace(-0.02, 0.02, 401)
    output = 1.2 / (1 + np.exp(-(sweep - 0.003) / 0.0005))
    assert model.single_crossing(sweep, output, 0.6) == pytest.approx(0.003, abs=1e-5)


def test_offset_refuses_a_flat_sweep():
    sweep = np.linspace(-0.02, 0.02, 401)
    with pytest.raises(MeasurementError, match="0 times"):
        model.single_crossing(sweep, np.zeros(sweep.size), 0.6)


def test_capacitance_from_susceptance():
    assert model.capacitance(2 * math.pi * 500e6 * 1.5e-12, 500e6) == pytest.approx(1.5e-12)


def test_group_delays():
    time = np.arange(0, 12e-9, 1e-12)
    rxp = 0.2 + ramp(time, 2e-9, 20e-12, -0.1, 0.1) - ramp(time, 6e-9, 20e-12, 0, 0.2)
    rxd = ramp(time, 2.5e-9, 50e-12, 0, 1.2) - ramp(time, 6.7e-9, 50e-12, 0, 1.2)
    wave = Waveform("inline", {"time": time, "rxp": rxp, "rxn": np.full(time.size, 0.2), "rxd": rxd})
    found, edge = model.group_delays(wave, [(1e-9, 11e-9)], 1.2)
    assert found == pytest.approx([515e-12, 715e-12], abs=0.1e-12)
    assert edge == pytest.approx(30e-12, abs=0.1e-12)


# Runs and their files

def test_echoed_values():
    text = "Note: a line\nterm_forward = 93.75\nterm_reverse = 9.4e+01\n"
    assert model.echoed(text, ["term_forward", "term_reverse"]) == {
        "term_forward": 93.75, "term_reverse": 94.0}


@pytest.mark.parametrize("text", ["term_forward = 93.7\n", "term_forward = 93.7\nterm_reverse = nan\n",
                                  "term_forward = 93.7\nterm_reverse = 1\nterm_reverse = 2\n"])
def test_echoed_refuses_missing_garbled_or_repeated_values(text):
    with pytest.raises(MeasurementError):
        model.echoed(text, ["term_forward", "term_reverse"])


def test_read_table(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" i-sweep v(rxp) v(rxd)\n-1e-3 0.1 0\n0 0.2 0.6\n1e-3 0.3 1.2\n")
    table = model.read_table(path, "i-sweep", ["rxp", "rxd"])
    assert table["rxp"] == pytest.approx([0.1, 0.2, 0.3])


@pytest.mark.parametrize("text", ["", " i-sweep v(rxp)\n-1e-3 0.1\n0 0.2\n",
                                  " i-sweep v(rxp) v(rxd)\n-1e-3 0.1 0\n0 0.2\n",
                                  " i-sweep v(rxp) v(rxd)\n0 0.1 0\n-1e-3 0.2 1\n"])
def test_read_table_refuses_garbled_sweeps(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        model.read_table(path, "i-sweep", ["rxp", "rxd"])


def test_fill_refuses_an_unfilled_field(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* deck\nr1 a 0 @ohms@\nc1 a 0 @farads@\n")
    assert "r1 a 0 50" in model.fill(template, {"ohms": 50, "farads": "1p"})
    with pytest.raises(MeasurementError, match="farads"):
        model.fill(template, {"ohms": 50})


# Streams, channel and fit

def test_prbs7_period_and_balance():
    bits = model.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64
    assert not any(np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


def test_prbs15_period():
    bits = model.prbs15(2 * 32767)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert int(bits[:32767].sum()) == 16384


def test_pwl_points_put_edges_on_the_grid():
    points = model.pwl_points([1, 1, 0, 1], 1e-9, 5e-9, 1.2, edge=50e-12)
    expected = [(0.0, 1.2), (7e-9, 1.2), (7.05e-9, 0.0), (8e-9, 0.0), (8.05e-9, 1.2), (9e-9, 1.2)]
    assert np.array(points) == pytest.approx(np.array(expected), abs=1e-15)


def test_channel_netlist_sections():
    text = CHANNEL.read_text()
    for sections in (5, 10, 30):
        netlist = model.channel_netlist(text, sections)
        assert netlist.count(" channel_section\n") == sections
        assert f"x{sections} t{sections - 1} pkg_far VSS channel_section" in netlist


def test_sampling_phase_in_the_widest_gap():
    crossings = np.array([0.1, 0.2, 1.1, 1.2]) * UI + START
    assert model.sampling_phase(crossings, START, UI) == pytest.approx(0.65 * UI)


def test_least_squares_finds_a_known_answer():
    def residuals(x):
        return np.array([2 * math.exp(x[0]) - 3, math.exp(x[0] + x[1]) - 0.75])
    found, left = model.least_squares(residuals, [0.0, 0.0])
    assert math.exp(found[0]) == pytest.approx(1.5, rel=1e-4)
    assert math.exp(found[1]) == pytest.approx(0.5, rel=1e-4)
    assert np.max(np.abs(left)) < 1e-6
