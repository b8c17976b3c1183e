import numpy as np


def linear_error(time, crossover_hz, phase_margin_deg):
    """Step error left after `time` by a two-pole loop of this crossover and phase margin, as a fraction.

    The loop gain is w1 / (s (1 + s/p2)), so p2 = wc tan(pm). The static error of finite gain is left to the
    charge balance, which is why the dominant pole sits at the origin here.
    """
    if crossover_hz <= 0 or time < 0:
        raise ValueError("settling needs a positive crossover and a time not negative")
    if not 0 < phase_margin_deg <= 180:
        raise ValueError(f"phase margin of {phase_margin_deg:g} degrees")
    crossover = 2 * np.pi * crossover_hz

    # a margin of 90 degrees or more (a nulling zero past the second pole) is taken as one pole at crossover
    if phase_margin_deg >= 90:
        return float(np.exp(-crossover * time))

    pole = crossover * np.tan(np.radians(phase_margin_deg))
    unity = crossover * np.sqrt(1 + (crossover / pole) ** 2)
    natural = np.sqrt(unity * pole)
    damping = pole / (2 * natural)
    if damping < 1 - 1e-9:
        ringing = natural * np.sqrt(1 - damping ** 2)
        envelope = np.exp(-damping * natural * time)
        return float(envelope * (np.cos(ringing * time) + damping * natural / ringing * np.sin(ringing * time)))
    if damping < 1 + 1e-9:
        return float((1 + natural * time) * np.exp(-natural * time))
    spread = natural * np.sqrt(damping ** 2 - 1)
    fast, slow = damping * natural + spread, damping * natural - spread
    return float((fast * np.exp(-slow * time) - slow * np.exp(-fast * time)) / (fast - slow))


def step_error(step, time, crossover_hz, phase_margin_deg, slew_rate):
    """Fraction of an output step (V) still missing after `time`, the output slewing first where it must.

    The output slews while the linear response would need more than the slew rate, that is until the step left is
    slew_rate / wc, and settles linearly from there.
    """
    if slew_rate <= 0:
        raise ValueError("slew rate must be positive")
    step = abs(step)
    if step == 0:
        return linear_error(time, crossover_hz, phase_margin_deg)
    crossover = 2 * np.pi * crossover_hz
    linear_step = slew_rate / crossover
    if step <= linear_step:
        return linear_error(time, crossover_hz, phase_margin_deg)
    slewing = (step - linear_step) / slew_rate
    if slewing >= time:
        return 1 - slew_rate * time / step
    return linear_step / step * linear_error(time - slewing, crossover_hz, phase_margin_deg)
