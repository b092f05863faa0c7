"""SAR trim search against known offsets."""

import numpy as np
import pytest

from amacorrelator import model

LSB = 1.52


def ideal_channel(offset_mv):
    def output(code, half):
        return offset_mv + (code - 32) * LSB - (LSB / 2 if half else 0.0)
    return output


def test_plus_ten_millivolts_ends_on_code_25():
    code, residual, decisions = model.binary_search(ideal_channel(10.0), 0.0)
    assert code == 25
    assert residual == pytest.approx(10.0 - 7 * LSB)
    assert len(decisions) == 6


@pytest.mark.parametrize("offset", [-47.0, -20.3, -0.5, 0.0, 0.4, 7.7, 30.1, 47.0])
def test_residual_within_half_lsb(offset):
    code, residual, _ = model.binary_search(ideal_channel(offset), 0.0)
    assert -LSB / 2 <= residual < LSB / 2 + 1e-9


def test_swapped_comparator_sense_leaves_large_residual():
    code, residual, _ = model.binary_search(lambda c, h: -ideal_channel(10.0)(c, h), 0.0)
    assert abs(residual) > 5.0


def test_comparator_threshold_moves_the_end_point():
    _, residual, _ = model.binary_search(ideal_channel(10.0), 1.0)
    assert residual == pytest.approx(10.0 - 6 * LSB)


def test_noise_needs_a_seed_and_repeats_with_it():
    with pytest.raises(ValueError):
        model.binary_search(ideal_channel(3.0), 0.0, noise_mv=0.3)
    first = model.binary_search(ideal_channel(3.0), 0.0, 0.3, np.random.default_rng(7))[0]
    second = model.binary_search(ideal_channel(3.0), 0.0, 0.3, np.random.default_rng(7))[0]
    assert first == second


def test_table_output_checks_its_inputs():
    with pytest.raises(ValueError):
        model.table_output(np.zeros(63), -0.76, 0.0)
    with pytest.raises(ValueError):
        model.table_output(np.full(64, np.nan), -0.76, 0.0)
    table = (np.arange(64) - 32) * LSB
    output = model.table_output(table, -0.76, 2.0)
    assert output(32, 0) == pytest.approx(2.0)
    assert output(33, 1) == pytest.approx(2.0 + LSB - 0.76)


def test_noise_enters_every_decision():
    quiet = model.binary_search(ideal_channel(3.0), 0.0)[2]
    differences = []
    for seed in range(40):
        noisy = model.binary_search(ideal_channel(3.0), 0.0, 0.3, np.random.default_rng(seed))[2]
        differences.append(noisy[0][1] - quiet[0][1])
    assert np.std(differences) == pytest.approx(0.3, rel=0.35)
    assert min(abs(d) for d in differences) > 0
