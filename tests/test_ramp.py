"""Tests of the supply-ramp record."""

import pytest

from amacorrelator import kit, ramp

FOUND = {"good_at_s": 9.26e-6, "vcc_at_good_v": 2.893, "por_at_s": 0.14e-6, "vddd_at_por_v": 0.81,
         "done_at_s": 11.02e-6, "vcc_at_done_v": 3.3, "vddd_at_done_v": 1.2,
         "held_offset_v": -0.71e-3, "code_final": 31.0}


def test_record_gives_each_event_in_microseconds_and_volts():
    text = "\n".join(ramp.record("vcc_last", FOUND, 40))
    assert "   * - vcc_good rises\n     - 9.26\n     - 2.89\n" in text
    assert "   * - done rises\n     - 11.02\n     - 3.30\n     - 1.20\n" in text
    assert "   * - vddd power-on flag rises\n     - 0.14\n     -\n     - 0.81\n" in text
    assert "held code 31, and out - ref averaged -0.71 mV from 13.5 to 14 us" in text
    assert "Template pulses start at 7 us" in text


def test_record_says_it_is_generated():
    assert ramp.record("vddd_last", FOUND, 30)[0].startswith(".. Written by python3 -m amacorrelator.ramp vddd_last")


def test_record_refuses_a_missing_figure():
    found = dict(FOUND)
    del found["done_at_s"]
    with pytest.raises(kit.SimulationError, match="done_at_s"):
        ramp.record("vcc_last", found, 40)


def test_record_refuses_a_code_that_is_not_six_bits():
    for code in (31.5, 64.0, -1.0):
        with pytest.raises(kit.SimulationError, match="code_final"):
            ramp.record("vcc_last", dict(FOUND, code_final=code), 40)
