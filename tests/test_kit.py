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
