import pytest

from hibmon import crossings

CASES = """kind = "models"
kit = "sky130"

[[corner]]
name = "tt_1v80_27"
process = "tt"
vdd = 1.8
temp = 27

[library]
cells = ["ota"]

[[bench]]
name = "ota_ac"
deck = "benches/ota_ac.sp"

[[spec]]
name = "ota_gain_cases"
figure = "ota_ac.dc_gain_db"
min = 60

[[bench]]
name = "comparator_offset"
deck = "benches/comparator_offset.sp"

[[spec]]
name = "comparator_offset"
figure = "comparator_offset.offset_mv"
samples = 30

[[fault]]
patch = "tests/faults/x.patch"
fails = "spec:ota_gain_cases"
"""


def test_corners_are_replaced():
    text = crossings.crossing_config(CASES)
    assert text.count("[[corner]]") == len(crossings.CROSSINGS) == 11
    assert "tt_1v80_27" not in text
    assert 'name = "ff_1v98_m40"' in text
    assert 'name = "crossings"' in text


def test_faults_and_sampled_rows_are_left_out():
    text = crossings.crossing_config(CASES)
    assert "[[fault]]" not in text
    assert "comparator_offset" not in text
    assert 'name = "ota_gain_cases"' in text
    assert 'name = "bias_startup"' in text


def test_passives_follow_the_crossing():
    text = crossings.crossing_config(CASES)
    block = text.split('name = "ss_1v62_m40_low"')[1].split("[[corner]]")[0]
    assert 'res = "low"' in block and 'cap = "low"' in block
    block = text.split('name = "sf_1v62_m40"')[1].split("[[corner]]")[0]
    assert "res" not in block


def test_split_passives_are_written_apart():
    text = crossings.crossing_config(CASES)
    block = text.split('name = "tt_1v62_m40_res_high_cap_low"')[1].split("[[corner]]")[0]
    assert 'res = "high"' in block and 'cap = "low"' in block
    block = text.split('name = "tt_1v62_85_res_low_cap_high"')[1].split("[[corner]]")[0]
    assert 'res = "low"' in block and 'cap = "high"' in block


def test_every_crossing_names_both_passives_or_neither():
    for name, process, vdd, temp, res, cap in crossings.CROSSINGS:
        assert (res is None) == (cap is None), name
    with pytest.raises(ValueError):
        crossings.corner_block("tt_1v62_m40", "tt", 1.62, -40, "high", None)


def test_missing_library_fails():
    with pytest.raises(ValueError):
        crossings.crossing_config(CASES.replace("[library]", "[other]"))


def test_wrong_arguments_fail(capsys):
    assert crossings.main(["only_one.toml"]) == 2
