import argparse
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from hibmon import blocks, model

LEVELS_DBFS = np.concatenate([np.arange(-90, -9, 5), [-8, -6, -4, -3, -2, -1, 0]])
SEEDS = tuple(range(1, 17))
SIZE = (6.0, 3.6)


def read_columns(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < columns:
        raise SystemExit(f"{path}: expected {columns} columns")
    return data.T


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


def spectrum_plot(corner, clocks, path):
    bits, bin_index = model.modulate(corner, clocks)
    record = model.bipolar(bits)
    figures = model.analyse(record, bin_index, model.flicker_psd(corner.noise))
    power = model.spectrum(record)
    freq = np.arange(len(power)) * model.FS / clocks
    full_scale = model.VREF ** 2 / 2

    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(freq[1:], 10 * np.log10(power[1:] / full_scale), linewidth=0.5)
    axes.axvline(model.BAND, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_title(f"model output, {corner.name}, {clocks} clocks, seed 1, SNDR {figures['sndr_db']:.1f} dB")
    axes.set_ylim(-190, 0)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, path)


def level_plot(corner, clocks, path):
    sndr = []
    for level in LEVELS_DBFS:
        sndr.append(model.seeded_sndr(corner, clocks, SEEDS, level_dbfs=level)["sndr_db"])

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(LEVELS_DBFS, sndr, marker="o", markersize=3)
    axes.axhline(80, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 2 kHz (dB)")
    axes.set_title(f"model, {corner.name}, {clocks} clocks, mean of {len(SEEDS)} seeds")
    axes.grid(True, linewidth=0.3)
    save(figure, path)
    return dict(zip(LEVELS_DBFS.tolist(), sndr))


def bode_plot(open_loop, loop_gain, corner_name, path):
    freq, gain, phase = read_columns(open_loop, 3)
    loop_freq, loop_db, loop_phase = read_columns(loop_gain, 3)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    top.semilogx(freq, gain, label="OTA open loop, integrator 1 load")
    top.semilogx(loop_freq, loop_db, label="integrator 1 loop gain, p2 at VCM")
    top.set_ylabel("gain (dB)")
    top.legend(fontsize=8)
    top.grid(True, which="both", linewidth=0.3)
    # the open-loop phase is taken from inn to out, so the inversion is removed
    bottom.semilogx(freq, np.unwrap(np.radians(phase + 180)) * 180 / np.pi)
    bottom.semilogx(loop_freq, loop_phase)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("phase (deg)")
    bottom.grid(True, which="both", linewidth=0.3)
    top.set_title(f"first OTA and integrator 1 loop, extracted, {corner_name}")
    save(figure, path)


def dc_plot(corners, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    for corner in corners:
        vout, vid, _ = corner.int1_dc
        top.plot(vout, 1e3 * vid, label=corner.name)
        gain = np.gradient(vout, vid)
        bottom.plot(vout, 20 * np.log10(np.abs(gain)), label=corner.name)
    top.set_ylabel("input held, vid (mV)")
    top.set_ylim(-5, 5)
    bottom.set_ylabel("incremental gain (dB)")
    bottom.set_xlabel("output about VCM (V)")
    bottom.set_ylim(0, 80)
    for axes in (top, bottom):
        axes.axvline(-0.68, color="grey", linestyle="--", linewidth=0.8)
        axes.axvline(0.68, color="grey", linestyle="--", linewidth=0.8)
        axes.grid(True, linewidth=0.3)
    top.legend(fontsize=8)
    top.set_title("first integrator's DC transfer, with its own switches")
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from the benches' output")
    parser.add_argument("--blocks", nargs="+", required=True, help="block data of every corner")
    parser.add_argument("--worst", required=True, help="corner of the spectrum and level plots")
    parser.add_argument("--open-loop", required=True, help="ota_open_loop.txt of ota_ac")
    parser.add_argument("--loop", required=True, help="loop_p2_mid.txt of int1_loop")
    parser.add_argument("--clocks", type=int, default=2 ** 17)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()

    corners = [model.Corner(blocks.load(path)) for path in args.blocks]
    worst = [corner for corner in corners if corner.name == args.worst]
    if not worst:
        raise SystemExit(f"no block data for {args.worst}")
    os.makedirs(args.out, exist_ok=True)
    spectrum_plot(worst[0], args.clocks, os.path.join(args.out, "spectrum.png"))
    levels = level_plot(worst[0], args.clocks, os.path.join(args.out, "sndr_level.png"))
    for level, value in levels.items():
        print(f"level {level} dBFS: sndr {value:.1f} dB")
    bode_plot(args.open_loop, args.loop, args.worst, os.path.join(args.out, "ota_loop.png"))
    dc_plot(corners, os.path.join(args.out, "ota_dc.png"))


if __name__ == "__main__":
    main()
