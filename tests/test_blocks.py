import json
import math
import shutil

import pytest

from hibmon import blocks

CASES = blocks.ROOT / "tests" / "cases" / "blocks"


def garble(tmp_path, change):
    data = json.loads((CASES / "good.json").read_text())
    change(data)
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(data))
    return path


# LOADING

def test_good_file_loads_sorted():
    data = blocks.load(CASES / "good.json")
    steps = data["int1_settle"]["step"]
    assert steps == sorted(steps)
    assert data["int1_settle"]["residual"][0] == pytest.approx(-4.4e-05)
    assert data["ota1_noise"]["white_nv"] == 19.0


def test_good_file_loads_each_part():
    for part in blocks.PARTS:
        blocks.load(CASES / "good.json", [part])


def test_missing_key(tmp_path):
    path = garble(tmp_path, lambda data: data.pop("int2_offset_v"))
    with pytest.raises(blocks.BlockDataError, match="int2_offset_v"):
        blocks.load(path)


def test_missing_key_of_named_part(tmp_path):
    path = garble(tmp_path, lambda data: data.pop("int2_settle"))
    blocks.load(path, ["dc", "comparator"])
    with pytest.raises(blocks.BlockDataError, match="int2_settle"):
        blocks.load(path, ["dc", "settle"])


def test_unequal_arrays(tmp_path):
    path = garble(tmp_path, lambda data: data["int1_dc"]["vid"].pop())
    with pytest.raises(blocks.BlockDataError, match="int1_dc"):
        blocks.load(path)


def test_repeated_step(tmp_path):
    def repeat(data):
        data["int2_settle"]["step"][1] = data["int2_settle"]["step"][0]
    with pytest.raises(blocks.BlockDataError, match="repeats"):
        blocks.load(garble(tmp_path, repeat))


def test_nan_token():
    with pytest.raises(blocks.BlockDataError, match="NaN"):
        blocks.load(CASES / "nan.json")


def test_text_in_a_number():
    with pytest.raises(blocks.BlockDataError, match="int1_dc.vid"):
        blocks.load(CASES / "text_number.json")


def test_noise_figure_missing(tmp_path):
    path = garble(tmp_path, lambda data: data["ota1_noise"].pop("closed_bw_p1_hz"))
    with pytest.raises(blocks.BlockDataError, match="closed_bw_p1_hz"):
        blocks.load(path)


def test_not_json(tmp_path):
    path = tmp_path / "broken.json"
    path.write_text((CASES / "good.json").read_text()[:200])
    with pytest.raises(blocks.BlockDataError, match="not JSON"):
        blocks.load(path)


def test_missing_file(tmp_path):
    with pytest.raises(blocks.BlockDataError, match="cannot read"):
        blocks.load(tmp_path / "absent.json")


# NOISE ARITHMETIC

def test_folded_noise():
    # 20 nV/rtHz folded from 5.12 MHz is sqrt(pi/2 * 8e-12) V, that is 2 sqrt(pi) uV.
    assert blocks.folded_noise_uv(20.0, 5.12e6) == pytest.approx(2 * math.sqrt(math.pi), rel=1e-12)


def test_inband_white():
    freq = [10 ** (k / 20) for k in range(0, 101)]
    density = [10e-9] * len(freq)
    assert blocks.inband_noise_uv(freq, density) == pytest.approx(10e-3 * math.sqrt(1999), rel=1e-9)


def test_inband_flicker():
    freq = [10 ** (k / 20) for k in range(0, 141)]
    density = [1e-6 / math.sqrt(f) for f in freq]
    exact = 1e6 * 1e-6 * math.sqrt(math.log(2000 / 15.6))
    assert blocks.inband_noise_uv(freq, density, bottom=15.6) == pytest.approx(exact, rel=2e-3)


# NGSPICE OUTPUT

def test_figures_from_log():
    figures = blocks.parse_figures((CASES / "sample.log").read_text())
    assert figures["v2_before"] == 0.9499682
    assert figures["vdd_now"] == 1.8
    assert "at" not in figures
    assert blocks.log_errors((CASES / "sample.log").read_text()) == []


def test_failed_measure_is_caught():
    errors = blocks.log_errors((CASES / "failed.log").read_text())
    assert len(errors) == 2
    assert "out of interval" in errors[0]


def test_table():
    table = blocks.read_table(CASES / "table.txt")
    assert list(table) == ["v-sweep", "v(out)", "v(inn)", "v(vcm)"]
    assert table["v(out)"][2] == pytest.approx(0.89004591021)


def test_table_short_row(tmp_path):
    path = tmp_path / "short.txt"
    lines = (CASES / "table.txt").read_text().splitlines()
    lines[2] = " ".join(lines[2].split()[:3])
    path.write_text("\n".join(lines))
    with pytest.raises(blocks.SimulationError, match="3 fields"):
        blocks.read_table(path)


# DC CURVE

def sweep(outs, vcm=0.9, gain=1000.0, leak=1e-12):
    return {"v(out)": outs, "v(inn)": [vcm - (o - vcm) / gain for o in outs], "v(vcm)": [vcm] * len(outs),
            "i(vshift)": [leak * (1 + o - vcm) for o in outs]}


def test_curve_merges_halves_and_drops_folds():
    low = sweep([0.9, 0.895, 0.89, 0.885, 0.886, 0.88])
    high = sweep([0.9, 0.905, 0.91, 0.91, 0.915])
    curve, dropped = blocks.transfer_curve(low, high)
    assert dropped == 2
    assert all(b > a for a, b in zip(curve["vout"], curve["vout"][1:]))
    assert len(curve["vout"]) == 8
    assert blocks.interpolate(curve["vout"], curve["vid"], 0.0) == pytest.approx(0.0, abs=1e-12)
    assert curve["leak"] == pytest.approx([1e-12 * (1 + v) for v in curve["vout"]])


def test_worst_leak_within_the_swing():
    curve = {"vout": [-0.9, -0.7, -0.6, 0.0, 0.6, 0.7, 0.9], "leak": [-9e-9, -2e-12, -1e-12, 0.0, 3e-12, 5e-11, 9e-9]}
    # +0.68 V lies 80 % of the way from 0.6 to 0.7, the rails lie outside
    assert blocks.worst_leak(curve, 0.68) == pytest.approx(0.2 * 3e-12 + 0.8 * 5e-11)
    flipped = {"vout": curve["vout"], "leak": [-value for value in reversed(curve["leak"])]}
    assert blocks.worst_leak(flipped, 0.68) == pytest.approx(0.2 * 3e-12 + 0.8 * 5e-11)


def test_worst_leak_needs_the_swing():
    with pytest.raises(blocks.SimulationError, match="reach"):
        blocks.worst_leak({"vout": [-0.5, 0.9], "leak": [0.0, 0.0]}, 0.68)
    with pytest.raises(blocks.SimulationError, match="reach"):
        blocks.worst_leak({"vout": [-0.9, 0.5], "leak": [0.0, 0.0]}, 0.68)


# SETTLING

def test_step_table():
    steps = blocks.step_table(blocks.SETTLE_SIZES["int1"])
    assert max(steps) == pytest.approx(0.65) and min(steps) == pytest.approx(-0.65)
    assert sum(1 for s in steps if s > 0) >= 5 and sum(1 for s in steps if s < 0) >= 5
    assert sum(steps) == pytest.approx(0.0, abs=1e-12)


def test_settle_curve_reads_residual():
    steps = [0.2, -0.2]
    residual = 1e-4
    time, out = [blocks.settle_times(1)["settled"]], [0.9]
    level = 0.9
    for k, step in enumerate(steps, start=2):
        times = blocks.settle_times(k)
        for name in ("start", "normal", "late", "settled"):
            value = level if name == "start" else level + step
            if name == "normal":
                value -= residual * step
            time.append(times[name])
            out.append(value)
        level += step
    table = {"time": time, "v(out)": out, "v(vcm)": [0.9] * len(time)}
    curve, clock = blocks.settle_curve(table, steps, "synthetic")
    assert curve["step"] == pytest.approx([-0.2, 0.2])
    assert curve["residual"] == pytest.approx([residual, residual])
    # a rising step takes VREFN, a falling one VREFP, and clock 1 before them has the forced VREFN
    assert clock["drive"] == pytest.approx([0.4, -0.4])
    assert clock["before"] == pytest.approx([0.0, 0.2])
    assert clock["after"] == pytest.approx([0.2, 0.0])
    assert clock["dac"] == [-0.5, 0.5]
    assert clock["previous"] == [-0.5, -0.5]


def test_settle_curve_needs_vcm():
    with pytest.raises(blocks.SimulationError, match="v\\(vcm\\)"):
        blocks.settle_curve({"time": [0.0, 1.0], "v(out)": [0.9, 0.9]}, [0.2], "synthetic")


# DECKS

def test_decks_fill_and_run_one_thread():
    common = {"HEADER": "header.spice", "NETLIST": "cells.spice", "ROOT": blocks.ROOT}
    corner = blocks.Corner("header.spice", "cells.spice", "tt_1v80_27", 1.8, 27)
    for part in blocks.PARTS:
        for simulation in blocks.BUILDERS[part][0](corner, common, ("int1", "int2")):
            deck = blocks.fill(simulation.template, simulation.values)
            assert "@" not in deck.replace("@vinj", "")
            control = deck[deck.index(".control"):]
            assert "set num_threads=1" in control
            assert deck.count(".include") >= 2


def test_every_model_deck_is_used():
    common = {"HEADER": "header.spice", "NETLIST": "cells.spice", "ROOT": blocks.ROOT}
    corner = blocks.Corner("header.spice", "cells.spice", "tt_1v80_27", 1.8, 27)
    used = {simulation.template for part in blocks.PARTS
            for simulation in blocks.BUILDERS[part][0](corner, common, ("int1", "int2"))}
    assert blocks.DECKS == blocks.ROOT / "benches" / "model"
    assert used == {path.name for path in blocks.DECKS.glob("*.sp")}


def test_run_needs_environment(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(blocks.SimulationError, match="SIGNOFF_HEADER"):
        blocks.run(["dc"], tmp_path)


def test_command_fails_without_ngspice_output(monkeypatch, tmp_path, capsys):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_1v80_27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Note: Simulation executed from .control section'\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    code = blocks.main(["--out", str(tmp_path / "out.json"), "--parts", "noise", "--dir", str(tmp_path / "work")])
    assert code == 1
    assert "ota1_noise" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


def test_stepping_fallback_is_not_an_error():
    text = (CASES / "stepping.log").read_text()
    assert "Dynamic gmin stepping failed" in text
    assert blocks.log_errors(text) == []
    unfinished = text.replace("True gmin stepping completed", "True gmin stepping stopped")
    assert len(blocks.log_errors(unfinished)) == 1


# SHARED SIMULATIONS

def shared_setup(monkeypatch, tmp_path, script):
    monkeypatch.setattr(blocks, "DECKS", tmp_path)
    (tmp_path / "t.sp").write_text("* t\n.include @HEADER@\n.end\n")
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(f"#!/bin/sh\necho run >> {tmp_path}/calls\n{script}\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    return blocks.Simulation("t", "t.sp", {"HEADER": "h.spice"}, figures=("x",))


def corner_files(folder, header, netlist="* cells of one bench\nR1 a 0 1k\n"):
    folder.mkdir()
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    return blocks.Corner(folder / "header.spice", folder / "cells.spice", "tt_1v80_27", 1.8, 27)


def test_shared_corner_ignores_comments_and_own_parameters(tmp_path):
    first = corner_files(tmp_path / "a", "* tt_1v80_27 xin=0.5\n.param vdd=1.8\n.param xin=0.5\n")
    second = corner_files(tmp_path / "b", "* tt_1v80_27\n.param vdd=1.8\n", "* cells of another\nR1 a 0 1k\n")
    other = corner_files(tmp_path / "c", "* tt_1v80_27\n.param vdd=1.62\n")
    shared = tmp_path / "shared"
    folder = blocks.shared_corner(first, shared, ("xin",))
    assert blocks.shared_corner(second, shared, ()) == folder
    assert blocks.shared_corner(other, shared, ()) != folder
    assert "xin" not in (folder / "header.spice").read_text()


def test_shared_simulation_runs_once(monkeypatch, tmp_path):
    simulation = shared_setup(monkeypatch, tmp_path, "echo 'x = 2'")
    shared = tmp_path / "shared"
    shared.mkdir()
    outcomes = []
    for bench in ("one", "two"):
        (tmp_path / bench).mkdir()
        outcomes.append(blocks.run_all([simulation], tmp_path / bench, 2, shared))
    assert (tmp_path / "calls").read_text().count("run") == 1
    assert [outcome["t"].figures["x"] for outcome in outcomes] == [2.0, 2.0]
    assert "simulated in" in (tmp_path / "one" / "shared.txt").read_text()
    assert "copied from" in (tmp_path / "two" / "shared.txt").read_text()
    assert (tmp_path / "two" / "t.log").read_text() == "x = 2\n"


def test_failed_shared_simulation_is_not_reused(monkeypatch, tmp_path):
    simulation = shared_setup(monkeypatch, tmp_path, "echo 'Error: no convergence'")
    shared = tmp_path / "shared"
    shared.mkdir()
    for bench in ("one", "two"):
        (tmp_path / bench).mkdir()
        with pytest.raises(blocks.SimulationError, match="no convergence"):
            blocks.run_all([simulation], tmp_path / bench, 1, shared)
    assert (tmp_path / "calls").read_text().count("run") == 2


def test_deck_hash_follows_included_files(tmp_path):
    inner = tmp_path / "inner.inc"
    inner.write_text("R1 a 0 1k\n")
    outer = tmp_path / "outer.inc"
    outer.write_text(f".include {inner}\n")
    deck = f"* deck\n.include \"{outer}\"\n.end\n"
    before = blocks.deck_hash(deck)
    inner.write_text("R1 a 0 2k\n")
    assert blocks.deck_hash(deck) != before
