import math

import numpy as np
import pandas as pd

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# In the EKV interpolation gm/ID falls to 1 / (0.5 + sqrt(0.25 + IC)) of its weak-inversion value,
# which is 0.618 at IC = 1.
IC_ONE_RATIO = 1 / (0.5 + math.sqrt(1.25))

# Drain voltage of the extraction, in saturation up to IC of about 10 at every swept L
EXTRACTION_VDS = 0.5

# Followed down from strong inversion, gm/ID has reached its plateau where it rises by less than
# PLATEAU_RISE per 10 mV step, or where its rise per step stops falling below SHOULDER_RISE
PLATEAU_RISE = 1e-3
SHOULDER_RISE = 1e-2


class ExtractionError(ValueError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def plateau_index(ratio):
    """Index of the weak-inversion plateau of a gm/ID curve over rising VGS.

    The curve is followed from its highest VGS downwards, past the step where gm/ID rises fastest
    (moderate inversion), to the first step that rises by less than PLATEAU_RISE, or by less than
    SHOULDER_RISE and no less than the step after it. The kit's pfet_01v8 has a second, higher plateau far below moderate inversion
    (30.7 /V against 17.4 /V at L = 1 um, tt, 27 C), and its global peak would put IC = 1 about
    two decades of current too low.
    """
    ratio = np.asarray(ratio, dtype=float)
    rises = (ratio[:-1] / ratio[1:] - 1)[::-1]  # step j goes from index n-1-j to n-2-j
    last = len(ratio) - 1
    for step in range(int(np.argmax(rises)), len(rises)):
        shoulder = step + 1 < len(rises) and rises[step + 1] >= rises[step] and rises[step] < SHOULDER_RISE
        if rises[step] < PLATEAU_RISE or shoulder:
            return last - step
    return 0


def technology_current(vgs, current, gm, width, length, temp):
    """n0 and I0 = 2 n0 mu0 Cox' UT^2 from one gm/ID curve in saturation.

    n0 comes from the weak-inversion plateau of gm/ID next to moderate inversion, and I0 is the current
    per square at which gm/ID has fallen to 0.618 of the plateau.
    """
    vgs, current, gm = (np.asarray(values, dtype=float) for values in (vgs, current, gm))
    if not (len(vgs) == len(current) == len(gm)) or len(vgs) < 3:
        raise ExtractionError("the gm/ID curve needs at least three points of equal length")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(gm))):
        raise ExtractionError("the gm/ID curve holds a value that is not finite")
    if np.any(current <= 0) or np.any(np.diff(vgs) <= 0):
        raise ExtractionError("the curve needs a positive current and rising VGS")
    if width <= 0 or length <= 0:
        raise ExtractionError(f"W = {width} and L = {length} must be positive")

    ratio = gm / current
    peak_index = plateau_index(ratio)
    peak = ratio[peak_index]
    target = IC_ONE_RATIO * peak
    below = np.nonzero(ratio[peak_index:] < target)[0]
    if len(below) == 0:
        raise ExtractionError("gm/ID has no plateau below 0.618 of which it falls, so the curve does not reach IC = 1")

    # log ID is interpolated linearly in gm/ID between the two points around the crossing
    after = peak_index + below[0]
    before = after - 1
    fraction = (ratio[before] - target) / (ratio[before] - ratio[after])
    log_current = math.log(current[before]) + fraction * (math.log(current[after]) - math.log(current[before]))

    n0 = 1 / (thermal_voltage(temp) * peak)
    i0 = math.exp(log_current) / (width / length)
    return n0, i0


def extract(points, finger_width):
    """n0 and I0 per device, corner, temperature, L and VSB of a device table at EXTRACTION_VDS."""
    rows = []
    saturated = points[np.isclose(points["vds"], EXTRACTION_VDS)]
    if saturated.empty:
        raise ExtractionError(f"the table has no points at VDS = {EXTRACTION_VDS} V")
    for key, curve in saturated.groupby(["device", "corner", "temp", "l", "vsb"], sort=True):
        device, corner, temp, length, vsb = key
        curve = curve.sort_values("vgs")
        try:
            n0, i0 = technology_current(curve["vgs"], curve["id"], curve["gm"],
                                        finger_width[device], length, temp)
        except ExtractionError as error:
            raise ExtractionError(f"{device} {corner} {temp:g} C L={length:g} VSB={vsb:g}: {error}") from None
        rows.append({"device": device, "corner": corner, "temp": temp, "l": length, "vsb": vsb,
                     "n0": n0, "i0": i0})
    return pd.DataFrame(rows)


def inversion_coefficient(current, i0, width, length):
    return current / (i0 * width / length)
