import math

import numpy as np

# LOOP CONSTANTS
FS = 1.024e6
OSR = 256
BAND = FS / (2 * OSR)
VREF = 0.5
BOLTZMANN = 1.380649e-23

CS1, CI1 = 1e-12, 2e-12
CS2, CI2 = 250e-15, 500e-15

# FFT RECORD
SIGNAL_DBFS = -6.0
SIGNAL_HZ = 1e3
KAISER_BETA = 20.0
LOBE_BINS = 8
DC_BINS = 2


class ModelDataError(Exception):
    pass


def _checked_pair(data, name, x_key, y_key):
    try:
        block = data[name]
        x = np.asarray(block[x_key], dtype=float)
        y = np.asarray(block[y_key], dtype=float)
    except KeyError as error:
        raise ModelDataError(f"block data has no {name}.{error.args[0]}" if error.args[0] != name
                             else f"block data has no {name}")
    except (TypeError, ValueError):
        raise ModelDataError(f"{name}: {x_key} and {y_key} must be lists of numbers")
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise ModelDataError(f"{name}: {x_key} and {y_key} must be equal lists of two or more numbers")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelDataError(f"{name}: value not finite")
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ModelDataError(f"{name}: {x_key} repeats a value")
    return x, y


def _checked_number(data, name):
    try:
        value = float(data[name])
    except KeyError:
        raise ModelDataError(f"block data has no {name}")
    except (TypeError, ValueError):
        raise ModelDataError(f"{name} is not a number")
    if not math.isfinite(value):
        raise ModelDataError(f"{name} is not finite")
    return value


class Table:
    """Linear interpolation on a uniform grid, clamped at both ends, for the per-clock loop."""

    def __init__(self, x, y, points=4001):
        self.start = float(x[0])
        self.step = (float(x[-1]) - self.start) / (points - 1)
        grid = self.start + self.step * np.arange(points)
        self.values = np.interp(grid, x, y).tolist()
        self.last = points - 1

    def __call__(self, x):
        position = (x - self.start) / self.step
        if position <= 0:
            return self.values[0]
        if position >= self.last:
            return self.values[-1]
        index = int(position)
        fraction = position - index
        low = self.values[index]
        return low + fraction * (self.values[index + 1] - low)


class Integrator:
    """Delaying SC integrator: charge balance at the virtual ground with the OTA's DC curve.

    q is the voltage across the integrating capacitor, vout the OTA output, both about VCM.
    The OTA holds vid(vout) = v(inp) - v(inn) across its inputs, so the virtual ground sits at -vid.
    """

    def __init__(self, ratio, vout=None, vid=None, step=None, residual=None):
        self.ratio = ratio
        if vout is None:
            vout = np.array([-2.0, 2.0])
            vid = np.zeros(2)
        self.vid = Table(vout, vid)

        # p2 balance: vout + (1 + ratio) vid(vout) = q_before + ratio (vin - vdac) + (1 + ratio) vn
        balance = vout + (1 + ratio) * vid
        if np.any(np.diff(balance) <= 0):
            raise ModelDataError("OTA curve folds: vout + (1 + Cs/Ci) vid is not increasing")
        self.solve = Table(balance, vout)

        # reset: the integrating capacitor is shorted, vout = -vid(vout)
        self.reset_vout = float(np.interp(0.0, vout + vid, vout))

        if step is None:
            self.residual = None
        else:
            self.residual = Table(step, residual)

    def reset(self):
        return 0.0, self.reset_vout

    def transfer(self, q, vout, vin, vdac, noise=0.0):
        target = self.solve(q + self.ratio * (vin - vdac) + (1 + self.ratio) * noise)
        target_q = target + self.vid(target) - noise
        kept = 1.0
        if self.residual is not None:
            kept -= self.residual(target - vout)
        return q + kept * (target_q - q), vout + kept * (target - vout)


class Corner:
    """One corner's block figures, as read from the block simulations."""

    def __init__(self, data):
        self.name = str(data.get("corner", "?"))
        self.temp = _checked_number(data, "temp")
        self.vdd = _checked_number(data, "vdd")
        self.ota1_dc = _checked_pair(data, "ota1_dc", "vout", "vid")
        self.ota2_dc = _checked_pair(data, "ota2_dc", "vout", "vid")
        self.int1_settle = _checked_pair(data, "int1_settle", "step", "residual")
        self.int2_settle = _checked_pair(data, "int2_settle", "step", "residual")
        self.comparator_offset = _checked_number(data, "comparator_offset_v")
        self.kickback = _checked_number(data, "kickback_v")
        self.noise = None
        if "ota1_noise" in data:
            freq, density = _checked_pair(data, "ota1_noise", "freq", "density")
            block = data["ota1_noise"]
            self.noise = {
                "freq": freq,
                "density": density,
                "white": 1e-9 * _checked_number(block, "white_nv"),
                "closed_bw": _checked_number(block, "closed_bw_hz"),
            }
            if np.any(freq <= 0) or np.any(density <= 0):
                raise ModelDataError("ota1_noise: frequencies and densities must be positive")

    def integrators(self):
        first = Integrator(CS1 / CI1, *self.ota1_dc, *self.int1_settle)
        second = Integrator(CS2 / CI2, *self.ota2_dc, *self.int2_settle)
        return first, second


# NOISE SEQUENCES

def shaped_noise(clocks, psd, rng):
    """Gaussian sequence at FS whose one-sided density is psd(f) in V^2/Hz."""
    spectrum = np.fft.rfft(rng.standard_normal(clocks))
    freq = np.fft.rfftfreq(clocks, 1 / FS)
    freq[0] = freq[1]
    # unit white noise at FS has a one-sided density of 2 / FS
    spectrum *= np.sqrt(psd(freq) * FS / 2)
    return np.fft.irfft(spectrum, clocks)


def ota_noise_psd(noise):
    """The first OTA's input noise as the loop samples it at the end of p2.

    Below FS/2 the .noise density is taken as it is. The white part over the closed p2 bandwidth folds,
    (pi/2) fc S^2 in all, and is spread evenly over 0 to FS/2.
    """
    log_freq = np.log(noise["freq"])
    log_density = np.log(noise["density"])
    folded = math.pi / 2 * noise["closed_bw"] * noise["white"] ** 2 / (FS / 2)

    def psd(freq):
        density = np.exp(np.interp(np.log(freq), log_freq, log_density))
        return density ** 2 + folded

    return psd


def ktc_sigma(capacitance, temp_c):
    """Both phases of a sampling capacitor, 2kT/C per sample."""
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / capacitance)


# LOOP

def run_loop(vin, first, second, comparator_offset=0.0, kickback=0.0, ota_noise=None, second_noise=None):
    """Bits of the loop from the forced reset state, one per clock after RSTB rises.

    vin[0] is sampled in the p1 before the release, whose p2 still has the DAC bit forced low.
    vin[n] for n >= 1 is sampled in the p1 of clock n, whose rising edge decides bit n - 1.
    ota_noise enters at the first virtual ground, second_noise at the second integrator's input.
    """
    clocks = len(vin) - 1
    vin = np.asarray(vin, dtype=float).tolist()
    zeros = [0.0] * len(vin)
    ota_noise = zeros if ota_noise is None else np.asarray(ota_noise, dtype=float).tolist()
    second_noise = zeros if second_noise is None else np.asarray(second_noise, dtype=float).tolist()
    q1, v1 = first.reset()
    q2, v2 = second.reset()
    bits = bytearray(clocks)

    for n in range(clocks + 1):
        if n == 0:
            bit = 0
        else:
            bit = 1 if v2 > comparator_offset else 0
            bits[n - 1] = bit
            q2 += kickback if bit else -kickback
        vdac = VREF if bit else -VREF

        # both integrators in p2, the second from v1 as it held through p1
        held_v1 = v1
        q1, v1 = first.transfer(q1, v1, vin[n], vdac, ota_noise[n])
        q2, v2 = second.transfer(q2, v2, held_v1 + second_noise[n], vdac)

    return np.frombuffer(bytes(bits), dtype=np.uint8).astype(int)


def ideal_bits(xin, clocks=256):
    """Counted bits of the ideal loop from reset at a DC input of xin Vref."""
    first, second = Integrator(CS1 / CI1), Integrator(CS2 / CI2)
    bits = run_loop(np.full(clocks + 1, xin * VREF), first, second)
    return [int(bit) for bit in bits]


def dc_count(corner, xin, clocks=256):
    """Ones count from reset at a DC input, with the corner's blocks and the noise off."""
    first, second = corner.integrators()
    bits = run_loop(np.full(clocks + 1, xin * VREF), first, second,
                    corner.comparator_offset, corner.kickback)
    return int(bits.sum())


def gain_words(corner):
    """Expected test-mode words of the +3/4 and -3/4 Vref windows."""
    return {"word_pos": dc_count(corner, 0.75), "word_neg": dc_count(corner, -0.75)}


def signal_bin(clocks, freq=SIGNAL_HZ):
    """An odd bin near freq, so that the record holds a whole, coprime number of periods."""
    target = int(round(freq * clocks / FS))
    return target if target % 2 else target - 1


def sine_input(clocks, level_dbfs=SIGNAL_DBFS, bin_index=None):
    if bin_index is None:
        bin_index = signal_bin(clocks)
    amplitude = VREF * 10 ** (level_dbfs / 20)
    n = np.arange(clocks + 1)
    # sample n = 0 precedes the first counted bit, so the counted record starts at n = 1
    return amplitude * np.sin(2 * np.pi * bin_index * (n - 1) / clocks), bin_index


def modulate(corner, clocks, level_dbfs=SIGNAL_DBFS, seed=1, noise=True, ideal=False):
    """Bit stream of a sine at one corner. Returns (bits, signal bin)."""
    vin, bin_index = sine_input(clocks, level_dbfs)
    if ideal:
        first, second = Integrator(CS1 / CI1), Integrator(CS2 / CI2)
        return run_loop(vin, first, second), bin_index

    first, second = corner.integrators()
    ota_noise = second_noise = None
    if noise:
        rng = np.random.default_rng(seed)
        # kT/C is a charge sampled with the input, the OTA noise sits at the virtual ground
        vin = vin + ktc_sigma(CS1, corner.temp) * rng.standard_normal(clocks + 1)
        second_noise = ktc_sigma(CS2, corner.temp) * rng.standard_normal(clocks + 1)
        if corner.noise is not None:
            ota_noise = shaped_noise(clocks + 1, ota_noise_psd(corner.noise), rng)
    bits = run_loop(vin, first, second, corner.comparator_offset, corner.kickback, ota_noise, second_noise)
    return bits, bin_index


# SPECTRUM

def window(clocks):
    return np.kaiser(clocks, KAISER_BETA)


def band_bins(clocks):
    return int(BAND * clocks / FS)


def spectrum(samples):
    """One-sided power spectrum of the windowed record, in V^2 per bin of a sine's rms."""
    samples = np.asarray(samples, dtype=float)
    weights = window(len(samples))
    # the weighted mean leaves no DC in the windowed record
    values = np.fft.rfft((samples - np.sum(samples * weights) / np.sum(weights)) * weights)
    return 2 * np.abs(values) ** 2 / np.sum(weights ** 2) / len(samples)


def analyse(samples, bin_index):
    """Signal, in-band noise and in-band harmonics of a record, all as powers in V^2.

    The bins under DC, the signal and its harmonics take the mean noise of the bins on either side.
    """
    power = spectrum(samples)
    top = band_bins(len(samples))
    bins = np.arange(len(power))

    def lobe(centre):
        return (bins >= centre - LOBE_BINS) & (bins <= centre + LOBE_BINS)

    signal_mask = lobe(bin_index)
    harmonic_mask = np.zeros(len(power), dtype=bool)
    order = 2
    while order * bin_index <= top:
        harmonic_mask |= lobe(order * bin_index)
        order += 1
    excluded = signal_mask | harmonic_mask | (bins < DC_BINS)
    noise_mask = (bins <= top) & ~excluded

    def neighbours(mask):
        near = np.convolve(mask, np.ones(2 * LOBE_BINS + 1), mode="same") > 0
        return power[near & noise_mask].mean()

    noise_fill = power.copy()
    for mask in (signal_mask, harmonic_mask & (bins <= top), bins < DC_BINS):
        if mask.any():
            noise_fill[mask] = neighbours(mask)
    noise = noise_fill[: top + 1].sum()
    harmonics = harmonic_mask & (bins <= top)
    distortion = max(power[harmonics].sum() - noise_fill[harmonics].sum(), 0.0)
    signal = power[signal_mask].sum()
    return {
        "signal": signal,
        "noise": noise,
        "distortion": distortion,
        "sndr_db": 10 * np.log10(signal / (noise + distortion)),
        "snr_db": 10 * np.log10(signal / noise),
        "noise_uv": 1e6 * math.sqrt(noise),
        "distortion_uv": 1e6 * math.sqrt(distortion),
        "signal_mv": 1e3 * math.sqrt(signal),
    }


def window_leakage(samples):
    """In-band power that the window's sidelobes let through from the shaped noise above the band, in V^2.

    The main lobe's spread across the band edge is left out, because it moves noise both ways.
    """
    samples = np.asarray(samples, dtype=float)
    values = np.fft.rfft(samples - samples.mean())
    top = band_bins(len(samples))
    values[: top + LOBE_BINS + 1] = 0
    outside = np.fft.irfft(values, len(samples))
    return spectrum(outside)[: top + 1].sum()


def bipolar(bits):
    return VREF * (2 * np.asarray(bits, dtype=float) - 1)
