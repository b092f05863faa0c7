"""ngspice output that must void a run."""

import pytest

from amacorrelator import kit


@pytest.mark.parametrize("line", [
    "Error: no such vector onoise_spectrum",
    "doAnalyses: TRAN:  Timestep too small; time = 1.5e-07",
    "Message: d_cosim failed to load library",
    "Cannot open shared library /work/build/sar/sar_cosim.so",
    "Unable to open input file run.sp",
])
def test_failures_are_caught(line):
    assert kit.ERROR.search(f"Circuit: deck\n{line}\nDone\n")


@pytest.mark.parametrize("line", ["pre_trim_v = 1.2e-3", "Note: Starting dynamic gmin stepping",
                                  "Total analysis time (seconds) = 503.5"])
def test_ordinary_lines_pass(line):
    assert not kit.ERROR.search(line)


GOOD = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\necho \"half = $&v(b)\"\n.endc\n.end\n"


def test_plain_run_gives_its_figure(tmp_path):
    assert kit.values(kit.run(GOOD, tmp_path, "good"))["half"] == pytest.approx(0.5)


@pytest.mark.parametrize("deck", [
    GOOD.replace("op\n", "op\nmeasure_all\n"),
    GOOD.replace(".endc\n", ""),
])
def test_unknown_command_or_missing_endc_fails_the_run(tmp_path, deck):
    with pytest.raises(kit.SimulationError):
        kit.run(deck, tmp_path, "bad")
