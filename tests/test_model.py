import copy
import math

import numpy as np
import pytest

from hibmon import model

CLOCKS = 2 ** 15


def tone(clocks, bin_index, amplitude):
    n = np.arange(clocks)
    return amplitude * np.sin(2 * np.pi * bin_index * n / clocks)


def slope_db_per_decade(power, clocks, low, high):
    """Median power in six log-spaced groups, fitted by a line in dB against decades."""
    freq = np.arange(len(power)) * model.FS / clocks
    edges = np.logspace(math.log10(low), math.log10(high), 7)
    x, y = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        chosen = (freq >= start) & (freq < stop)
        x.append(math.log10(math.sqrt(start * stop)))
        y.append(math.log10(np.median(power[chosen])))
    return 10 * np.polyfit(x, y, 1)[0]


def corner_data(gain=1e4, offset=0.0):
    """Block data of a clean corner: a linear OTA that clips at 0.8 V, no settling error."""
    vout = np.arange(-0.8, 0.8001, 0.005)
    vid = vout / gain + offset
    edge = np.array([-0.8, 0.8])
    vout = np.concatenate([vout, edge + np.array([-1e-3, 1e-3])])
    vid = np.concatenate([vid, np.array([-0.5, 0.5])])
    return {
        "corner": "clean", "vdd": 1.8, "temp": 27, "vcm": 0.9,
        "ota1_dc": {"vout": vout.tolist(), "vid": vid.tolist()},
        "ota2_dc": {"vout": vout.tolist(), "vid": vid.tolist()},
        "ota1_offset_v": offset, "ota2_offset_v": offset,
        "int1_settle": {"step": [-0.7, 0.7], "residual": [0.0, 0.0]},
        "int2_settle": {"step": [-0.7, 0.7], "residual": [0.0, 0.0]},
        "comparator_offset_v": 0.0,
        "kickback_v": 0.0,
    }


# SPECTRUM

def test_sine_with_white_noise():
    rng = np.random.default_rng(5)
    sigma = 1e-3
    clocks = 2 ** 18
    record = tone(clocks, 255, 0.25) + sigma * rng.standard_normal(clocks)
    figures = model.analyse(record, 255)
    band = (model.band_bins(clocks) + 1) / (clocks / 2)
    assert figures["signal_mv"] == pytest.approx(250 / math.sqrt(2), rel=2e-3)
    assert figures["noise_uv"] == pytest.approx(1e6 * sigma * math.sqrt(band), rel=0.1)
    assert figures["distortion_uv"] < 0.3 * figures["noise_uv"]


def test_sine_with_harmonic():
    record = tone(CLOCKS, 31, 0.25) + tone(CLOCKS, 62, 0.25e-3)
    figures = model.analyse(record, 31)
    assert figures["distortion_uv"] == pytest.approx(250 / math.sqrt(2), rel=0.02)
    assert figures["sndr_db"] == pytest.approx(60, abs=0.1)


def test_window_leakage_below_ideal_noise():
    bits, bin_index = model.modulate(None, 2 ** 17, ideal=True)
    record = model.bipolar(bits)
    ideal = model.analyse(record, bin_index)
    assert 10 * math.log10(ideal["noise"] / model.window_leakage(record)) >= 10


# IDEAL LOOP

def test_ideal_noise_rises_40_db_per_decade():
    bits, _ = model.modulate(None, 2 ** 17, ideal=True)
    power = model.spectrum(model.bipolar(bits))
    assert slope_db_per_decade(power, 2 ** 17, 300, 2000) == pytest.approx(40, abs=6)


def test_first_order_loop_is_caught():
    first = model.Integrator(0.5)
    vin = np.full(2 ** 15 + 1, 0.0)
    vin[1:] = tone(2 ** 15, 7, 0.25)
    state, bits = 0.0, []
    for value in vin[1:]:
        bit = state > 0
        bits.append(int(bit))
        state += value - (model.VREF if bit else -model.VREF)
    power = model.spectrum(model.bipolar(bits))
    assert slope_db_per_decade(power, 2 ** 15, 300, 2000) < 30


def test_count_from_reset_first_bits():
    # worked by hand from v1 = 0.5 (vin - vdac), v2 = 0.5 (v1 - vdac), the first vdac forced low
    assert "".join(map(str, model.ideal_bits(0.0)[:8])) == "11001100"
    assert "".join(map(str, model.ideal_bits(0.5)[:8])) == "11101101"
    assert "".join(map(str, model.ideal_bits(-0.5)[:8])) == "11000000"


@pytest.mark.parametrize("xin", [-0.75, -0.5, -0.25, 0.0, 0.3, 0.5, 0.75])
def test_count_from_reset(xin):
    assert abs(sum(model.ideal_bits(xin)) - 128 * (1 + xin)) <= 2


def test_zero_input_counts_half():
    assert sum(model.ideal_bits(0.0)) == 128


# INTEGRATOR AND BLOCK DATA

def test_finite_gain_step():
    gain = 100.0
    vout = np.linspace(-1, 1, 401)
    integrator = model.Integrator(0.5, vout, vout / gain)
    q, v = integrator.transfer(0.0, 0.0, 0.2, -0.2)
    assert v == pytest.approx(0.2 / (1 + 1.5 / gain), rel=1e-4)


def test_offset_moves_the_count():
    corner = model.Corner(corner_data(offset=-10e-3))
    # a vid of -10 mV holds the virtual ground 10 mV up, which acts as an input of +10 mV
    assert model.dc_count(corner, 0.0) - 128 == pytest.approx(128 * 0.01 / model.VREF, abs=1.5)


def test_curve_read_in_both_orders():
    data = corner_data(gain=300)
    reverse = copy.deepcopy(data)
    for key in ("ota1_dc", "ota2_dc"):
        reverse[key]["vout"].reverse()
        reverse[key]["vid"].reverse()
    forward_corner, reverse_corner = model.Corner(data), model.Corner(reverse)
    for xin in (-0.5, 0.5):
        assert model.dc_count(forward_corner, xin) == model.dc_count(reverse_corner, xin)
    forward_bits, _ = model.modulate(forward_corner, 4096, noise=False)
    reverse_bits, _ = model.modulate(reverse_corner, 4096, noise=False)
    assert np.array_equal(forward_bits, reverse_bits)


def test_clean_corner_matches_ideal_loop():
    # the ideal loop meets exact ties on v2, which a finite gain breaks either way
    corner = model.Corner(corner_data(gain=1e6))
    for xin in (-0.5, 0.0, 0.5):
        assert abs(model.dc_count(corner, xin) - sum(model.ideal_bits(xin))) <= 1


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("ota1_dc"), "ota1_dc"),
    (lambda data: data["ota2_dc"].pop("vid"), "vid"),
    (lambda data: data["int1_settle"]["residual"].pop(), "equal"),
    (lambda data: data["ota1_dc"]["vid"].__setitem__(3, float("nan")), "finite"),
    (lambda data: data["int2_settle"]["step"].__setitem__(0, "0.1 V"), "numbers"),
    (lambda data: data.__setitem__("comparator_offset_v", "high"), "comparator_offset_v"),
    (lambda data: data.pop("kickback_v"), "kickback_v"),
])
def test_garbled_block_data(change, message):
    data = corner_data()
    change(data)
    with pytest.raises(model.ModelDataError, match=message):
        model.Corner(data)


# NOISE

def test_ktc_both_phases():
    # 2kT/(Cs1 OSR) at 85 C is 6.2 uV in band
    assert 1e6 * model.ktc_sigma(model.CS1, 85) / math.sqrt(model.OSR) == pytest.approx(6.2, abs=0.05)


def test_folded_white_noise_in_band():
    noise = {"freq": np.array([1.0, 1e7]), "density": np.array([1e-12, 1e-12]), "white": 30e-9, "closed_bw": 1.5e6}
    rng = np.random.default_rng(2)
    clocks = 2 ** 16
    samples = model.shaped_noise(clocks, model.ota_noise_psd(noise), rng)
    expected = math.pi / 2 * 1.5e6 * (30e-9) ** 2 / model.OSR
    power = np.abs(np.fft.rfft(samples)) ** 2 * 2 / clocks ** 2
    in_band = power[1: model.band_bins(clocks) + 1].sum()
    assert in_band == pytest.approx(expected, rel=0.15)


def test_noise_through_the_loop():
    # white input noise of 1 uV/sqrt(Hz) gives 44.7 uV in 2 kHz, beside 5.7 uV of kT/C at 27 C
    data = corner_data(gain=1e6)
    data["ota1_noise"] = {"freq": [1.0, 1e7], "density": [1e-6, 1e-6], "white_nv": 1e-3,
                          "closed_bw_hz": 1.0, "folded_uv": 0.0, "inband_uv": 44.7}
    corner = model.Corner(data)
    bits, bin_index = model.modulate(corner, 2 ** 19, seed=3)
    expected = math.hypot(44.7, 1e6 * model.ktc_sigma(model.CS1, 27) / math.sqrt(model.OSR))
    assert model.analyse(model.bipolar(bits), bin_index)["noise_uv"] == pytest.approx(expected, rel=0.06)


def test_ktc_through_the_loop():
    corner = model.Corner(corner_data(gain=1e6))
    bits, bin_index = model.modulate(corner, 2 ** 19, seed=3)
    ideal_bits, _ = model.modulate(corner, 2 ** 19, ideal=True)
    ideal = model.analyse(model.bipolar(ideal_bits), bin_index)["noise_uv"]
    expected = math.hypot(1e6 * model.ktc_sigma(model.CS1, 27) / math.sqrt(model.OSR), ideal)
    assert model.analyse(model.bipolar(bits), bin_index)["noise_uv"] == pytest.approx(expected, rel=0.06)
