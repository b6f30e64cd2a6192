import importlib.util
import pathlib
import re
import subprocess

import pytest

from hibmon import count, testmode

CASES = pathlib.Path(__file__).parent / "cases" / "testmode"
LOG = "Total analysis time (seconds) = 512.25\n"


def load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


generator = load_generator()


def run_folder(tmp_path, text, log=LOG):
    (tmp_path / testmode.RECORD).write_text(text)
    (tmp_path / testmode.LOG).write_text(log)
    return tmp_path


def post(folder, *args):
    return testmode.main(["--dir", str(folder), *args])


def replace_column(text, column, value, after):
    """Sets one column to value in every row later than after (seconds)."""
    lines = text.splitlines()
    names = next(line for line in lines if not line.startswith("#")).split()
    index = names.index(f"v({column})")
    out = []
    for line in lines:
        fields = line.split()
        if not line.startswith("#") and fields[0] != "time" and float(fields[0]) > after:
            fields[index] = value
            line = " ".join(fields)
        out.append(line)
    return "\n".join(out) + "\n"


# COMMITTED CASES
def test_cases_are_current():
    for name, text in generator.cases().items():
        assert (CASES / name).read_text() == text, f"rerun {CASES / 'make_cases.py'}"


def test_zero_record(tmp_path, capsys):
    folder = run_folder(tmp_path, (CASES / "zero.txt").read_text())
    assert post(folder, "--zero") == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "word = 132",
        "zero_error_lsb = 4",
        "latch_ones = 132",
        "word_latch_diff = 0",
        "analysis_s = 512.25",
    ]


def test_garbled_record_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, (CASES / "garbled.txt").read_text())
    assert post(folder, "--zero") == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "7 fields, header has 17" in captured.err


# GAIN CODE
def test_gain_record(tmp_path, capsys):
    folder = run_folder(tmp_path, generator.record(1, [0.75, -0.75]))
    assert post(folder, "--gain") == 0
    out = capsys.readouterr().out
    for line in ("word_pos = 224", "word_neg = 32", "latch_ones_pos = 224", "latch_ones_neg = 32"):
        assert line in out


def test_gain_needs_both_windows(tmp_path, capsys):
    text = generator.record(1, [0.75, -0.75])
    lines = text.splitlines()
    folder = run_folder(tmp_path, "\n".join(lines[: 3 * len(lines) // 4]) + "\n")
    assert post(folder, "--gain") == 2
    assert "only one gain window" in capsys.readouterr().err


def test_code_must_match_sel(tmp_path, capsys):
    folder = run_folder(tmp_path, (CASES / "zero.txt").read_text())
    assert post(folder, "--gain") == 2
    assert "SEL is low" in capsys.readouterr().err


# WORD AGAINST LATCH
def test_word_differs_from_latch(tmp_path, capsys):
    folder = run_folder(tmp_path, generator.record(0, [generator.ZERO_INPUT], word_offset=1))
    assert post(folder, "--zero") == 0
    out = capsys.readouterr().out
    assert "word = 133" in out
    assert "latch_ones = 132" in out
    assert "word_latch_diff = 1" in out


def test_undefined_word_bit_fails(tmp_path, capsys):
    text = replace_column((CASES / "zero.txt").read_text(), "word3", "0.9", 250e-6)
    folder = run_folder(tmp_path, text)
    assert post(folder, "--zero") == 2
    assert "word3 is 0.900 V" in capsys.readouterr().err


def test_done_must_rise(tmp_path, capsys):
    text = replace_column((CASES / "zero.txt").read_text(), "done", "0", 0)
    folder = run_folder(tmp_path, text)
    assert post(folder, "--zero") == 2
    assert "DONE rose 0 times" in capsys.readouterr().err


def test_window_length_is_checked(tmp_path, capsys):
    # RSTB released one clock late leaves 255 counted clocks before the write.
    text = replace_column((CASES / "zero.txt").read_text(), "rstb", "0", 4.9e-6)
    text = replace_column(text, "rstb", "1.8", 5.9e-6)
    folder = run_folder(tmp_path, text)
    assert post(folder, "--zero") == 2
    assert "255.00 clocks after RSTB rose" in capsys.readouterr().err


def test_missing_analysis_time_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, (CASES / "zero.txt").read_text(), log="no timing here\n")
    assert post(folder, "--zero") == 2
    assert "no analysis time" in capsys.readouterr().err


def test_missing_record_fails(tmp_path, capsys):
    (tmp_path / testmode.LOG).write_text(LOG)
    assert post(tmp_path, "--zero") == 2
    assert "cannot read" in capsys.readouterr().err


# RUNNABLE DECK
@pytest.fixture
def project(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "header.spice").write_text("* header\n.param vdd=1.8\n")
    (root / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return root


def test_includes_are_inlined(project):
    (project / "benches" / "stimulus.inc").write_text("* stimulus\nVsupply vdd 0 {vdd}\n.include $PDK_ROOT/lib.spice\n")
    (project.parent / "pdk").mkdir()
    (project.parent / "pdk" / "lib.spice").write_text("* kit\n")
    (project / "benches" / "deck.sp").write_text("* deck\n.include $ROOT/benches/stimulus.inc\n.end\n")
    lines = testmode.expand(str(project / "benches" / "deck.sp"), str(project), str(project.parent / "pdk"))
    assert "Vsupply vdd 0 {vdd}" in lines
    assert f'.include "{project.parent / "pdk" / "lib.spice"}"' in lines
    assert not any("$ROOT" in line for line in lines)


def run_project_deck(project):
    return testmode.run_deck(
        str(project / "benches" / "deck.sp"),
        str(project / "work"),
        str(project / "header.spice"),
        str(project / "cells.spice"),
        str(project),
    )


def test_missing_controller_image_fails(project):
    (project / "benches" / "deck.sp").write_text(
        '* deck\n.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/missing.vvp"]\n'
        ".control\n.endc\n.end\n"
    )
    with pytest.raises(testmode.TestModeError, match="missing.vvp is missing"):
        run_project_deck(project)


def test_ngspice_error_fails(project):
    (project / "benches" / "deck.sp").write_text(
        "* deck\nR1 a 0 1k\nV1 a 0 {vdd}\nX1 a 0 nosuch\n.control\ntran 1n 10n\n.endc\n.end\n"
    )
    with pytest.raises(testmode.TestModeError, match="ngspice exited with 1"):
        run_project_deck(project)


def test_failed_measure_fails(project):
    (project / "benches" / "deck.sp").write_text(
        "* deck\nR1 a 0 1k\nV1 a 0 {vdd}\n.control\ntran 1n 10n\nmeas tran crossing when v(a)=5 rise=1\n.endc\n.end\n"
    )
    with pytest.raises(testmode.TestModeError, match="ngspice error in .*out of interval"):
        run_project_deck(project)


# READOUT BRIDGE
STIMULUS = pathlib.Path(__file__).parent.parent / "benches" / "testmode.inc"
WORD_NODES = [f"word{bit}" for bit in range(8, -1, -1)]


def statements(path):
    """Lines of a deck with continuation lines joined."""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def word_readout_model():
    lines = statements(STIMULUS)
    word = " ".join(WORD_NODES)
    readers = [line for line in lines if line.startswith("A") and re.findall(r"\[([^]]*)\]", line)[1:] == [word]]
    assert len(readers) == 1, "one bridge must drive exactly the WORD bits"
    name = readers[0].split()[-1]
    models = [line for line in lines if line.split()[:3] == [".model", name, "dac_bridge"]]
    assert len(models) == 1, f"no dac_bridge model {name}"
    return models[0]


def test_unknown_word_bit_reads_mid_supply(tmp_path):
    # A digital source steps one bit through 0, unknown and 1 into the deck's own WORD bridge.
    model = word_readout_model()
    (tmp_path / "bit.txt").write_text("0 0s\n5e-9 Us\n10e-9 1s\n")
    (tmp_path / "readout.sp").write_text(
        "\n".join(
            [
                "* WORD readout bridge",
                ".param vdd = 1.8",
                "Vdd vdd 0 {vdd}",
                '.model bit_source d_source(input_file="bit.txt")',
                "Abit [word3_d] bit_source",
                model,
                f"Aread [word3_d] [word3] {model.split()[1]}",
                ".control",
                "tran 0.1n 15n",
                "set wr_singlescale",
                "set wr_vecnames",
                f"wrdata {testmode.RECORD} v(vdd) v(word3)",
                ".endc",
                ".end",
            ]
        )
        + "\n"
    )
    result = subprocess.run(["ngspice", "-b", "readout.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]

    time, rows = count.read_waveform(tmp_path / testmode.RECORD, ("vdd", "word3"))
    assert testmode.level(time, rows, "word3", 4e-9) == 0
    assert testmode.level(time, rows, "word3", 14e-9) == 1
    with pytest.raises(testmode.TestModeError, match="word3 is 0.900 V .* neither 0 nor 1"):
        testmode.level(time, rows, "word3", 8e-9)


def test_cosim_image_linked_in_lower_case(tmp_path):
    image = tmp_path / "Build" / "Ctrl.vvp"
    image.parent.mkdir()
    image.write_text("image")
    work = tmp_path / "work"
    work.mkdir()
    deck = [f'.model ctrl d_cosim simulation="ivlng" sim_args=["{image}"] delay=0.5n']
    lines = testmode.link_images(deck, str(work))
    assert lines == ['.model ctrl d_cosim simulation="ivlng" sim_args=["cosim0.vvp"] delay=0.5n']
    assert (work / "cosim0.vvp").read_text() == "image"
    assert testmode.FAILURES.search("/tmp/x/ctrl.vvp: Unable to open input file.")
