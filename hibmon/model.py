import math

import numpy as np

# LOOP CONSTANTS
FS = 1.024e6
PERIOD = 1 / FS
OSR = 256
BAND = FS / (2 * OSR)
VREF = 0.5
BOLTZMANN = 1.380649e-23

CS1, CI1 = 2e-12, 4e-12
FIRST_CHOPPED = True  # the first OTA's pair and mirror swap at FS/2, which takes their flicker out of the band
CS2, CI2 = 250e-15, 500e-15

# FFT RECORD
SIGNAL_DBFS = -6.0
SIGNAL_HZ = 1e3
KAISER_BETA = 20.0
LOBE_BINS = 8
DC_BINS = 2
LOW_EDGE = 1.0  # the band's lower edge, Hz
CLOCK_KEYS = ("drive", "before", "after", "dac", "previous")
CHOP_KEY = "chop"  # +1 or -1, the chop state of each measured clock


class ModelDataError(Exception):
    pass


def _checked_curve(data, name, keys):
    """Equal lists of numbers under data[name], sorted by the first."""
    try:
        block = data[name]
        arrays = [np.asarray(block[key], dtype=float) for key in keys]
    except KeyError as error:
        raise ModelDataError(f"block data has no {name}.{error.args[0]}" if error.args[0] != name
                             else f"block data has no {name}")
    except (TypeError, ValueError):
        raise ModelDataError(f"{name}: {' and '.join(keys)} must be lists of numbers")
    x = arrays[0]
    if x.ndim != 1 or any(array.shape != x.shape for array in arrays) or len(x) < 2:
        raise ModelDataError(f"{name}: {' and '.join(keys)} must be equal lists of two or more numbers")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ModelDataError(f"{name}: value not finite")
    order = np.argsort(x, kind="stable")
    arrays = [array[order] for array in arrays]
    if np.any(np.diff(arrays[0]) <= 0):
        raise ModelDataError(f"{name}: {keys[0]} repeats a value")
    return tuple(arrays)


def _checked_pair(data, name, x_key, y_key):
    return _checked_curve(data, name, (x_key, y_key))


def _checked_clock(data, name):
    """A clock table, with its chop states where the bench recorded them."""
    keys = CLOCK_KEYS + ((CHOP_KEY,) if isinstance(data.get(name), dict) and CHOP_KEY in data[name] else ())
    return _checked_curve(data, name, keys)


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
    """Delaying SC integrator: charge balance at the virtual ground with the integrator's DC curve.

    q is the voltage across the integrating capacitor, vout the OTA output, both about VCM.
    The OTA holds vid(vout) = v(inp) - v(inn) across its inputs, so the virtual ground sits at
    vg = -vid(vout) plus the OTA's input noise at that instant. Per clock the charge into Ci is

        Cs (vin - vdac) + (Cs + Cvg) vg(end of p2) - Cvg vg(end of p1)

    where Cvg is the rest of the virtual ground's capacitance (parasitic = Cvg / Cs). The switches leak
    leak(vout) into vg, which takes leak T / Ci from q over a clock at the output held through it.
    gains scale Cs/Ci for the input and for the DAC level as the drawn integrator transfers them, and
    offsets are the charge its switches inject each clock, as a voltage on Ci, after a p2 at VREFN and
    after one at VREFP: the top-plate switch opens while the bottom plates still hold that reference.
    chop is the charge, as a voltage on Ci, that a clock adds in chop state +1 and takes in state -1: the
    chopper's residual offset and the charge that its switches inject.
    """

    def __init__(self, ratio, vout=None, vid=None, leak=None, step=None, residual=None,
                 parasitic=0.0, capacitance=None, gains=(1.0, 1.0), offsets=(0.0, 0.0), chop=0.0):
        self.ratio = ratio
        self.chop = chop
        self.parasitic = parasitic
        self.input_ratio = ratio * gains[0]
        self.dac_ratio = ratio * gains[1]
        self.offsets = offsets
        if vout is None:
            vout = np.array([-2.0, 2.0])
            vid = np.zeros(2)
        self.vid = Table(vout, vid)
        if leak is None or capacitance is None:
            self.drop = None
        else:
            self.drop = Table(vout, np.asarray(leak, dtype=float) * PERIOD / capacitance)

        # p2 balance: vout + k vid(vout) = q_held + ratio (vin - vdac) + k vn2 - ratio parasitic vg1
        self.gain = 1 + ratio * (1 + parasitic)
        balance = vout + self.gain * vid
        if np.any(np.diff(balance) <= 0):
            raise ModelDataError("OTA curve folds: vout + (1 + Cs/Ci (1 + Cvg/Cs)) vid is not increasing")
        self.solve = Table(balance, vout)

        # reset: the integrating capacitor is shorted, vout = -vid(vout)
        self.reset_vout = float(np.interp(0.0, vout + vid, vout))

        if step is None:
            self.residual = None
        else:
            self.residual = Table(step, residual)

    def reset(self):
        return 0.0, self.reset_vout

    def held(self, vout):
        """q of a settled, noiseless integrator whose output sits at vout."""
        return vout + self.vid(vout)

    def transfer(self, q, vout, vin, vdac, noise_p1=0.0, noise_p2=0.0, previous=-VREF, state=0.0):
        """One clock: hold in p1 with vout, then the p2 transfer. Returns q and vout at the end of p2.

        previous is the DAC level of the clock before, whose p2 ended this clock's hold, and state the
        clock's chop state.
        """
        if self.drop is not None:
            q -= self.drop(vout)
        q += self.offsets[1] if previous > 0 else self.offsets[0]
        q += self.chop * state
        vg_p1 = noise_p1 - self.vid(vout)
        target = self.solve(q + self.input_ratio * vin - self.dac_ratio * vdac + self.gain * noise_p2
                            - self.ratio * self.parasitic * vg_p1)
        target_q = target + self.vid(target) - noise_p2
        kept = 1.0
        if self.residual is not None:
            kept -= self.residual(target - vout)
        return q + kept * (target_q - q), vout + kept * (target - vout)


def fit_clock(integrator, clock):
    """Input and DAC gains, offsets and the chop term that bring the integrator's settled clocks onto the measured ones.

    clock holds, for each measured clock, drive = vin - vdac, the settled output before and after, the
    clock's DAC level, the one before it and, where the bench ran a chopper, the clock's chop state. The
    difference between the measured output and the integrator's own is fitted by least squares as
    (input gain - 1) ratio vin - (DAC gain - 1) ratio vdac plus one offset after each DAC level, plus the
    chop term times the chop state. Returns the gains, the offsets and the chop term.
    """
    drive, before, after, dac, previous = (np.asarray(values, dtype=float) for values in clock[:5])
    vin = drive + dac
    high = previous > 0
    if len(drive) < 5 or np.ptp(vin) <= 0 or np.ptp(dac) <= 0 or high.all() or not high.any():
        raise ModelDataError("the clock table needs five or more clocks with both DAC levels, after both levels")
    error = []
    for v, d, b, a in zip(vin, dac, before, after):
        _, predicted = integrator.transfer(integrator.held(b), b, v, d)
        error.append(a - predicted)
    columns = [integrator.ratio * vin, -integrator.ratio * dac, ~high, high]
    if len(clock) > 5:
        state = np.asarray(clock[5], dtype=float)
        if len(drive) < 6 or not np.all(np.abs(state) == 1) or abs(state.sum()) == len(state):
            raise ModelDataError("the chop states must be +1 or -1, both present, over six or more clocks")
        columns.append(state)
    design = np.column_stack(columns).astype(float)
    solution, *_ = np.linalg.lstsq(design, np.asarray(error), rcond=None)
    input_slope, dac_slope, low_offset, high_offset = solution[:4]
    chop = solution[4] if len(solution) > 4 else 0.0
    return (1 + input_slope, 1 + dac_slope), (low_offset, high_offset), chop


def calibrated(ratio, dc, settle, clock, parasitic=0.0, capacitance=None):
    """An integrator whose gains, offsets and chop term per clock follow the measured whole clocks."""
    vout, vid, leak = dc
    plain = Integrator(ratio, vout, vid, leak, parasitic=parasitic, capacitance=capacitance)
    gains, offsets, chop = fit_clock(plain, clock)
    return Integrator(ratio, vout, vid, leak, *settle, parasitic=parasitic, capacitance=capacitance,
                      gains=gains, offsets=offsets, chop=chop)


def first_integrator(dc, settle, clock, cvg):
    return calibrated(CS1 / CI1, dc, settle, clock, parasitic=cvg / CS1, capacitance=CI1)


def first_from_data(data):
    """The first integrator alone from block data that holds its DC curve, settling, clocks and Cvg."""
    cvg = _checked_number(data, "cvg1_f")
    if not 0 <= cvg < 1e-11:
        raise ModelDataError(f"cvg1_f of {cvg} F is no capacitance of the virtual ground")
    return first_integrator(_checked_curve(data, "int1_dc", ("vout", "vid", "leak")),
                            _checked_pair(data, "int1_settle", "step", "residual"),
                            _checked_clock(data, "int1_clock"), cvg)


class Corner:
    """One corner's block figures, as read from the block simulations."""

    def __init__(self, data):
        self.name = str(data.get("corner", "?"))
        self.temp = _checked_number(data, "temp")
        self.vdd = _checked_number(data, "vdd")
        self.int1_dc = _checked_curve(data, "int1_dc", ("vout", "vid", "leak"))
        self.int2_dc = _checked_curve(data, "int2_dc", ("vout", "vid", "leak"))
        self.int1_settle = _checked_pair(data, "int1_settle", "step", "residual")
        self.int2_settle = _checked_pair(data, "int2_settle", "step", "residual")
        self.int1_clock = _checked_clock(data, "int1_clock")
        self.int2_clock = _checked_clock(data, "int2_clock")
        self.cvg1 = _checked_number(data, "cvg1_f")
        if not 0 <= self.cvg1 < 1e-11:
            raise ModelDataError(f"cvg1_f of {self.cvg1} F is no capacitance of the virtual ground")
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
                "closed_bw_p1": _checked_number(block, "closed_bw_p1_hz"),
                "closed_bw_p2": _checked_number(block, "closed_bw_p2_hz"),
                "chopped": FIRST_CHOPPED,
            }
            if np.any(freq <= 0) or np.any(density <= 0):
                raise ModelDataError("ota1_noise: frequencies and densities must be positive")
            if self.noise["white"] <= 0 or self.noise["closed_bw_p1"] <= 0 or self.noise["closed_bw_p2"] <= 0:
                raise ModelDataError("ota1_noise: white density and bandwidths must be positive")

    def integrators(self):
        first = first_integrator(self.int1_dc, self.int1_settle, self.int1_clock, self.cvg1)
        second = calibrated(CS2 / CI2, self.int2_dc, self.int2_settle, self.int2_clock, capacitance=CI2)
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


def flicker_psd(noise):
    """The first OTA's input noise density above its white level, V^2/Hz.

    Below FS/2 the loop sees this part alike at the ends of both phases, so one sequence serves both.
    A chopped OTA's bench runs in one chop state, and its flicker lies about FS/2 in the loop, so none is kept.
    """
    log_freq = np.log(noise["freq"])
    log_density = np.log(noise["density"])
    white = noise["white"]

    def psd(freq):
        if noise.get("chopped"):
            return np.zeros(np.shape(freq))
        density = np.exp(np.interp(np.log(freq), log_freq, log_density))
        return np.maximum(density ** 2 - white ** 2, 0.0)

    return psd


def white_sigma(noise, phase):
    """The OTA's white noise sampled at the end of one phase: (pi/2) fc S^2 over its closed-loop bandwidth."""
    return noise["white"] * math.sqrt(math.pi / 2 * noise[f"closed_bw_{phase}"])


def ota_noise(noise, clocks, rng):
    """Input noise of the first OTA at the ends of p1 and p2, as two sequences of clocks samples."""
    flicker = shaped_noise(clocks, flicker_psd(noise), rng)
    return (flicker + white_sigma(noise, "p1") * rng.standard_normal(clocks),
            flicker + white_sigma(noise, "p2") * rng.standard_normal(clocks))


def ktc_sigma(capacitance, temp_c):
    """Both phases of a sampling capacitor, 2kT/C per sample."""
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / capacitance)


# LOOP

def run_loop(vin, first, second, comparator_offset=0.0, kickback=0.0, noise_p1=None, noise_p2=None,
             second_noise=None, trace=None):
    """Bits of the loop from the forced reset state, one per clock after RSTB rises.

    vin[0] is sampled in the p1 before the release, whose p2 still has the DAC bit forced low.
    vin[n] for n >= 1 is sampled in the p1 of clock n, whose rising edge decides bit n - 1.
    The comparator decides 1 only if v2 lies above its offset, so a tie decides 0.
    noise_p1 and noise_p2 are the first OTA's input noise at the ends of the phases, second_noise
    enters at the second integrator's input. trace, a list, receives v1 at the end of every p2.
    """
    clocks = len(vin) - 1
    vin = np.asarray(vin, dtype=float).tolist()
    zeros = [0.0] * len(vin)
    noise_p1 = zeros if noise_p1 is None else np.asarray(noise_p1, dtype=float).tolist()
    noise_p2 = zeros if noise_p2 is None else np.asarray(noise_p2, dtype=float).tolist()
    second_noise = zeros if second_noise is None else np.asarray(second_noise, dtype=float).tolist()
    q1, v1 = first.reset()
    q2, v2 = second.reset()
    bits = bytearray(clocks)
    previous = -VREF  # the reset clocks have the forced bit
    state = 1.0  # the settling benches number the clock of n = 0 as 1, and record chop state +1 on even clocks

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
        state = -state
        q1, v1 = first.transfer(q1, v1, vin[n], vdac, noise_p1[n], noise_p2[n], previous, state)
        q2, v2 = second.transfer(q2, v2, held_v1 + second_noise[n], vdac, previous=previous, state=state)
        previous = vdac
        if trace is not None:
            trace.append(v1)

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
    noise_p1 = noise_p2 = second_noise = None
    if noise:
        rng = np.random.default_rng(seed)
        # kT/C is a charge sampled with the input, the OTA noise sits at the virtual ground
        vin = vin + ktc_sigma(CS1, corner.temp) * rng.standard_normal(clocks + 1)
        second_noise = ktc_sigma(CS2, corner.temp) * rng.standard_normal(clocks + 1)
        if corner.noise is not None:
            noise_p1, noise_p2 = ota_noise(corner.noise, clocks + 1, rng)
    bits = run_loop(vin, first, second, corner.comparator_offset, corner.kickback, noise_p1, noise_p2, second_noise)
    return bits, bin_index


def predict_steps(first, vout, vin, bits):
    """The first integrator's output at the end of each p2 after the first, each from the one before.

    vout[n] is the transistors' v1 at the end of the p2 of clock n, vin[n] and bits[n] the input and DAC
    bit of that clock. Each prediction starts from a settled, noiseless state at vout[n - 1].
    """
    predicted = []
    for n in range(1, len(vout)):
        vdac = VREF if bits[n] else -VREF
        previous = VREF if bits[n - 1] else -VREF
        _, value = first.transfer(first.held(vout[n - 1]), vout[n - 1], vin[n], vdac, previous=previous)
        predicted.append(value)
    return np.array(predicted)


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


def band_floor(flicker, bottom, top, points=200):
    """Power of a density between two frequencies, by trapezoids on a log grid, in V^2."""
    freq = np.geomspace(bottom, top, points)
    density = flicker(freq)
    return float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(freq)))


def analyse(samples, bin_index, flicker=None):
    """Signal, in-band noise and in-band harmonics of a record, all as powers in V^2.

    The bins under the signal and its harmonics take the mean noise of the bins on either side. The
    bins below DC_BINS hold the window's spread of DC and are not read: the band from LOW_EDGE to the
    upper edge of the last of them takes the mean density of the DC_BINS to DC_BINS + LOBE_BINS - 1,
    less the first OTA's flicker density there, plus that flicker (input-referred, V^2/Hz) integrated
    over the span from its .noise density.
    """
    power = spectrum(samples)
    top = band_bins(len(samples))
    bins = np.arange(len(power))
    step = FS / len(samples)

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
        return near & noise_mask

    noise_fill = power.copy()
    for mask in (signal_mask, harmonic_mask & (bins <= top)):
        if mask.any():
            noise_fill[mask] = power[neighbours(mask)].mean()
    noise_fill[bins < DC_BINS] = 0.0

    near = neighbours(bins < DC_BINS)
    edge = (DC_BINS - 0.5) * step
    if edge <= LOW_EDGE:
        raise ValueError(f"a record of {len(samples)} clocks reads the band below {LOW_EDGE} Hz")
    if flicker is None:
        low = power[near].mean() * (edge - LOW_EDGE) / step
    else:
        rest = max(float(np.mean(power[near] - flicker(bins[near] * step) * step)), 0.0)
        low = rest * (edge - LOW_EDGE) / step + band_floor(flicker, LOW_EDGE, edge)

    noise = noise_fill[: top + 1].sum() + low
    harmonics = harmonic_mask & (bins <= top)
    distortion = max(power[harmonics].sum() - noise_fill[harmonics].sum(), 0.0)
    signal = power[signal_mask].sum()
    return {
        "signal": signal,
        "noise": noise,
        "low_noise": low,
        "distortion": distortion,
        "sndr_db": 10 * np.log10(signal / (noise + distortion)),
        "snr_db": 10 * np.log10(signal / noise),
        "noise_uv": 1e6 * math.sqrt(noise),
        "distortion_uv": 1e6 * math.sqrt(distortion),
        "signal_mv": 1e3 * math.sqrt(signal),
    }


def seeded_sndr(corner, clocks, seeds, level_dbfs=SIGNAL_DBFS):
    """SNDR on the mean powers of one record for each seed, with each seed's own figures."""
    flicker = flicker_psd(corner.noise) if corner.noise is not None else None
    runs = []
    for seed in seeds:
        bits, bin_index = modulate(corner, clocks, level_dbfs, seed=seed)
        figures = analyse(bipolar(bits), bin_index, flicker)
        figures["seed"] = seed
        runs.append(figures)
    signal = float(np.mean([run["signal"] for run in runs]))
    noise = float(np.mean([run["noise"] for run in runs]))
    distortion = float(np.mean([run["distortion"] for run in runs]))
    return {
        "sndr_db": 10 * math.log10(signal / (noise + distortion)),
        "snr_db": 10 * math.log10(signal / noise),
        "noise_uv": 1e6 * math.sqrt(noise),
        "distortion_uv": 1e6 * math.sqrt(distortion),
        "signal_mv": 1e3 * math.sqrt(signal),
        "runs": runs,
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
