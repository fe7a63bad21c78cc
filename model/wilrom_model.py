"""Behavioural model of the wilrom read: bitline differential, bit-error rate and margin read.

Currents are in amperes, times in seconds, capacitances in farads and voltages in volts.
"""
import math

import numpy as np
from scipy.special import log_ndtr

LN10 = math.log(10.0)


def differential(cell_current, reference_current, eval_time, bitline_cap):
    """dV = (I_cell - I_ref) * t_eval / C_BL, the bitline pair's difference at the sense edge."""
    return (cell_current - reference_current) * eval_time / bitline_cap


def zero_differential(reference_current, eval_time, reference_cap):
    """A 0 has no cell current, so only RBL falls: dV = I_ref * t_eval / C_RBL."""
    return differential(reference_current, 0.0, eval_time, reference_cap)


def tail_log10(sigmas):
    """log10 Q(sigmas), finite however far out the tail is."""
    return log_ndtr(-sigmas) / LN10


def ber_log10(differential_volts, offset_sigma, noise_sigma, offset_sigmas=3.0):
    """log10 of BER = Q((dV - 3 sigma_offset) / sigma_noise)."""
    return tail_log10((differential_volts - offset_sigmas * offset_sigma) / noise_sigma)


def threshold_current(offset_sigma, eval_time, bitline_cap, offset_sigmas=3.0):
    """The current difference whose differential equals the offset-limited threshold."""
    return offset_sigmas * offset_sigma * bitline_cap / eval_time


def margin_trip(cell_current, reference_current, margin_current, eval_time, bitline_cap, offset_sigma,
                offset_sigmas=3.0):
    """Cell strength, as a fraction of a nominal cell, at which a margin read's differential meets the threshold.

    In a margin read RBL sinks the row's reference and the margin device together, about 0.75 I_cell.
    """
    margin_reference = reference_current + margin_current
    needed = threshold_current(offset_sigma, eval_time, bitline_cap, offset_sigmas)
    return (margin_reference + needed) / cell_current


def margin_flag_log10(cell_current, reference_current, margin_current, eval_time, bitline_cap,
                      cell_sigma, reference_sigma, margin_sigma, wordline_fraction,
                      offset_sigma, noise_sigma, programmed_cells=128):
    """log10 of the probability that a margin read flags a nominal cell somewhere on a part.

    Sigmas of the devices are fractions of their currents. wordline_fraction is the fraction by which one
    sigma of VWL moves every current on the die, so it scales the whole mean differential. A nominal cell is
    flagged when its margin differential plus the comparator's offset and noise falls below zero. The part's
    figure is the union bound over its programmed cells, which holds whatever the correlation between them.
    """
    mean = differential(cell_current, reference_current + margin_current, eval_time, bitline_cap)
    current_spread = math.sqrt((cell_sigma * cell_current) ** 2 + (reference_sigma * reference_current) ** 2
                               + (margin_sigma * margin_current) ** 2)
    device_volts = current_spread * eval_time / bitline_cap
    spread = math.sqrt(device_volts ** 2 + (mean * wordline_fraction) ** 2 + offset_sigma ** 2 + noise_sigma ** 2)
    cell_log10 = tail_log10(mean / spread)
    return min(0.0, cell_log10 + math.log10(programmed_cells))


def offset_sigma(offsets):
    """Standard deviation of the samples' trip points with n - 1, as the offset row takes its sigma."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise ValueError("the offset sigma needs at least two finite samples")
    return float(np.std(offsets, ddof=1))


def error_pct(model, measured):
    """|model - measured| / |measured| in percent."""
    if measured == 0:
        raise ValueError("a measured differential of exactly 0 leaves the error undefined")
    return abs(model - measured) / abs(measured) * 100.0


def worst_error_pct(pairs):
    """The largest error_pct over (model, measured) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no differentials to compare")
    return max(error_pct(model, measured) for model, measured in pairs)
