"""Model of the correlation channel's errors and noise.

The baseband out - ref of the channel, for an echo e(t - tau) against the template p(t), is

    v(tau) = A_lp * f_rep * C(tau) + V_os + k_T * (T - T_cal) + n

    C(tau) = 2 Re integral over f > 0 of G(f) E(f) P*(f) H_lp(f * df / f_rep) exp(-j 2 pi f tau) df

where G(f) is the multiplier's complex conversion gain (the area of outp - outn over one pulse
pair, for a unit ideal product of the source waveforms), A_lp the lowpass's DC gain from outp - outn
to out - ref and H_lp its transfer normalised to DC, which acts on the swept correlation through the
sweep's time expansion f_rep / df. V_os is the offset left by the SAR search, k_T the held code's
drift and n the output noise. Every parameter comes from short transistor decks run at the bench's
own corner.
"""

import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, pulses, sweep

C0 = 299792458.0

# Sweeping-impulse settings
# The channel repeats its pulses at 20 MHz, so one sweep covers 50 ns of delay (7.5 m of range).
# An offset of 25 Hz scans the channel 25 times a second, which resolves movement up to 12.5 Hz,
# well above breathing. A 3 us logger step then moves the template 3.75 ps a sample, the 0.5625 mm
# point-to-point resolution of the dissertation's demonstrator at a tenth of its repetition rate,
# and the logger's 167 kHz Nyquist band passes the swept correlation, whose 3.1 to 10.6 GHz content
# lands at 4 to 13 kHz.
F_REP = 20e6
OFFSET_FREQUENCY = 25.0
SAMPLE_TIME = 3e-6

# Scene: antenna coupling, and a target near 20 cm moving 1 mm peak to peak at 1.3 Hz
# Peaks are at the rf port; the target's is the sweep bench's echo.
COUPLING_DELAY = 0.4e-9
COUPLING_PEAK = 0.04
TARGET_RANGE = 0.20
TARGET_PEAK = 0.02
TARGET_SWING = 1e-3
TARGET_RATE = 1.3
RECORD_SECONDS = 20.0
SLOPE_POINTS = 4  # samples each side of a slope's zero crossing in the tracker's line fit
LOST_SWEEPS = 5  # of the record's 500 sweeps; a lost sweep leaves out its error, so more would flatter the spread
GATE = (0.0, 3.0e-9)

# Template and echo sources, open-circuit behind 50 ohm, as in benches/sweep.sp (twice the port peak)
TEMPLATE_SOURCE = 0.3557
ECHO_SOURCE = 0.04

# Conversion gain points, tone bursts with a Gaussian envelope
BURST_FREQUENCIES = [2.0e9, 3.1e9, 4.5e9, 6.0e9, 7.5e9, 9.0e9, 10.6e9, 12.0e9]
BURST_CENTRE = 2.0e-9
BURST_WIDTH = 0.35e-9
BURST_STOP = 5.0e-9
AREA_FROM = 0.5e-9

# Delays of the short transistor sweep around the correlation peak, in ps
PEAK_DELAYS = [-30, -20, -10, 0, 10, 20, 30]

# Temperature step after calibration: 40 C up, or down where up would leave the -20 to 85 C range
TEMPERATURE_STEP = 40.0

# Pre-trim offsets over which the model's search is judged, in mV
TRIM_RANGE_MV = 30.0

# Mismatch of the calibration path at tt, for the dice of the logic bench: 20 samples of the offset
# bench at tt on revision c04bb26 gave a pre-trim offset of -1.65 mV mean and 10.5 mV sigma, an
# LSB of 1.517 mV with 4.8 % sigma from die to die, a threshold of 0.19 mV mean and 0.46 mV sigma,
# and 0.20 mV rms of output noise
DICE_PRE_TRIM_MEAN_MV = -1.65
DICE_PRE_TRIM_SIGMA_MV = 10.5
DICE_LSB_MV = 1.517
DICE_SCALE_SIGMA = 0.048
DICE_UNIT_SIGMA = 0.03
DICE_THRESHOLD_MEAN_MV = 0.19
DICE_THRESHOLD_SIGMA_MV = 0.46
DICE_NOISE_MV = 0.20

BITS = 6
MID = 1 << (BITS - 1)
WORKERS = 4


class ModelError(ValueError):
    pass


# SAR search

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


def step_table(base_mv, steps_mv):
    """out - ref for all 64 codes, from code 0 and each bit's own step."""
    steps = np.asarray(steps_mv, dtype=float)
    if steps.shape != (BITS,):
        raise ValueError(f"need {BITS} DAC steps, got {steps.shape}")
    return np.array([base_mv + sum(steps[bit] for bit in range(BITS) if code >> bit & 1)
                     for code in range(1 << BITS)])


# Parameters

@dataclass
class Parameters:
    frequencies: np.ndarray
    gain: np.ndarray
    lowpass_gain: float
    lowpass_frequencies: np.ndarray
    lowpass_response: np.ndarray
    noise_density: tuple
    pre_trim_mv: float
    dac_zero_mv: float
    dac_steps_mv: np.ndarray
    half_step_mv: float
    threshold_mv: float
    noise_total_mv: float
    drift_mv_per_k: float = 0.0
    extra: dict = field(default_factory=dict)

    def __post_init__(self):
        self.frequencies = np.asarray(self.frequencies, dtype=float)
        self.gain = np.asarray(self.gain, dtype=complex)
        self.lowpass_frequencies = np.asarray(self.lowpass_frequencies, dtype=float)
        self.lowpass_response = np.asarray(self.lowpass_response, dtype=complex)
        self.dac_steps_mv = np.asarray(self.dac_steps_mv, dtype=float)
        checks = {
            "conversion gain": self.gain,
            "gain frequencies": self.frequencies,
            "lowpass response": self.lowpass_response,
            "lowpass frequencies": self.lowpass_frequencies,
            "DAC steps": self.dac_steps_mv,
        }
        for name, values in checks.items():
            if values.size == 0 or not np.all(np.isfinite(values)):
                raise ModelError(f"the {name} is missing or not finite")
        if self.gain.shape != self.frequencies.shape or np.any(np.diff(self.frequencies) <= 0):
            raise ModelError("the conversion gain needs one value for each rising frequency")
        if self.lowpass_response.shape != self.lowpass_frequencies.shape:
            raise ModelError("the lowpass response needs one value for each frequency")
        if self.dac_steps_mv.shape != (BITS,):
            raise ModelError(f"the DAC needs {BITS} steps")
        for name in ("lowpass_gain", "pre_trim_mv", "dac_zero_mv", "half_step_mv", "threshold_mv",
                     "noise_total_mv", "drift_mv_per_k"):
            value = getattr(self, name)
            if value is None or not np.isfinite(value):
                raise ModelError(f"the parameter {name} is missing or not finite")
        frequencies, density = self.noise_density
        if len(frequencies) < 2 or len(frequencies) != len(density) or not np.all(np.isfinite(density)):
            raise ModelError("the noise density is missing or garbled")
        if self.noise_total_mv < 0 or np.any(np.asarray(density) < 0):
            raise ModelError("noise must not be negative")

    def conversion_gain(self, frequency):
        """G(f), held at the end values outside the measured band."""
        f = np.abs(np.asarray(frequency, dtype=float))
        real = np.interp(f, self.frequencies, self.gain.real)
        imaginary = np.interp(f, self.frequencies, self.gain.imag)
        return real + 1j * imaginary

    def lowpass(self, frequency):
        """H_lp(f), normalised to DC, flat below and zero above the measured range."""
        f = np.asarray(frequency, dtype=float)
        magnitude = np.interp(f, self.lowpass_frequencies, np.abs(self.lowpass_response), right=0.0)
        phase = np.interp(f, self.lowpass_frequencies, np.unwrap(np.angle(self.lowpass_response)))
        return magnitude * np.exp(1j * phase)

    def dac_table_mv(self):
        return step_table(self.dac_zero_mv, self.dac_steps_mv)

    def logger_noise_mv(self, bandwidth=0.5 / SAMPLE_TIME):
        """rms noise in one logger sample, from the output density up to the logger's Nyquist band."""
        frequencies, density = (np.asarray(item, dtype=float) for item in self.noise_density)
        if not frequencies[0] < bandwidth <= frequencies[-1]:
            raise ModelError("the noise density does not cover the logger's band")
        inside = frequencies < bandwidth
        band = np.append(frequencies[inside], bandwidth)
        power = np.append(density[inside] ** 2, np.interp(bandwidth, frequencies, density ** 2))
        return math.sqrt(np.trapezoid(power, band)) * 1e3


# Correlation

def spectra(echo, template, step=0.5e-12, points=8192):
    """Fourier transforms of echo and template on one grid centred on zero, positive side."""
    t = (np.arange(points) - points // 2) * step
    frequencies = np.fft.rfftfreq(points, step)
    return frequencies, np.fft.rfft(echo(t)) * step, np.fft.rfft(template(t)) * step


def bilinear_area(frequencies, echo_spectrum, template_spectrum, gain, delays, weight=None):
    """2 Re sum over f > 0 of G E P* W exp(-j 2 pi f tau) df, for each delay tau."""
    delays = np.atleast_1d(np.asarray(delays, dtype=float))
    product = gain * echo_spectrum * np.conj(template_spectrum)
    if weight is not None:
        product = product * weight
    band = frequencies < 40e9
    df = frequencies[1] - frequencies[0]
    phase = np.exp(-2j * np.pi * frequencies[band][None, :] * delays[:, None])
    # the DC bin counts once, the others twice
    scale = np.where(frequencies[band] == 0, 0.5, 1.0)
    return 2 * np.real(phase @ (product[band] * scale)) * df


def correlation(parameters, delays, echo="fifth", echo_peak=ECHO_SOURCE, sweep_ratio=None):
    """Area of outp - outn over one pulse pair against echo delay: C(tau), in V s."""
    if echo not in pulses.ECHOES:
        raise ModelError(f"unknown echo shape {echo!r}")
    shape = pulses.ECHOES[echo]
    frequencies, echo_spectrum, template_spectrum = spectra(lambda t: echo_peak * shape(t),
                                                            lambda t: TEMPLATE_SOURCE * pulses.fifth(t))
    weight = None if sweep_ratio is None else parameters.lowpass(frequencies * sweep_ratio)
    return bilinear_area(frequencies, echo_spectrum, template_spectrum,
                         parameters.conversion_gain(frequencies), delays, weight)


def baseband(parameters, delays, **options):
    """out - ref of the swept correlation, without offset and noise."""
    area = correlation(parameters, delays, sweep_ratio=OFFSET_FREQUENCY / F_REP, **options)
    return parameters.lowpass_gain * F_REP * area


def peak(delays, values):
    """Delay and value of the largest point, refined by a parabola through it and its neighbours."""
    delays = np.asarray(delays, dtype=float)
    values = np.asarray(values, dtype=float)
    if delays.size < 3 or delays.size != values.size or not np.all(np.isfinite(values)):
        raise ModelError("a peak needs at least three finite points")
    index = int(np.argmax(values))
    if index in (0, delays.size - 1):
        raise ModelError("the largest point lies at the end of the sweep, so the peak is not inside it")
    x, y = delays[index - 1:index + 2], values[index - 1:index + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        return float(x[1]), float(y[1])
    shift = -b / (2 * a)
    return float(x[1] + shift), float(c - b * b / (4 * a))


# Burst conversion gain

def burst(t, frequency, amplitude, quadrature=False):
    envelope = np.exp(-0.5 * ((t - BURST_CENTRE) / BURST_WIDTH) ** 2)
    phase = 2 * np.pi * frequency * (t - BURST_CENTRE) - (np.pi / 2 if quadrature else 0.0)
    return amplitude * envelope * np.cos(phase)


def burst_product(frequency, step=0.25e-12):
    """Ideal product integral of the in-phase echo and template bursts, in V^2 s."""
    t = np.arange(0.0, BURST_STOP, step)
    return float(np.sum(burst(t, frequency, ECHO_SOURCE) * burst(t, frequency, TEMPLATE_SOURCE)) * step)


def gain_from_bursts(frequency, in_phase_area, quadrature_area):
    """G at one frequency from the areas of an in-phase and a quadrature echo burst.

    A bilinear channel gives (1/2) Re(G A B* exp(-j phi)) for an echo tone A cos(wt - phi) against a
    template B cos(wt), so the in-phase burst reads Re G and the quadrature burst Im G.
    """
    product = burst_product(frequency)
    return in_phase_area / product + 1j * quadrature_area / product


# Sweeping-impulse record and tracking

def target_range(t):
    return TARGET_RANGE + 0.5 * TARGET_SWING * np.sin(2 * np.pi * TARGET_RATE * t)


def record(parameters, seconds=RECORD_SECONDS, seed=1, noise_mv=None, offset_mv=0.0):
    """Logger samples of each sweep inside the gate, with the true range at each sweep.

    The logger runs on its own clock. A sweep starts at the first sample after the offset signal's
    rising edge, so the tracker's delay axis is off by up to one sample, the same for both pulses.
    Noise is drawn white on every sample, with the rms of the output density up to the logger's
    Nyquist frequency, although most of it is flicker noise that moves a whole sweep together.
    """
    rng = np.random.default_rng(seed)
    if noise_mv is None:
        noise_mv = parameters.logger_noise_mv()
    step = SAMPLE_TIME * OFFSET_FREQUENCY / F_REP
    grid = np.arange(-1.0e-9, 1.0e-9, 0.05e-12)
    shape = baseband(parameters, grid)
    points = int((GATE[1] - GATE[0]) / step)
    phase = rng.uniform(0.0, SAMPLE_TIME)
    sweeps = int(seconds * OFFSET_FREQUENCY)

    samples = np.empty((sweeps, points))
    truth = np.empty(sweeps)
    for sweep in range(sweeps):
        start = sweep / OFFSET_FREQUENCY
        first = math.ceil((start - phase) / SAMPLE_TIME)
        late = (first * SAMPLE_TIME + phase - start) * OFFSET_FREQUENCY / F_REP
        delays = GATE[0] + late + np.arange(points) * step

        # the target moves little while the template passes it
        target_delay = COUPLING_DELAY + 2 * target_range(start + COUPLING_DELAY * F_REP / OFFSET_FREQUENCY) / C0
        truth[sweep] = (target_delay - COUPLING_DELAY) * C0 / 2
        signal = (2 * COUPLING_PEAK / ECHO_SOURCE) * np.interp(delays - COUPLING_DELAY, grid, shape, 0, 0)
        signal += (2 * TARGET_PEAK / ECHO_SOURCE) * np.interp(delays - target_delay, grid, shape, 0, 0)
        samples[sweep] = signal * 1e3 + offset_mv + rng.normal(0.0, noise_mv, points)
    return samples, truth, step


def slope_crossing(values, step, window, points=None):
    """Delay where the slope after the window's largest point crosses zero.

    A least-squares line through the samples either side of the crossing gives the delay. Two
    points alone, as a straight line between the last positive and first negative sample, follow
    each sample's noise; four a side span 30 ps of the slope, where the noise-free line still
    lands within 0.02 mm of the true crossing.
    """
    points = SLOPE_POINTS if points is None else points
    lo, hi = (int(round(edge / step)) for edge in window)
    lo, hi = max(lo, 0), min(hi, values.size - 1)
    if hi - lo < 3:
        raise ModelError("the tracking window holds too few samples")
    top = lo + int(np.argmax(values[lo:hi]))
    after = np.nonzero(values[top + 1:] < 0)[0]
    if after.size == 0:
        return float("nan")
    right = top + 1 + int(after[0])
    near = np.arange(right - points, right + points)
    near = near[(near > top) & (near < values.size)]
    if near.size < 2:
        return float("nan")
    slope, intercept = np.polyfit(near, values[near], 1)
    if slope >= 0:
        return float("nan")
    return -intercept / slope * step


def track(samples, step):
    """Target range of each sweep by slope-to-slope zero crossings, less a constant."""
    ranges = np.empty(samples.shape[0])
    for index, sweep in enumerate(samples):
        level = sweep - np.median(sweep)
        coupling = slope_crossing(level, step, (COUPLING_DELAY - 0.2e-9, COUPLING_DELAY + 0.2e-9))
        target = slope_crossing(level, step, (COUPLING_DELAY + 0.4e-9, GATE[1]))
        ranges[index] = (target - coupling) * C0 / 2
    return ranges


def resolution_m():
    """Range between two logger samples: half the delay step, in metres."""
    return C0 * SAMPLE_TIME * OFFSET_FREQUENCY / (2 * F_REP)


def lost_sweeps(ranges, allowed=None):
    """Count the sweeps that the tracker lost, refusing a record that lost more than allowed."""
    allowed = LOST_SWEEPS if allowed is None else allowed
    lost = int(np.isnan(ranges).sum())
    if lost > allowed:
        raise ModelError(f"the tracker lost {lost} of {len(ranges)} sweeps, more than {allowed}")
    return lost


def fwhm(values, bins=41):
    """Full width at half maximum of a histogram of the values, spanning four sigma either side."""
    values = np.asarray(values, dtype=float)
    values = values[np.isfinite(values)]
    if values.size < 20:
        raise ModelError("too few finite values for a histogram")
    centre, spread = np.median(values), np.std(values)
    if spread == 0:
        return 0.0
    counts, edges = np.histogram(values, bins=bins, range=(centre - 4 * spread, centre + 4 * spread))
    middles = 0.5 * (edges[1:] + edges[:-1])
    top = int(np.argmax(counts))
    half = counts[top] / 2

    def crossing(indices):
        previous = top
        for index in indices:
            if counts[index] < half:
                share = (counts[previous] - half) / (counts[previous] - counts[index])
                return middles[previous] + share * (middles[index] - middles[previous])
            previous = index
        return middles[previous]

    return float(crossing(range(top + 1, bins)) - crossing(range(top - 1, -1, -1)))


def tracking_error(parameters, seed=1, **options):
    samples, truth, step = record(parameters, seed=seed, **options)
    ranges = track(samples, step)
    error = (ranges - np.nanmean(ranges)) - (truth - truth.mean())
    return error, ranges, truth


# Offset terms

def trim_residuals(parameters, span_mv=TRIM_RANGE_MV, points=121):
    """Residual out - ref after the noise-free search, for pre-trim offsets across the span."""
    table = parameters.dac_table_mv()
    residuals = []
    for pre in np.linspace(-span_mv, span_mv, points):
        output = table_output(table - table[MID] + pre, parameters.half_step_mv, 0.0)
        residuals.append(binary_search(output, parameters.threshold_mv)[1])
    return np.array(residuals)


def calibrate(parameters, seed=1):
    """The die's own search with a fresh noise draw at every decision."""
    table = parameters.dac_table_mv()
    output = table_output(table, parameters.half_step_mv, parameters.pre_trim_mv - table[MID])
    rng = np.random.default_rng(seed)
    return binary_search(output, parameters.threshold_mv, parameters.noise_total_mv, rng)


def offset_after_step(parameters, residual_mv, step=TEMPERATURE_STEP):
    return residual_mv + parameters.drift_mv_per_k * step


# Dice for the logic bench

def expected_codes(base_mv, steps_mv, half_mv, threshold_mv, noise_mv, bound=5.0):
    """Noise-free code, and the lowest and highest codes that noise within the bound can give.

    A decision whose level lies within bound * noise of the threshold may go either way, so the
    search branches there; six trials give at most 64 paths.
    """
    table = step_table(base_mv, steps_mv)
    output = table_output(table, half_mv, 0.0)
    code = binary_search(output, threshold_mv)[0]
    margin = bound * noise_mv
    ends = []

    def follow(trial_code, bit):
        if bit < 0:
            ends.append(trial_code)
            return
        trial_code |= 1 << bit
        level = output(trial_code, 1)
        if level > threshold_mv - margin:
            follow(trial_code & ~(1 << bit), bit - 1)
        if level <= threshold_mv + margin:
            follow(trial_code, bit - 1)

    follow(MID, BITS - 1)
    return min(ends), code, max(ends)


def write_dice(path, count=64, seed=1):
    """Dice drawn from the model's mismatch figures, with the codes the model expects of each."""
    if count < 1:
        raise ModelError("no dice to write")
    rng = np.random.default_rng(seed)
    weights = 2 ** np.arange(BITS)
    lines = ["# dice for the SAR bench, written by amacorrelator.model.write_dice "
             f"(count {count}, seed {seed})",
             "# die base_mv step0_mv step1_mv step2_mv step3_mv step4_mv step5_mv half_mv "
             "threshold_mv noise_mv code_lo code_expected code_hi"]
    for die in range(count):
        lsb = DICE_LSB_MV * (1 + rng.normal(0.0, DICE_SCALE_SIGMA))
        units = lsb * weights * (1 + rng.normal(0.0, DICE_UNIT_SIGMA, BITS) / np.sqrt(weights))
        half = -0.5 * lsb * (1 + rng.normal(0.0, DICE_UNIT_SIGMA))
        pre = rng.normal(DICE_PRE_TRIM_MEAN_MV, DICE_PRE_TRIM_SIGMA_MV)
        threshold = rng.normal(DICE_THRESHOLD_MEAN_MV, DICE_THRESHOLD_SIGMA_MV)
        base = pre - units[BITS - 1]
        low, code, high = expected_codes(base, units, half, threshold, DICE_NOISE_MV)
        numbers = " ".join(f"{value:.4f}" for value in [base, *units, half, threshold, DICE_NOISE_MV])
        lines.append(f"{die} {numbers} {low} {code} {high}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# Transistor decks

BURST_DECK = """
* tone bursts on RF and template, Gaussian envelope, behind 50 ohm
.param fburst=6e9 aecho=0 quadrature=0
Btmpl tmpl_source 0 V = {template}*exp(-0.5*((time-{centre})/{width})*((time-{centre})/{width}))*cos(6.283185307179586*fburst*(time-{centre}))
Rtmpl tmpl_source tmpl 50
Brf rf_source 0 V = aecho*exp(-0.5*((time-{centre})/{width})*((time-{centre})/{width}))*cos(6.283185307179586*fburst*(time-{centre}) - 1.5707963267948966*quadrature)
Rrf rf_source rf 50
.option method=gear reltol=1e-4
.control
save v(xchannel.outp) v(xchannel.outn)
{runs}
.endc
"""

BURST_RUN = """alterparam fburst = {frequency}
alterparam aecho = {echo}
alterparam quadrature = {quadrature}
reset
tran 1p {stop} 0 5p
let loads = v(xchannel.outp) - v(xchannel.outn)
meas tran area_{index} integ loads from={start} to={stop}
echo "burst {frequency} {kind} $&area_{index}"
"""

PEAK_DECK = """
* template pulse at 2 ns and a fifth-derivative echo of 20 mV peak, as in the sweep bench
.include {benches}/pulses.inc
.param delay=0 aecho=0
Btmpl tmpl_source 0 V = 0.3557*fifth((time - 2n)/51p)
Rtmpl tmpl_source tmpl 50
Brf rf_source 0 V = 2*aecho*fifth((time - 2n - delay)/51p)
Rrf rf_source rf 50
.option method=gear reltol=1e-4
.control
save v(xchannel.outp) v(xchannel.outn)
{runs}
.endc
"""

PEAK_RUN = """alterparam aecho = {echo}
alterparam delay = {delay}
reset
tran 1p 3.5n 0 5p
let loads = v(xchannel.outp) - v(xchannel.outn)
meas tran area_{index} integ loads from=0.5n to=3.5n
echo "point {shape} {delay} $&area_{index}"
"""

LOWPASS_DECK = """
* lowpass from outp - outn to out - ref: DC transfer from two codes, response from a current into the loads
Rtmpl tmpl 0 50
Rrf rf 0 50
Iinject xchannel.outp xchannel.outn dc 0 ac 1u
.option method=gear reltol=1e-4
.control
op
let difference = v(out) - v(ref)
set out_low = "$&difference"
let difference = v(xchannel.outp) - v(xchannel.outn)
set loads_low = "$&difference"
alterparam code = 40
reset
op
let transfer = (v(out) - v(ref) - ($out_low))/(v(xchannel.outp) - v(xchannel.outn) - ($loads_low))
echo "lowpass_dc_gain = $&transfer"
alterparam code = 32
reset
ac dec 10 10k 300meg
let response = (v(out) - v(ref))/1u
wrdata lowpass.txt response
.endc
"""

NOISE_DECK = """
* output noise with the template quiet, so the quad sits balanced
Vrf rf_source 0 dc 0 ac 1
Rrf rf_source rf 50
Rtmpl tmpl 0 50
.control
noise v(out, ref) Vrf dec 20 100 20meg
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
echo "noise_total_v = $&onoise_total"
.endc
"""


def burst_deck(frequencies):
    runs = []
    for frequency in frequencies:
        for kind, echo, quadrature in (("baseline", 0, 0), ("in_phase", ECHO_SOURCE, 0),
                                       ("quadrature", ECHO_SOURCE, 1)):
            runs.append(BURST_RUN.format(frequency=f"{frequency:.6g}", echo=echo, quadrature=quadrature,
                                         stop=f"{BURST_STOP:.6g}", start=f"{AREA_FROM:.6g}",
                                         kind=kind, index=len(runs)))
    body = BURST_DECK.replace("{runs}", "".join(runs))
    for key, value in (("template", TEMPLATE_SOURCE), ("centre", BURST_CENTRE), ("width", BURST_WIDTH)):
        body = body.replace("{" + key + "}", f"{value:.6g}")
    return body


def peak_deck(delays_ps=PEAK_DELAYS):
    from . import offset

    runs = [PEAK_RUN.format(echo=0, delay=0, shape="baseline", index=0)]
    for delay in delays_ps:
        runs.append(PEAK_RUN.format(echo=ECHO_SOURCE / 2, delay=f"{delay}e-12", shape="fifth", index=len(runs)))
    return PEAK_DECK.replace("{benches}", str(offset.BENCHES)).replace("{runs}", "".join(runs))


def parse_bursts(text):
    """G at each burst frequency from 'burst FREQUENCY KIND AREA' lines."""
    areas = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "burst":
            continue
        if len(words) != 4 or words[2] not in ("baseline", "in_phase", "quadrature"):
            raise ModelError(f"unreadable burst line {line.strip()!r}")
        try:
            frequency, area = float(words[1]), float(words[3])
        except ValueError as error:
            raise ModelError(f"unreadable burst line {line.strip()!r}") from error
        if (frequency, words[2]) in areas:
            raise ModelError(f"the burst at {frequency:.4g} Hz, {words[2]}, came twice")
        areas[(frequency, words[2])] = area
    frequencies = sorted({frequency for frequency, _ in areas})
    gains = []
    for frequency in frequencies:
        try:
            baseline = areas[(frequency, "baseline")]
            in_phase = areas[(frequency, "in_phase")] - baseline
            quadrature = areas[(frequency, "quadrature")] - baseline
        except KeyError as error:
            raise ModelError(f"the bursts at {frequency:.4g} Hz are incomplete") from error
        gains.append(gain_from_bursts(frequency, in_phase, quadrature))
    return np.array(frequencies), np.array(gains)


def read_columns(path, columns):
    """Rows of a wrdata file with the given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path.name} is garbled") from error
    if table.shape[0] < 2 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise ModelError(f"{path.name} does not hold {columns} finite columns")
    return table


def lowpass_corner(frequencies, response):
    """-3 dB frequency of a response, relative to its first point."""
    magnitude = np.abs(response) / abs(response[0])
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("the lowpass response does not fall through -3 dB inside the sweep")
    index = below[0]
    x = np.log([frequencies[index - 1], frequencies[index]])
    y = magnitude[index - 1:index + 1]
    return float(np.exp(x[0] + (1 / math.sqrt(2) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def lowpass_pole(frequencies, response, top=10e6):
    """Natural frequency and Q of a second-order fit to a response normalised to its DC value.

    1 / H = 1 - (f / f0)^2 + j f / (f0 Q), so the real part falls on a line in f^2 and the
    imaginary part on a line in f. Points above top, where the op-amp's own poles show, are left out.
    """
    frequencies, response = np.asarray(frequencies, dtype=float), np.asarray(response, dtype=complex)
    inside = (frequencies > 0) & (frequencies <= top)
    if inside.sum() < 4 or not np.all(np.isfinite(response[inside])):
        raise ModelError("too few finite lowpass points below the fit's top frequency")
    f, inverse = frequencies[inside], 1 / response[inside]
    curvature = np.sum((inverse.real - 1) * f ** 2) / np.sum(f ** 4)
    damping = np.sum(inverse.imag * f) / np.sum(f ** 2)
    if curvature >= 0 or damping <= 0:
        raise ModelError("the lowpass response is not a second-order low-pass")
    f0 = 1 / math.sqrt(-curvature)
    return f0, 1 / (f0 * damping)


def value(output, name):
    found = kit.values(output)
    if name not in found or not np.isfinite(found[name]):
        raise ModelError(f"the deck did not print {name}")
    return found[name]


def run_decks(settings, decks):
    """Run the named decks side by side, each in its own folder on one thread."""
    from . import offset

    def one(item):
        name, body = item
        folder = settings["folder"] / name
        return name, folder, kit.run(offset.deck(name, settings, body), folder, name)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return {name: (folder, output) for name, folder, output in pool.map(one, decks.items())}


def measure(settings):
    """Every parameter of the model, from transistor decks at the bench's corner."""
    from . import offset

    groups = [BURST_FREQUENCIES[index::3] for index in range(3)]
    decks = {f"bursts{index}": offset.channel(burst_deck(group)) for index, group in enumerate(groups)}
    decks.update({
        "peak": offset.channel(peak_deck()),
        "pre_trim": offset.channel(offset.PRE_TRIM),
        "dac": offset.dac_steps_deck(),
        "threshold": offset.THRESHOLD,
        "lowpass": offset.channel(LOWPASS_DECK),
        "noise": offset.channel(NOISE_DECK),
    })
    runs = run_decks(settings, decks)

    frequencies, gains = parse_bursts("\n".join(runs[f"bursts{index}"][1] for index in range(3)))
    if len(frequencies) != len(BURST_FREQUENCIES):
        raise ModelError(f"{len(frequencies)} burst frequencies came back, not {len(BURST_FREQUENCIES)}")
    lowpass = read_columns(runs["lowpass"][0] / "lowpass.txt", 3)
    noise = read_columns(runs["noise"][0] / "noise.txt", 2)
    zero, bits, half = offset.parse_dac(runs["dac"][1])
    _, steps = offset.dac_table(zero, bits)
    response = lowpass[:, 1] + 1j * lowpass[:, 2]
    parameters = Parameters(
        frequencies=frequencies,
        gain=gains,
        lowpass_gain=value(runs["lowpass"][1], "lowpass_dc_gain"),
        lowpass_frequencies=np.concatenate([[0.0], lowpass[:, 0]]),
        lowpass_response=np.concatenate([[response[0]], response]) / response[0],
        noise_density=(noise[:, 0], noise[:, 1]),
        pre_trim_mv=value(runs["pre_trim"][1], "pre_trim_v") * 1e3,
        dac_zero_mv=zero * 1e3,
        dac_steps_mv=np.array(steps) * 1e3,
        half_step_mv=(half - zero) * 1e3,
        threshold_mv=offset.threshold_from_search(runs["threshold"][1]) * 1e3,
        noise_total_mv=value(runs["noise"][1], "noise_total_v") * 1e3,
    )
    points = sweep.read_points(runs["peak"][1], PEAK_DELAYS)["fifth"]
    f0, q = lowpass_pole(lowpass[:, 0], response / response[0])
    parameters.extra.update(corner_hz=lowpass_corner(lowpass[:, 0], response), f0_hz=f0, q=q, peak_points=points)
    return parameters


def measure_drift(settings, parameters, code):
    """Held code's drift, from the held deck at the corner's temperature and after the step."""
    from . import held

    temperature = float(os.environ.get("SIGNOFF_TEMP") or 27)
    step = TEMPERATURE_STEP if temperature + TEMPERATURE_STEP <= 85 else -TEMPERATURE_STEP
    with ThreadPoolExecutor(max_workers=2) as pool:
        found, moved = pool.map(lambda item: held.held_offset(settings, code, item[0], temp=item[1]),
                                [("found", None), ("stepped", temperature + step)])
    parameters.drift_mv_per_k = (moved - found) * 1e3 / step
    return temperature, step


def main():
    from . import offset

    settings = offset.environment()
    settings["folder"].mkdir(parents=True, exist_ok=True)
    print(f"model: corner {settings['corner']}, measuring the parameters", flush=True)
    parameters = measure(settings)

    # conversion gain and lowpass
    for frequency, gain in zip(parameters.frequencies, parameters.gain):
        print(f"model: G({frequency / 1e9:.2f} GHz) = {gain.real:.4e} {gain.imag:+.4e}j", flush=True)
    print(f"lowpass_dc_gain = {parameters.lowpass_gain:.4f}")
    print(f"lowpass_corner_mhz = {parameters.extra['corner_hz'] / 1e6:.3f}")
    print(f"lowpass_f0_mhz = {parameters.extra['f0_hz'] / 1e6:.3f}")
    print(f"lowpass_q = {parameters.extra['q']:.3f}")

    # peak against the transistors
    delays_ps, areas = parameters.extra["peak_points"]
    transistor_lag, transistor_peak = peak(np.asarray(delays_ps) * 1e12, areas)
    grid_ps = np.arange(-60.0, 60.0, 0.25)
    modelled = correlation(parameters, grid_ps * 1e-12)
    model_lag, model_peak = grid_ps[int(np.argmax(modelled))], float(np.max(modelled))
    if transistor_peak <= 0 or model_peak <= 0:
        raise ModelError("a correlation peak is not positive")
    print(f"model: transistor peak {transistor_peak:.4e} V s at {transistor_lag:.2f} ps, "
          f"model {model_peak:.4e} V s at {model_lag:.2f} ps", flush=True)
    print(f"peak_error_db = {abs(20 * math.log10(model_peak / transistor_peak)):.4f}")
    print(f"peak_lag_ps = {abs(model_lag - transistor_lag):.3f}")

    # search, on this die and across the trim range
    code, residual, _ = calibrate(parameters, settings["seed"])
    print(f"model: pre-trim {parameters.pre_trim_mv:.3f} mV, code {code}, residual {residual:.3f} mV", flush=True)
    residuals = trim_residuals(parameters)
    print(f"code = {code}")
    print(f"calibrated_mv = {abs(residual):.4f}")
    print(f"offset_calibrated_mv = {np.max(np.abs(residuals)):.4f}")

    # drift after a temperature step
    temperature, step = measure_drift(settings, parameters, code)
    print(f"model: drift {parameters.drift_mv_per_k * 1e3:.3f} uV/K from {temperature:g} C", flush=True)
    print(f"offset_step_mv = {abs(offset_after_step(parameters, residual, step)):.4f}")

    # sweeping-impulse record and tracking
    noise = parameters.logger_noise_mv()
    error, ranges, truth = tracking_error(parameters, seed=settings["seed"], noise_mv=noise, offset_mv=residual)
    print(f"model: logger noise {noise * 1e3:.2f} uV rms, {lost_sweeps(ranges)} sweeps lost", flush=True)
    print(f"resolution_mm = {resolution_m() * 1e3:.4f}")
    print(f"noise_logger_uv = {noise * 1e3:.3f}")
    print(f"tracking_fwhm_mm = {fwhm(error * 1e3):.4f}")

    # curves for the datasheet
    delays = np.arange(-150, 151, 2.5)
    curves = {
        "corner": settings["corner"],
        "lowpass_gain": parameters.lowpass_gain,
        "template_source_v": TEMPLATE_SOURCE,
        "frequencies_hz": parameters.frequencies.tolist(),
        "gain_real": parameters.gain.real.tolist(),
        "gain_imag": parameters.gain.imag.tolist(),
        "delays_ps": delays.tolist(),
        "model_fifth": correlation(parameters, delays * 1e-12, "fifth").tolist(),
        "model_seventh": correlation(parameters, delays * 1e-12, "seventh").tolist(),
        "transistor_delays_ps": (np.asarray(delays_ps) * 1e12).tolist(),
        "transistor_fifth": np.asarray(areas).tolist(),
        "tracked_mm": ((ranges - np.nanmean(ranges)) * 1e3).tolist(),
        "true_mm": ((truth - truth.mean()) * 1e3).tolist(),
        "sweep_seconds": (np.arange(len(truth)) / OFFSET_FREQUENCY).tolist(),
    }
    (settings["folder"] / "model.json").write_text(json.dumps(curves))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.SimulationError, ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
