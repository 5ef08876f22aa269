# ============================================================================
# parameters.py
# Model parameters from block results and netlists
# ============================================================================

import dataclasses
import json
import math

import numpy as np

from model import effects, pipeline


class ParameterError(Exception):
    pass


# ----------------------------------------------------------------------------
# Settling from a stretched hold
# ----------------------------------------------------------------------------

LINEAR_FROM = 10e-3    # error band where settling is read as linear (V)
LINEAR_TO = 0.1e-3
SLEW_FROM = 0.1        # share of the step where the slew rate is read
SLEW_TO = 0.9
SLOPE_SPAN = 0.1e-9    # slope of the residue averaged over this span


def envelope(error):
    """Largest |error| from each point to the end of the hold."""
    return np.maximum.accumulate(np.abs(error)[::-1])[::-1]


def hold_timing(time, residue, settled):
    """Linear time constant and slew rate of one hold, from its waveform.

    tau comes from a straight-line fit of the log of the error envelope
    (the largest error from each instant on) while it falls from 10 mV to
    0.1 mV, so a ringing hold is read by its peaks. The slew rate is the
    steepest slope, over 0.1 ns, while the residue is 10 % to 90 % of the
    way to its settled value.
    """
    if abs(settled) < 0.2:
        raise ParameterError(f"a settled residue of {settled * 1e3:.1f} mV is too small to read settling")
    upper = envelope(residue - settled)
    inside = (upper <= LINEAR_FROM) & (upper >= LINEAR_TO)
    if np.count_nonzero(inside) < 3 or upper[-1] > LINEAR_TO:
        raise ParameterError(f"the hold never settles from {LINEAR_FROM * 1e3:g} mV to {LINEAR_TO * 1e3:g} mV")
    slope = np.polyfit(time[inside], np.log(upper[inside]), 1)[0]
    grid = np.arange(time[0], time[-1] - SLOPE_SPAN, SLOPE_SPAN / 5)
    share = np.interp(grid, time, residue) / settled
    rise = (np.interp(grid + SLOPE_SPAN, time, residue) - np.interp(grid, time, residue)) / SLOPE_SPAN
    moving = (share >= SLEW_FROM) & (share <= SLEW_TO)
    if slope >= 0 or not np.any(moving):
        raise ParameterError("the hold waveform cannot be read for settling")
    return -1 / slope, float(np.max(np.abs(rise[moving])))


@dataclasses.dataclass
class Settling:
    tau: float
    slew_rate: float
    window: float
    measured: list        # (step, error at the end of hold) of each stretched hold


def settling(hold):
    """tau and SR are read from each stretched hold and averaged; the window is the shortest
    that gives one of the errors measured at the end of hold."""
    stretched = np.nonzero(np.isfinite(hold.settled))[0]
    if len(stretched) == 0:
        raise ParameterError("no stretched hold")
    timings = [hold_timing(time, residue, hold.settled[index])
               for (time, residue), index in zip(hold.waves, stretched)]
    tau = float(np.mean([timing[0] for timing in timings]))
    slew_rate = float(np.mean([timing[1] for timing in timings]))
    measured = [(float(hold.settled[index]), float(hold.settled[index] - hold.ends[index])) for index in stretched]
    windows = []
    for step, error in measured:
        if error * step > 0:
            windows.append(effects.settling_window(step, error, tau, slew_rate))
    # An overshoot or a settled end leaves nothing to scale.
    window = min(windows) if windows else math.inf
    return Settling(tau, slew_rate, window, measured)


# ----------------------------------------------------------------------------
# Static transfer
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Transfer:
    gain: float
    levels: np.ndarray     # residue at zero input for d = -1, 0, +1
    misfit: float          # rms of the fit's residuals (V)


def static_transfer(inputs, digits, settled):
    """Least-squares fit of r = G vin + c_d with one gain and one level per digit."""
    inputs, digits, settled = map(np.asarray, (inputs, digits, settled))
    present = set(digits.tolist())
    if present != {-1, 0, 1}:
        raise ParameterError(f"the samples cover digits {sorted(present)}, not -1, 0 and +1")
    if len(inputs) < 5:
        raise ParameterError("too few samples to fit a gain and three levels")
    design = np.column_stack([inputs] + [(digits == digit).astype(float) for digit in (-1, 0, 1)])
    solution, *_ = np.linalg.lstsq(design, settled, rcond=None)
    misfit = float(np.sqrt(np.mean((design @ solution - settled)**2)))
    return Transfer(float(solution[0]), solution[1:], misfit)


def stage_from_hold(hold, ramp_index=None):
    """Settling and static transfer of one stage from its samples in a transfer run."""
    timing = settling(hold)
    digits = hold.bits.sum(axis=1) - 1
    static = hold.ends + effects.settling_error(hold.ends, timing.tau, timing.slew_rate, timing.window)
    static = np.where(np.isfinite(hold.settled), hold.settled, static)
    used = np.ones(len(hold.inputs), dtype=bool)
    if ramp_index is not None:
        used[ramp_index] = False
    transfer = static_transfer(hold.inputs[used], digits[used], static[used])
    return timing, transfer, static


def aperture(hold, transfer, static, ramp_index, level, slope):
    """Sampling delay from the ramp sample, whose input crosses its level at the clock edge."""
    digit = hold.bits[ramp_index].sum() - 1
    sampled = (static[ramp_index] - transfer.levels[digit + 1]) / transfer.gain
    return effects.aperture_delay(sampled, level, slope)


def stage(timing, transfer, thresholds, ktc_rms, amplifier_rms):
    return pipeline.Stage(gain=transfer.gain, levels=tuple(transfer.levels), thresholds=tuple(thresholds),
                          tau=timing.tau, slew_rate=timing.slew_rate, window=timing.window,
                          ktc_rms=ktc_rms, amplifier_rms=amplifier_rms)


def stage_with_draws(stage, nominal, drawn, offset):
    """A copy of a measured stage, moved by its own capacitor ratios and residue offset.

    The measured gain over the nominal ratio gives 1 / (1 + 1/T), and the
    measured DAC step gives the reference the DAC sees. Both are kept, and
    the gain and DAC levels follow the drawn ratios.
    """
    scale = stage.gain / (1 + sum(nominal))
    loop_gain = scale / (1 - scale) if scale < 1 else math.inf
    reference = (stage.levels[0] - stage.levels[2]) / (2 * scale * sum(nominal))
    shift = (effects.dac_levels(*drawn, reference, loop_gain) - effects.dac_levels(*nominal, reference, loop_gain))
    return dataclasses.replace(stage, gain=effects.stage_gain(*drawn, loop_gain),
                               levels=tuple(np.asarray(stage.levels) + shift + offset))


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

STAGE_FIELDS = [field.name for field in dataclasses.fields(pipeline.Stage)]


def save(converter, path, about):
    """Writes the parameters of one bench run, with what the run was, as JSON."""
    record = {"about": about,
              "stages": [{name: to_plain(getattr(stage, name)) for name in STAGE_FIELDS}
                         for stage in converter.stages],
              "flash": {"thresholds": to_plain(converter.flash.thresholds), "ktc_rms": converter.flash.ktc_rms},
              "aperture": converter.aperture}
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)


def to_plain(value):
    if isinstance(value, (tuple, list, np.ndarray)):
        return [float(item) for item in value]
    return None if value == math.inf else float(value)


def load(path):
    """A converter from a parameter file that the model bench wrote."""
    try:
        with open(path) as handle:
            record = json.load(handle)
        stages = [pipeline.Stage(**{name: read_field(stage, name) for name in STAGE_FIELDS})
                  for stage in record["stages"]]
        if len(stages) != len(pipeline.Converter().stages):
            raise ValueError(f"{len(stages)} stages")
        flash = pipeline.Flash(tuple(record["flash"]["thresholds"]), float(record["flash"]["ktc_rms"]))
        return pipeline.Converter(stages, flash, float(record["aperture"]))
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}")
    except (ValueError, KeyError, TypeError) as error:
        raise ParameterError(f"{path} is not a parameter file of the model bench: {error}")


def read_field(stage, name):
    value = stage[name]
    if name == "window" and value is None:
        return math.inf
    if isinstance(value, list):
        return tuple(float(item) for item in value)
    return float(value)
