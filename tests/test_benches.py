from pathlib import Path

from hibmon import benches

SIGNOFF = Path(__file__).resolve().parent.parent / "signoff"

CONFIG = """kind = "models"

[[bench]]
name = "ota_ac"
deck = "benches/ota_ac.sp"

[[bench]]
name = "logic_sim"
command = "python3 -m hibmon.logic_sim"
no_corners = "no process corner applies"

[[bench]]
name = "mod_dc"
command = "python3 -m hibmon.model_bench dc"
"""


def test_benches_split_by_corners(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(CONFIG)
    assert benches.bench_names(path) == ["ota_ac", "mod_dc"]
    assert benches.bench_names(path, corners=False) == ["logic_sim"]


def test_project_configurations_list_their_benches():
    names = benches.bench_names(SIGNOFF / "hibmon.toml") + benches.bench_names(SIGNOFF / "hibmon_cases.toml")
    for name in ("mod_dc", "model_sndr", "testmode_zero", "reset_release", "int1_step", "reset_leak"):
        assert name in names
    assert benches.bench_names(SIGNOFF / "hibmon.toml", corners=False) == ["logic_sim", "logic_flow"]


def test_wrong_arguments_fail(capsys):
    assert benches.main([]) == 2
    assert benches.main(["a.toml", "--other"]) == 2
    assert benches.main([str(SIGNOFF / "hibmon_cases.toml")]) == 0
    assert "clock_gap" in capsys.readouterr().out
