import shutil

import pytest

from hibmon import logic_cases


def test_committed_cases_match_the_model():
    for name, text in logic_cases.render().items():
        assert (logic_cases.FOLDER / name).read_text() == text, name


def test_committed_cases_read_back():
    bits, words = logic_cases.read_cases()
    assert words["zero"] == sum(bits["zero"][: logic_cases.WINDOW])
    assert all(len(sequence) == logic_cases.BITS for sequence in bits.values())


def test_end_codes_and_shifted_window():
    bits, words = logic_cases.read_cases()
    assert words[logic_cases.FULL] == 256
    assert words[logic_cases.STUCK] == 0
    shifted = bits[logic_cases.SHIFTED][1 : logic_cases.WINDOW + 1]
    assert sum(shifted) != words[logic_cases.SHIFTED]


def garble(folder, name, old, new, count=1):
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


@pytest.mark.parametrize(
    "name, old, new",
    [
        ("plus.mem", "\n1\n", "\n2\n"),
        ("minus.mem", "\n0\n", "\n"),
        ("zero.mem", "Generated", "Written"),
        ("words.mem", "\n0e0\n", "\n0e1\n"),
        ("words.mem", "\n080\n", "\n80\n"),
        ("full_plus.mem", "\n1\n", "\n0\n"),
        ("stuck_low.mem", "\n0\n", "\n1\n"),
    ],
)
def test_garbled_case_is_refused(tmp_path, name, old, new):
    folder = tmp_path / "logic"
    shutil.copytree(logic_cases.FOLDER, folder)
    garble(folder, name, old, new)
    with pytest.raises(logic_cases.CaseError):
        logic_cases.read_cases(folder)


def test_missing_case_is_refused(tmp_path):
    folder = tmp_path / "logic"
    shutil.copytree(logic_cases.FOLDER, folder)
    (folder / "half_minus.mem").unlink()
    with pytest.raises(logic_cases.CaseError):
        logic_cases.read_cases(folder)


@pytest.mark.parametrize(
    "name, bits",
    [
        (logic_cases.FULL, [1] * 255 + [0] + [1] * 64),
        (logic_cases.STUCK, [0] * 100 + [1] + [0] * 219),
        (logic_cases.SHIFTED, [1, 0] * 160),
    ],
)
def test_case_that_lost_its_purpose_is_refused(name, bits):
    with pytest.raises(logic_cases.CaseError):
        logic_cases.check_purpose(name, bits)
