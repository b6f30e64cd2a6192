import pytest

from hibmon import count

PERIOD = 976.6e-9
VDD = 1.8


def first_order_bits(xin, clocks):
    state, bits = 0.0, []
    for _ in range(clocks):
        bit = state >= 0
        bits.append(bit)
        state += xin - (1 if bit else -1)
    return bits


def write_stream(path, bits, reset_clocks=3, p1_garbage=True, vdd=VDD):
    """Bit k is decided at rising edge k and held through the p2 that follows.

    With p1_garbage the latch output is inverted while CLK is high, so only a
    sample taken in p2 gives the true bit.
    """
    rows = ["time v(clk) v(rstb) v(dout) v(vdd)"]
    step = PERIOD / 20
    total = reset_clocks + len(bits) + 1
    for n in range(total * 20):
        t = n * step
        clock, phase = divmod(n, 20)
        clk = vdd if phase < 10 else 0.0
        rstb = vdd if n >= reset_clocks * 20 - 5 else 0.0
        k = clock - reset_clocks
        bit = bits[k] if 0 <= k < len(bits) else False
        level = bit
        if p1_garbage and phase < 10:
            level = not bit
        rows.append(f"{t:.6e} {clk:.4f} {rstb:.4f} {vdd if level else 0.0:.4f} {vdd:.4f}")
    path.write_text("\n".join(rows) + "\n")


def run(tmp_path, *args):
    return count.main(["--dir", str(tmp_path), *args])


def test_known_count(tmp_path, capsys):
    bits = first_order_bits(0.25, 256)
    assert sum(bits) == 160
    write_stream(tmp_path / "bits.txt", bits)
    assert run(tmp_path, "--xin", "0.25") == 0
    out = capsys.readouterr().out
    assert "ones = 160" in out
    assert "count_error = 0" in out


def test_sample_is_taken_in_p2(tmp_path):
    bits = first_order_bits(-0.5, 256)
    write_stream(tmp_path / "bits.txt", bits, p1_garbage=True)
    time, rows = count.read_waveform(tmp_path / "bits.txt")
    assert count.ones_count(time, rows) == sum(bits) == 64


def test_sign_of_input(tmp_path, capsys):
    write_stream(tmp_path / "bits.txt", first_order_bits(0.5, 256))
    run(tmp_path, "--xin", "-0.5")
    assert "count_error = 128" in capsys.readouterr().out


def test_bits_before_reset_release_are_ignored(tmp_path):
    bits = [True] * 256
    write_stream(tmp_path / "bits.txt", bits, reset_clocks=5)
    time, rows = count.read_waveform(tmp_path / "bits.txt")
    assert count.ones_count(time, rows) == 256


def test_zero_code(tmp_path, capsys):
    write_stream(tmp_path / "bits.txt", first_order_bits(0.0, 256))
    assert run(tmp_path, "--zero") == 0
    assert "zero_error_lsb = 0" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert run(tmp_path, "--xin", "0") == 2
    assert "cannot read" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path, capsys):
    write_stream(tmp_path / "bits.txt", first_order_bits(0.0, 256))
    lines = (tmp_path / "bits.txt").read_text().splitlines()
    lines[500] = "1.0e-6 0.9 nonsense 1.8 1.8"
    (tmp_path / "bits.txt").write_text("\n".join(lines) + "\n")
    assert run(tmp_path, "--xin", "0") == 2
    assert "not a number" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    (tmp_path / "bits.txt").write_text("time v(clk) v(dout)\n0 0 0\n")
    assert run(tmp_path, "--xin", "0") == 2
    assert "rstb" in capsys.readouterr().err


def test_short_record_fails(tmp_path, capsys):
    write_stream(tmp_path / "bits.txt", first_order_bits(0.0, 100))
    assert run(tmp_path, "--xin", "0") == 2
    assert "whole clocks" in capsys.readouterr().err


def test_analysis_time_needs_the_log(tmp_path, capsys):
    write_stream(tmp_path / "bits.txt", first_order_bits(0.0, 256))
    assert run(tmp_path, "--xin", "0", "--analysis-time") == 2
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 61.5\n")
    assert run(tmp_path, "--xin", "0", "--analysis-time") == 0
    assert "analysis_s = 61.5" in capsys.readouterr().out


def test_first_bits_keep_their_order(tmp_path, capsys):
    bits = [True, False, False, False, False, False, True, True] + [False] * 248
    write_stream(tmp_path / "bits.txt", bits)
    assert run(tmp_path, "--xin", "0") == 0
    out = capsys.readouterr().out
    assert "first eight bits: 10000011" in out
    assert "first_bits = 131" in out
    reversed_bits = bits[7::-1] + bits[8:]
    write_stream(tmp_path / "bits.txt", reversed_bits)
    run(tmp_path, "--xin", "0")
    assert "first_bits = 193" in capsys.readouterr().out


def test_first_bits_need_eight():
    with pytest.raises(count.WaveformError):
        count.first_bits([1, 0, 1])
