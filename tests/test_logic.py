"""Logic bench summary and dice parsing on known inputs."""

from pathlib import Path

import pytest

from amacorrelator import logic, model

CASES = Path(__file__).resolve().parent / "cases"

RUN = """reset without clock
die 3: code 25, range 25 to 25, noise-free 25, done after 37 cycles
  FAIL at 7226.0 ns: die 4: unknown output (code 26, half 0, done 1)
largest noise draw: 4.08 sigma
dice run: 64
unknown_outputs = 1
18947 passed, 3 failed
"""


def test_summary_gives_its_figures():
    print("parsing a run with three failures")
    assert logic.parse_summary(RUN) == logic.Summary(passed=18947, failed=3, unknown=1, dice=64)


@pytest.mark.parametrize("line", ["18947 passed, 3 failed", "unknown_outputs = 1", "dice run: 64"])
def test_missing_summary_line_fails(line):
    with pytest.raises(logic.LogicError):
        logic.parse_summary(RUN.replace(line, ""))


@pytest.mark.parametrize("line", ["18947 passed, 3 failed", "unknown_outputs = 1", "dice run: 64"])
def test_repeated_summary_line_fails(line):
    with pytest.raises(logic.LogicError):
        logic.parse_summary(RUN + line + "\n")


@pytest.mark.parametrize("old, new", [
    ("18947 passed, 3 failed", "18947 passed, three failed"),
    ("18947 passed, 3 failed", "18947 passed"),
    ("unknown_outputs = 1", "unknown_outputs = -1"),
    ("unknown_outputs = 1", "unknown_outputs = 1 2"),
    ("dice run: 64", "dice run: 6x4"),
])
def test_garbled_summary_line_fails(old, new):
    with pytest.raises(logic.LogicError):
        logic.parse_summary(RUN.replace(old, new))


def test_two_runs_add_in_either_order():
    rtl = logic.Summary(passed=100, failed=3, unknown=1, dice=64)
    gates = logic.Summary(passed=90, failed=5, unknown=0, dice=64)
    assert logic.totals([rtl, gates]) == (8, 1)
    assert logic.totals([gates, rtl]) == (8, 1)
    with pytest.raises(logic.LogicError):
        logic.totals([])


def test_example_dice_read_back():
    dice = logic.read_dice(CASES / "sar_dice.txt")
    assert [die.number for die in dice] == list(range(8))
    assert dice[4].steps_mv == (1.50, 3.10, 6.00, 12.30, 24.10, 48.90)
    assert (dice[4].half_mv, dice[4].threshold_mv) == (-0.70, 0.5)
    assert (dice[6].code_lo, dice[6].code_expected, dice[6].code_hi) == (31, 32, 32)
    assert {dice[1].code_expected, dice[2].code_expected} == {0, 63}


def test_example_dice_agree_with_the_search():
    for die in logic.read_dice(CASES / "sar_dice.txt"):
        def level(code, half, die=die):
            steps = sum(step for bit, step in enumerate(die.steps_mv) if code >> bit & 1)
            return die.base_mv + steps + (die.half_mv if half else 0.0)
        code, _, _ = model.binary_search(level, die.threshold_mv)
        print(f"die {die.number}: search gives {code}")
        assert code == die.code_expected


def test_model_dice_read_back(tmp_path):
    path = tmp_path / "dice.txt"
    model.write_dice(path, 64, 1)
    dice = logic.read_dice(path)
    assert [die.number for die in dice] == list(range(64))
    assert all(die.code_lo <= die.code_expected <= die.code_hi for die in dice)


@pytest.mark.parametrize("line", [
    "0 -48.64 1.52 3.04 6.08 12.16 24.32 48.64 -0.76 0.0 0.0 32 32",
    "0 -48.64 1.52 3.04 6.08 12.16 24.32 48.64 -0.76 0.0 0.0 32 32 32 32",
    "0 -48.64 1.52 3.04 6.08 12.16 24.32 48.64 -0.76 0.0 0.0 32 32.5 32",
    "0 -48.64 1.52 3.04 6.08 12.16 24.32 48.64 -0.76 0.0 nan 32 32 32",
    "0 -48.64 1.52 3.04 6.08 12.16 24.32 48.64 -0.76 0.0 -0.2 32 32 32",
    "0 -48.64 1.52 3.04 6.08 12.16 24.32 48.64 -0.76 0.0 0.0 33 32 32",
    "0 -48.64 1.52 3.04 6.08 12.16 24.32 48.64 -0.76 0.0 0.0 32 32 64",
])
def test_garbled_die_fails(tmp_path, line):
    path = tmp_path / "dice.txt"
    path.write_text(f"# one die\n{line}\n")
    with pytest.raises(logic.LogicError):
        logic.read_dice(path)


def test_missing_empty_or_repeated_dice_fail(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_dice(tmp_path / "absent.txt")
    path = tmp_path / "dice.txt"
    path.write_text("# no dice\n\n")
    with pytest.raises(logic.LogicError):
        logic.read_dice(path)
    die = "0 -48.64 1.52 3.04 6.08 12.16 24.32 48.64 -0.76 0.0 0.0 32 32 32\n"
    path.write_text(die + die)
    with pytest.raises(logic.LogicError):
        logic.read_dice(path)


def test_missing_tool_fails():
    with pytest.raises(logic.LogicError):
        logic.need("nokit")
