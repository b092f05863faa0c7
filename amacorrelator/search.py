"""SAR trim search applied to measured channel figures."""

import numpy as np

BITS = 6
MID = 1 << (BITS - 1)


def binary_search(output_mv, threshold_mv, noise_mv=0.0, rng=None):
    """Run the six SAR trials on out - ref, given in mV by output_mv(code, half).

    Each trial compares out - ref, with the half-LSB cell on and a fresh noise draw, against the
    comparator threshold; a decision above it clears the trial bit. The half-LSB cell is released
    at the end, and the function returns the held code and the residual out - ref in mV.
    """
    if noise_mv < 0:
        raise ValueError("noise must not be negative")
    if noise_mv > 0 and rng is None:
        raise ValueError("a noisy search needs a seeded generator")
    code = MID
    decisions = []
    for bit in reversed(range(BITS)):
        code |= 1 << bit
        level = output_mv(code, 1) + (rng.normal(0.0, noise_mv) if noise_mv > 0 else 0.0)
        above = level > threshold_mv
        decisions.append((code, level))
        if above:
            code &= ~(1 << bit)
    return code, output_mv(code, 0), decisions


def table_output(codes_mv, half_step_mv, template_mv):
    """out - ref as a function of code and half, from a table of 64 DC points and two shifts."""
    table = np.asarray(codes_mv, dtype=float)
    if table.shape != (1 << BITS,) or not np.all(np.isfinite(table)):
        raise ValueError(f"need {1 << BITS} finite DAC points, got {table.shape}")
    if not np.isfinite(half_step_mv) or not np.isfinite(template_mv):
        raise ValueError("half-LSB step and template shift must be finite")

    def output(code, half):
        return table[code] + template_mv + (half_step_mv if half else 0.0)

    return output
