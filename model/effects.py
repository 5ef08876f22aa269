# ============================================================================
# effects.py
# One function per effect of a pipeline stage
# ============================================================================

import numpy as np

BOLTZMANN = 1.380649e-23


# ----------------------------------------------------------------------------
# Flip-around MDAC
# ----------------------------------------------------------------------------

def feedback_factor(cs, cf, cp):
    """beta = Cf / (Cs + Cf + Cp)"""
    return cf / (cs + cf + cp)


def stage_gain(ratio_a, ratio_b, loop_gain):
    """G = (1 + Csa/Cf + Csb/Cf) / (1 + 1/T)"""
    return (1 + ratio_a + ratio_b) / (1 + 1 / loop_gain)


def loop_gain_from_gain(gain, ratio_a, ratio_b):
    """T = 1 / ((1 + Csa/Cf + Csb/Cf) / G - 1), the inverse of stage_gain"""
    shortfall = (1 + ratio_a + ratio_b) / gain - 1
    if shortfall <= 0:
        raise ValueError(f"a stage gain of {gain:.6f} is at or above its capacitor ratio")
    return 1 / shortfall


def dac_levels(ratio_a, ratio_b, vref, loop_gain):
    """Residue at zero input for d = -1, 0, +1: -(Csa sa + Csb sb) Vref / Cf / (1 + 1/T).

    Both halves of Cs go to -Vref for d = -1, half a to +Vref and half b to
    -Vref for d = 0, and both to +Vref for d = +1.
    """
    scale = vref / (1 + 1 / loop_gain)
    return np.array([(ratio_a + ratio_b) * scale, -(ratio_a - ratio_b) * scale, -(ratio_a + ratio_b) * scale])


def residue(vin, digit, gain, levels):
    """r = G vin + c_d, with c_d the residue at zero input for digit d in -1, 0, +1."""
    return gain * vin + np.asarray(levels)[np.asarray(digit) + 1]


# ----------------------------------------------------------------------------
# Settling in hold
# ----------------------------------------------------------------------------

def settling_error(step, tau, slew_rate, window):
    """Shortfall after a window for a step from the shorted outputs.

    The output slews until the distance left is SR tau, then settles
    linearly: e = sign(step) min(|step|, SR tau) exp(-(window - t_slew) / tau),
    with t_slew = max(0, |step| - SR tau) / SR.
    """
    step = np.asarray(step, dtype=float)
    size = np.abs(step)
    linear = slew_rate * tau
    slewing = np.maximum(size - linear, 0) / slew_rate
    left = np.minimum(size, linear) * np.exp(-np.maximum(window - slewing, 0) / tau)
    return np.sign(step) * left


def settling_window(step, error, tau, slew_rate):
    """The window for which settling_error gives the error measured at one step."""
    size = abs(step)
    linear = slew_rate * tau
    slewing = max(size - linear, 0) / slew_rate
    if error * step <= 0 or abs(error) >= min(size, linear):
        raise ValueError(f"a settling error of {error:.3g} V cannot follow a step of {step:.3g} V")
    return slewing + tau * np.log(min(size, linear) / abs(error))


# ----------------------------------------------------------------------------
# Sub-ADC
# ----------------------------------------------------------------------------

def capacitive_threshold(ca, cb, flips, vref):
    """vth = n Cb / Ca Vref, with n the flipped Cb units, p side less n side."""
    return flips * cb / ca * vref


def network_gain(ca, cb_total, cp):
    """Input of a comparator network to its latch side: Ca / (Ca + Cb + Cp)."""
    return ca / (ca + cb_total + cp)


def decisions(vin, thresholds):
    """Comparator outputs, 1 where the input lies above each threshold."""
    vin = np.asarray(vin)[..., None]
    return (vin > np.asarray(thresholds)).astype(int)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def ktc_noise(temperature, capacitance):
    """Differential sampled noise of two sides: sqrt(2 k T / C)"""
    return np.sqrt(2 * BOLTZMANN * (temperature + 273.15) / capacitance)


def referred_to_input(output_rms, gain):
    """Noise at a stage output as seen at its input."""
    return output_rms / gain


# ----------------------------------------------------------------------------
# Sampling instant
# ----------------------------------------------------------------------------

def aperture_delay(sampled, level, slope):
    """t_a = (v_sampled - v_edge) / (dv/dt), for a ramp through v_edge at the clock edge."""
    return (sampled - level) / slope
