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


def linear_curve(gain, offset=0.0, leak=0.0):
    """A linear OTA that clips at 0.8 V, as (vout, vid, leak) lists."""
    vout = np.arange(-0.8, 0.8001, 0.005)
    vid = vout / gain + offset
    edge = np.array([-0.8, 0.8])
    vout = np.concatenate([vout, edge + np.array([-1e-3, 1e-3])])
    vid = np.concatenate([vid, np.array([-0.5, 0.5])])
    return {"vout": vout.tolist(), "vid": vid.tolist(), "leak": [leak] * len(vout)}


CLOCK_VIN = [-0.4, 0.3, 0.1, -0.1, 0.3, -0.5]
CLOCK_DAC = [-0.5, 0.5, 0.5, -0.5, -0.5, 0.5]
CLOCK_BEFORE = [0.0, 0.05, -0.1, 0.2, -0.3, 0.35]


def clock_table(after, vin=CLOCK_VIN, dac=CLOCK_DAC, before=CLOCK_BEFORE):
    previous = [-0.5] + list(dac[:-1])
    return {"drive": [v - d for v, d in zip(vin, dac)], "before": list(before), "after": list(after),
            "dac": list(dac), "previous": previous}


def plain_clocks(curve, ratio, capacitance):
    """Whole clocks of an integrator that transfers as its own DC curve says, with nothing injected."""
    order = np.argsort(curve["vout"])
    vout, vid, leak = (np.array(curve[name])[order] for name in ("vout", "vid", "leak"))
    integrator = model.Integrator(ratio, vout, vid, leak, capacitance=capacitance)
    after = [integrator.transfer(integrator.held(b), b, v, d)[1] for v, d, b in zip(CLOCK_VIN, CLOCK_DAC, CLOCK_BEFORE)]
    return clock_table(after)


def corner_data(gain=1e4, offset=0.0, second_gain=None, first_curve=None):
    """Block data of a clean corner: linear OTAs that clip at 0.8 V, no settling error, no leak."""
    second_gain = gain if second_gain is None else second_gain
    first = linear_curve(gain, offset) if first_curve is None else first_curve
    second = linear_curve(second_gain, offset)
    return {
        "corner": "clean", "vdd": 1.8, "temp": 27, "vcm": 0.9,
        "int1_dc": first,
        "int2_dc": second,
        "int1_offset_v": offset, "int2_offset_v": offset,
        "cvg1_f": 0.0,
        "int1_settle": {"step": [-0.7, 0.7], "residual": [0.0, 0.0]},
        "int2_settle": {"step": [-0.7, 0.7], "residual": [0.0, 0.0]},
        "int1_clock": plain_clocks(first, model.CS1 / model.CI1, model.CI1),
        "int2_clock": plain_clocks(second, model.CS2 / model.CI2, model.CI2),
        "comparator_offset_v": 0.0,
        "kickback_v": 0.0,
    }


def ideal_pair():
    return model.Integrator(model.CS1 / model.CI1), model.Integrator(model.CS2 / model.CI2)


def first_bits(vin, clocks=8, **kwargs):
    first, second = ideal_pair()
    bits = model.run_loop(np.full(clocks + 1, vin), first, second, **kwargs)
    return "".join(str(bit) for bit in bits)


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


class PassThrough:
    """A second stage that hands the comparator the first integrator's output as it held."""

    def reset(self):
        return 0.0, 0.0

    def transfer(self, q, vout, vin, vdac, noise_p1=0.0, noise_p2=0.0, previous=0.0, state=0.0):
        return vin, vin


def test_first_order_loop_is_caught():
    vin = np.zeros(2 ** 15 + 1)
    vin[1:] = tone(2 ** 15, 7, 0.25)
    bits = model.run_loop(vin, model.Integrator(0.5), PassThrough())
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
    for key in ("int1_dc", "int2_dc"):
        for name in ("vout", "vid", "leak"):
            reverse[key][name].reverse()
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
    (lambda data: data.pop("int1_dc"), "int1_dc"),
    (lambda data: data["int2_dc"].pop("vid"), "vid"),
    (lambda data: data["int1_dc"].pop("leak"), "leak"),
    (lambda data: data["int1_settle"]["residual"].pop(), "equal"),
    (lambda data: data["int1_dc"]["vid"].__setitem__(3, float("nan")), "finite"),
    (lambda data: data.__setitem__("cvg1_f", 1e-9), "no capacitance"),
    (lambda data: data.pop("int2_clock"), "int2_clock"),
    (lambda data: data["int1_clock"].pop("previous"), "previous"),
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
    # 2kT/(C OSR) at 85 C is 6.2 uV in band for 1 pF and 4.4 uV for the 2 pF of Cs1
    assert 1e6 * model.ktc_sigma(1e-12, 85) / math.sqrt(model.OSR) == pytest.approx(6.2, abs=0.05)
    assert 1e6 * model.ktc_sigma(model.CS1, 85) / math.sqrt(model.OSR) == pytest.approx(4.4, abs=0.05)


def noise_block(density, white, bandwidth=1e6):
    return {"freq": [1.0, 1e7], "density": [density, density], "white_nv": 1e9 * white,
            "closed_bw_p1_hz": bandwidth, "closed_bw_p2_hz": bandwidth, "inband_uv": 0.0}


def test_white_noise_sample_of_each_phase():
    noise = {"white": 30e-9, "closed_bw_p1": 2e6, "closed_bw_p2": 1.5e6}
    assert model.white_sigma(noise, "p1") == pytest.approx(30e-9 * math.sqrt(math.pi / 2 * 2e6))
    assert model.white_sigma(noise, "p2") == pytest.approx(30e-9 * math.sqrt(math.pi / 2 * 1.5e6))


def test_flicker_above_the_white_level():
    noise = {"freq": np.array([1.0, 100.0, 1e4]), "density": np.array([1e-6, 1e-7, 2e-8]), "white": 2e-8}
    psd = model.flicker_psd(noise)
    assert psd(np.array([1.0]))[0] == pytest.approx(1e-12 - 4e-16)
    assert psd(np.array([1e4]))[0] == pytest.approx(0.0, abs=1e-30)
    # log-log interpolation: halfway in decades between 1 and 100 Hz the density is 10^-6.5
    assert psd(np.array([10.0]))[0] == pytest.approx(10 ** -13 - 4e-16, rel=1e-9)


def test_phase_samples_share_flicker_not_white():
    rng = np.random.default_rng(4)
    white_only = {"freq": np.array([1.0, 1e7]), "density": np.array([1e-8, 1e-8]), "white": 1e-8,
                  "closed_bw_p1": 1e6, "closed_bw_p2": 1e6}
    first, second = model.ota_noise(white_only, 2 ** 16, rng)
    assert abs(np.corrcoef(first, second)[0, 1]) < 0.02
    flicker_only = dict(white_only, density=np.array([1e-5, 1e-5]), white=1e-12)
    first, second = model.ota_noise(flicker_only, 2 ** 16, rng)
    assert np.corrcoef(first, second)[0, 1] > 0.999


@pytest.mark.parametrize("parasitic", [0.0, 0.5, 0.87])
def test_virtual_ground_white_noise_gain(parasitic):
    # unit white noise at the ends of both phases enters q as r ((1 + p) vn2 - p vn1)
    integrator = model.Integrator(0.5, parasitic=parasitic)
    rng = np.random.default_rng(7)
    steps = [integrator.transfer(0.0, 0.0, 0.0, 0.0, *(1e-3 * rng.standard_normal(2)))[0] for _ in range(40000)]
    gain = np.var(steps) / (0.5 * 1e-3) ** 2
    assert gain == pytest.approx(1 + 2 * parasitic + 2 * parasitic ** 2, rel=0.03)


def test_flicker_enters_one_to_one():
    integrator = model.Integrator(0.5, parasitic=0.87)
    # the same noise at both ends of the clock acts as an input of that size
    q, _ = integrator.transfer(0.0, 0.0, 0.0, 0.0, 1e-3, 1e-3)
    assert q == pytest.approx(0.5 * 1e-3)


def test_folded_noise_of_both_phases_in_band():
    # 30 nV/rtHz over 1.5 MHz in each phase, Cvg = Cs: (1 + p)^2 + p^2 = 5 times one sample
    data = corner_data(gain=1e6)
    data["cvg1_f"] = model.CS1
    data["ota1_noise"] = noise_block(30e-9, 30e-9, 1.5e6)
    corner = model.Corner(data)
    first, _ = corner.integrators()
    rng = np.random.default_rng(2)
    noise_p1, noise_p2 = model.ota_noise(corner.noise, 2 ** 16, rng)
    steps = np.array([first.transfer(0.0, 0.0, 0.0, 0.0, a, b)[0] for a, b in zip(noise_p1, noise_p2)])
    sample = math.pi / 2 * 1.5e6 * (30e-9) ** 2
    assert np.var(steps / 0.5) == pytest.approx(5 * sample, rel=0.05)


def test_noise_through_the_loop(monkeypatch):
    # white input noise of 1 uV/sqrt(Hz) gives 44.7 uV in 2 kHz, beside 5.7 uV of kT/C at 27 C
    monkeypatch.setattr(model, "FIRST_CHOPPED", False)
    data = corner_data(gain=1e6)
    data["ota1_noise"] = {"freq": [1.0, 1e7], "density": [1e-6, 1e-6], "white_nv": 1e-3,
                          "closed_bw_p1_hz": 1.0, "closed_bw_p2_hz": 1.0, "inband_uv": 44.7}
    corner = model.Corner(data)
    flicker = model.flicker_psd(corner.noise)
    bits, bin_index = model.modulate(corner, 2 ** 19, seed=3)
    expected = math.hypot(44.7, 1e6 * model.ktc_sigma(model.CS1, 27) / math.sqrt(model.OSR))
    assert model.analyse(model.bipolar(bits), bin_index, flicker)["noise_uv"] == pytest.approx(expected, rel=0.06)


def test_ktc_through_the_loop():
    corner = model.Corner(corner_data(gain=1e6))
    bits, bin_index = model.modulate(corner, 2 ** 19, seed=3)
    ideal_bits, _ = model.modulate(corner, 2 ** 19, ideal=True)
    ideal = model.analyse(model.bipolar(ideal_bits), bin_index)["noise_uv"]
    expected = math.hypot(1e6 * model.ktc_sigma(model.CS1, 27) / math.sqrt(model.OSR), ideal)
    assert model.analyse(model.bipolar(bits), bin_index)["noise_uv"] == pytest.approx(expected, rel=0.06)


# BAND EDGE

def test_band_from_one_hertz_on_white_noise():
    # white noise over eight records: the span from 1 Hz to 1.5 bins takes the mean density of the bins above it
    clocks = 2 ** 17
    sigma = 1e-3
    low, noise = [], []
    for seed in range(8):
        rng = np.random.default_rng(seed)
        figures = model.analyse(tone(clocks, 127, 0.25) + sigma * rng.standard_normal(clocks), 127)
        low.append(figures["low_noise"])
        noise.append(figures["noise"])
    step = model.FS / clocks
    density = 2 * sigma ** 2 / model.FS
    assert np.mean(low) == pytest.approx(density * (1.5 * step - 1.0), rel=0.15)
    assert np.mean(noise) == pytest.approx(density * (model.BAND - 1.0), rel=0.06)


def test_band_floor_of_a_flicker_density():
    # 1e-12/f V^2/Hz from 1 Hz to e Hz is exactly 1e-12 V^2
    def flicker(freq):
        return 1e-12 / np.asarray(freq)
    assert model.band_floor(flicker, 1.0, math.e) == pytest.approx(1e-12, rel=1e-4)


def test_band_edge_adds_flicker_below_the_record():
    # a white record with a flicker density declared: the low span swaps the record's flicker share for
    # the flicker integrated from 1 Hz
    rng = np.random.default_rng(12)
    clocks = 2 ** 17
    record = tone(clocks, 127, 0.25) + 1e-3 * rng.standard_normal(clocks)
    step = model.FS / clocks
    plain = model.analyse(record, 127)

    def flicker(freq):
        return np.full(np.shape(freq), 1e-12)

    with_flicker = model.analyse(record, 127, flicker)
    span = 1.5 * step - 1.0
    assert with_flicker["low_noise"] - plain["low_noise"] == pytest.approx(
        -1e-12 * step * span / step + 1e-12 * span, abs=1e-16)


def test_record_reaching_below_the_band_edge():
    # 2^21 clocks put the upper edge of bin 1 at 0.73 Hz, below the band's 1 Hz
    with pytest.raises(ValueError, match="below"):
        model.analyse(tone(2 ** 21, 2047, 0.25), 2047)


def test_seeds_averaged_on_power():
    data = corner_data(gain=1e6)
    corner = model.Corner(data)
    result = model.seeded_sndr(corner, 2 ** 16, (1, 2, 3))
    runs = result["runs"]
    assert [run["seed"] for run in runs] == [1, 2, 3]
    noise = np.mean([run["noise"] for run in runs])
    assert result["noise_uv"] == pytest.approx(1e6 * math.sqrt(noise))
    signal = np.mean([run["signal"] for run in runs])
    distortion = np.mean([run["distortion"] for run in runs])
    assert result["sndr_db"] == pytest.approx(10 * math.log10(signal / (noise + distortion)))
    assert min(run["sndr_db"] for run in runs) <= result["sndr_db"] <= max(run["sndr_db"] for run in runs)


# KNOWN ANSWERS FOR EACH LOOP TERM

def test_tie_decides_zero():
    # from reset at xin = 0 the ideal loop puts v2 at exactly 0.25 V after clock 0, so an offset of
    # 0.25 V makes the first decision a tie, and a tie decides 0
    assert first_bits(0.0, comparator_offset=0.25)[0] == "0"
    assert first_bits(0.0, comparator_offset=0.2499)[0] == "1"


def test_comparator_offset_pattern():
    # worked from v1 += 0.5 (vin - vdac), v2 += 0.5 (held v1 - vdac), bit = v2 > offset, first vdac low
    assert first_bits(0.0) == "11001100"
    assert first_bits(0.0, comparator_offset=0.2) == "10110011"
    assert first_bits(0.0, comparator_offset=-0.2) == "11100010"


def test_kickback_two_clocks():
    # a decision of 1 adds the kickback to the second integrator: v2 goes 0.25, 0.225, 0.075, so the
    # third decision is 1 where it is 0 without kickback
    assert first_bits(0.0, clocks=3, kickback=0.1) == "111"
    assert first_bits(0.0, clocks=3, kickback=-0.1) == "110"
    assert first_bits(0.0, clocks=3) == "110"


def test_residual_keeps_the_rest_of_the_step():
    integrator = model.Integrator(0.5, step=np.array([-1.0, 1.0]), residual=np.array([0.1, 0.1]))
    q, vout = integrator.transfer(0.0, 0.0, 0.4, 0.0)
    assert vout == pytest.approx(0.9 * 0.2)
    assert q == pytest.approx(0.9 * 0.2)
    q, vout = integrator.transfer(0.0, 0.0, -0.4, 0.0)
    assert vout == pytest.approx(-0.9 * 0.2)


def test_residual_follows_the_step():
    integrator = model.Integrator(0.5, step=np.array([-0.2, 0.2]), residual=np.array([0.0, 0.1]))
    # halfway along the table, a +0.1 V step leaves 7.5 % of it
    _, vout = integrator.transfer(0.0, 0.0, 0.2, 0.0)
    assert vout == pytest.approx(0.1 * (1 - 0.075), rel=1e-3)


@pytest.mark.parametrize("first_gain, second_gain", [(100.0, 1000.0), (1000.0, 100.0)])
def test_each_integrator_leaks_by_its_own_gain(first_gain, second_gain):
    # with vid = vout / A a held integrator keeps (1 + 1/A) / (1 + (1 + r)/A), about 1 - r/A, each clock
    corner = model.Corner(corner_data(gain=first_gain, second_gain=second_gain))
    for integrator, gain in zip(corner.integrators(), (first_gain, second_gain)):
        vout = 0.4
        _, after = integrator.transfer(integrator.held(vout), vout, 0.0, 0.0)
        assert after / vout == pytest.approx((1 + 1 / gain) / (1 + 1.5 / gain), rel=1e-6)


def test_leak_into_vg_lowers_q():
    # 2 nA into vg for one clock takes 2e-9 * 976.6e-9 / 2e-12 = 0.977 mV from Ci1
    data = corner_data(gain=1e6, first_curve=linear_curve(1e6, leak=2e-9))
    first, _ = model.Corner(data).integrators()
    _, after = first.transfer(first.held(0.3), 0.3, 0.0, 0.0)
    assert after - 0.3 == pytest.approx(-2e-9 * model.PERIOD / model.CI1, rel=1e-3)


def test_leak_read_at_the_held_output():
    curve = linear_curve(1e6)
    curve["leak"] = [1e-9 if v > 0.5 else 0.0 for v in curve["vout"]]
    first, _ = model.Corner(corner_data(gain=1e6, first_curve=curve)).integrators()
    _, low = first.transfer(first.held(0.2), 0.2, 0.0, 0.0)
    _, high = first.transfer(first.held(0.6), 0.6, 0.0, 0.0)
    keep = (1 + 1e-6) / (1 + 1.5e-6)
    assert low == pytest.approx(0.2 * keep, rel=1e-9)
    assert high - 0.6 * keep == pytest.approx(-1e-9 * model.PERIOD / model.CI1, rel=1e-3)


def test_clock_fit_recovers_gains_and_offsets():
    # clocks through a 1e6 gain OTA that take 0.499 vin and 0.4995 vdac, and inject -20 uV after a p2 at
    # VREFN and +30 uV after one at VREFP
    data = corner_data(gain=1e6)
    previous = [-0.5] + CLOCK_DAC[:-1]
    after = [b + 0.499 * v - 0.4995 * d + (30e-6 if p > 0 else -20e-6)
             for v, d, b, p in zip(CLOCK_VIN, CLOCK_DAC, CLOCK_BEFORE, previous)]
    data["int1_clock"] = clock_table(after)
    first, second = model.Corner(data).integrators()
    assert first.input_ratio == pytest.approx(0.499, rel=1e-4)
    assert first.dac_ratio == pytest.approx(0.4995, rel=1e-4)
    assert first.offsets == pytest.approx((-20e-6, 30e-6), abs=1e-6)
    assert second.input_ratio == pytest.approx(0.5, rel=1e-4)
    assert second.offsets == pytest.approx((0.0, 0.0), abs=1e-6)


def test_offset_follows_the_previous_dac_level():
    integrator = model.Integrator(0.5, offsets=(-20e-6, 30e-6))
    _, after_low = integrator.transfer(0.0, 0.0, 0.0, 0.0, previous=-0.5)
    _, after_high = integrator.transfer(0.0, 0.0, 0.0, 0.0, previous=0.5)
    assert (after_low, after_high) == pytest.approx((-20e-6, 30e-6))


def test_input_and_dac_gains_apart():
    integrator = model.Integrator(0.5, gains=(0.99, 1.01))
    _, vout = integrator.transfer(0.0, 0.0, 0.2, -0.5)
    assert vout == pytest.approx(0.5 * (0.99 * 0.2 + 1.01 * 0.5))


def test_clock_fit_needs_both_levels():
    data = corner_data()
    data["int1_clock"] = clock_table([0.0] * 6, vin=[-0.4, 0.3, 0.1, -0.1, 0.2, -0.5], dac=[-0.5] * 6)
    with pytest.raises(model.ModelDataError, match="both DAC levels"):
        model.Corner(data).integrators()


def test_virtual_ground_in_the_dc_transfer():
    # a settled integrator holds its output whatever Cvg is, because vg(p1) and vg(p2) agree
    for parasitic in (0.0, 0.87):
        integrator = model.Integrator(0.5, np.array([-1.0, 1.0]), np.array([-0.01, 0.01]), parasitic=parasitic)
        _, after = integrator.transfer(integrator.held(0.3), 0.3, 0.0, 0.0)
        expected = 0.3 * (1 + 0.01) / (1 + (1 + 0.5 * (1 + parasitic)) * 0.01) + 0.5 * parasitic * 0.003 / (
            1 + (1 + 0.5 * (1 + parasitic)) * 0.01)
        assert after == pytest.approx(expected, rel=1e-9)


def test_predicted_steps_follow_the_integrator():
    integrator = model.Integrator(0.5)
    vout = [0.0, 0.1, -0.15]
    vin = [0.0, -0.3, 0.2]
    bits = [0, 0, 1]
    predicted = model.predict_steps(integrator, vout, vin, bits)
    assert predicted == pytest.approx([0.0 + 0.5 * (-0.3 + 0.5), 0.1 + 0.5 * (0.2 - 0.5)])


# CHOPPER

def test_chopper_takes_the_flicker_out():
    # the density of test_noise_through_the_loop lies wholly above its white level, so a chopped OTA leaves kT/C alone
    data = corner_data(gain=1e6)
    data["ota1_noise"] = {"freq": [1.0, 1e7], "density": [1e-6, 1e-6], "white_nv": 1e-3,
                          "closed_bw_p1_hz": 1.0, "closed_bw_p2_hz": 1.0, "inband_uv": 44.7}
    corner = model.Corner(data)
    assert corner.noise["chopped"] is model.FIRST_CHOPPED
    corner.noise["chopped"] = True
    flicker = model.flicker_psd(corner.noise)
    assert flicker(np.array([1.0, 1e3])) == pytest.approx([0.0, 0.0])
    bits, bin_index = model.modulate(corner, 2 ** 19, seed=3)
    expected = 1e6 * model.ktc_sigma(model.CS1, 27) / math.sqrt(model.OSR)
    assert model.analyse(model.bipolar(bits), bin_index, flicker)["noise_uv"] == pytest.approx(expected, rel=0.06)


def test_clock_fit_finds_the_chop_term():
    # +40 uV in chop state +1 and -40 uV in state -1, beside the offsets of test_clock_fit
    data = corner_data(gain=1e6)
    previous = [-0.5] + CLOCK_DAC[:-1]
    state = [1.0, -1.0, 1.0, -1.0, 1.0, -1.0]
    after = [b + 0.5 * (v - d) + (30e-6 if p > 0 else -20e-6) + 40e-6 * c
             for v, d, b, p, c in zip(CLOCK_VIN, CLOCK_DAC, CLOCK_BEFORE, previous, state)]
    data["int1_clock"] = dict(clock_table(after), chop=state)
    first, second = model.Corner(data).integrators()
    assert first.chop == pytest.approx(40e-6, abs=1e-7)
    assert first.offsets == pytest.approx((-20e-6, 30e-6), abs=1e-6)
    assert second.chop == 0.0


def test_chop_states_must_alternate():
    data = corner_data()
    data["int1_clock"] = dict(data["int1_clock"], chop=[1.0] * 6)
    with pytest.raises(model.ModelDataError, match="chop states"):
        model.Corner(data).integrators()


def test_chop_term_alternates_in_the_loop():
    # a chop term alone moves v1 by +c and -c on alternate clocks, starting with state -1 at n = 0
    first = model.Integrator(0.5, chop=1e-3)
    trace = []
    model.run_loop(np.zeros(9), first, model.Integrator(0.5), trace=trace)
    ideal = []
    model.run_loop(np.zeros(9), model.Integrator(0.5), model.Integrator(0.5), trace=ideal)
    difference = np.array(trace) - np.array(ideal)
    assert difference[:4] == pytest.approx([-1e-3, 0.0, -1e-3, 0.0], abs=1e-12)
