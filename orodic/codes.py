# ==============================================================================
# codes.py    Codes, transfer error, settling and wake-up from a chain run
# ==============================================================================

from dataclasses import dataclass
from functools import cache

import numpy as np

from . import frame
from .raw import RawError

BITS = 10
FULL_SCALE = 1 << BITS


@dataclass
class Conversion:
    time: float
    code: int


def ideal_code(x):
    """1024*C1/(C1+C2) for C1 = C0/2/(1+x) and C2 = C0/2/(1-x)."""
    if not -1.0 < x < 1.0:
        raise ValueError(f"x = {x} is outside the sensor's range")
    return FULL_SCALE * (1.0 - x) / 2.0


def measurand(code):
    """The x that a code stands for, the inverse of ideal_code."""
    return 1.0 - 2.0 * code / FULL_SCALE


def threshold(plot, names):
    """Half of the logic swing, taken from the highest level any of the nets reaches."""
    top = max(float(np.max(plot[name])) for name in names)
    if top < 0.5:
        raise RawError(f"logic nets never rise above {top:.3f} V")
    return 0.5 * top


def _crossings(time, wave, level, rising):
    above = wave > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def conversions(plot, code_prefix="v(code", valid="v(valid)"):
    """Every code that VALID announces, read in the middle of its VALID pulse."""
    names = [f"{code_prefix}{bit})" for bit in range(BITS)]
    time = plot["time"]
    level = threshold(plot, names + [valid])
    rises = _crossings(time, plot[valid], level, rising=True)
    falls = _crossings(time, plot[valid], level, rising=False)
    result = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise RawError(f"VALID rises at {rise:.4g} s and never falls")
        middle = 0.5 * (rise + later[0])
        code = 0
        for bit, name in enumerate(names):
            if np.interp(middle, time, plot[name]) > level:
                code |= 1 << bit
        result.append(Conversion(float(rise), code))
    return result


def release_time(plot, pd="v(pd)"):
    """The first falling edge of PD."""
    level = threshold(plot, [pd])
    falls = _crossings(plot["time"], plot[pd], level, rising=False)
    if falls.size == 0:
        raise RawError("PD is never released")
    return float(falls[0])


def edges(plot, name, rising):
    """Times at which a logic net crosses half of its own swing."""
    wave = plot[name]
    low, high = float(np.min(wave)), float(np.max(wave))
    if high - low < 0.5:
        raise RawError(f"{name} never switches")
    return _crossings(plot["time"], wave, 0.5 * (low + high), rising)


# The switch drives settle within 0.2 ns, and the top plate's release kicks
# VDET by about 1 mV, so the voltages are read this long before each edge.
LEAD = 1e-9


def _first_after_release(plot, name, what):
    """The first falling edge of a switch drive after PD."""
    release = release_time(plot)
    falls = edges(plot, name, rising=False)
    falls = falls[falls > release]
    if falls.size == 0:
        raise RawError(f"{what} never comes after PD")
    return float(falls[0])


def _held_reference(plot, sample, vref, vcm, strobe, valid):
    """VREF - VCM just before the last comparator strobe ahead of VALID, and that time."""
    level = threshold(plot, [valid])
    rises = _crossings(plot["time"], plot[valid], level, rising=True)
    rises = rises[rises > sample]
    if rises.size == 0:
        raise RawError("no VALID after the top-plate release")
    strobes = edges(plot, strobe, rising=True)
    strobes = strobes[(strobes > sample) & (strobes < rises[0])]
    if strobes.size == 0:
        raise RawError("no comparator strobe between the sample and VALID")
    decision = float(strobes[-1]) - LEAD

    time = plot["time"]
    held = np.interp(decision, time, plot[vref]) - np.interp(decision, time, plot[vcm])
    if held <= 0.0:
        raise RawError(f"VREF is not above VCM at the last decision ({held:.4g} V)")
    return float(held), decision


def code_ratio(plot, vdet="v(xdut.vdet)", vref="v(xdut.vref)", vcm="v(vcm)",
               top="v(xdut.tops_t)", strobe="v(xdut.cmpclk_t)", valid="v(valid)"):
    """The first conversion's code before rounding, from the voltages that made it.

    1024*(VDET - VCM)/(VREF - VCM), with VDET taken just before the top plate
    is released after PD and VREF just before the last comparator strobe
    ahead of VALID. Returns the ratio and the two times.
    """
    sample = _first_after_release(plot, top, "the top-plate release") - LEAD
    held, decision = _held_reference(plot, sample, vref, vcm, strobe, valid)

    time = plot["time"]
    sampled = np.interp(sample, time, plot[vdet]) - np.interp(sample, time, plot[vcm])
    return float(FULL_SCALE * sampled / held), sample, decision


# The clock runs at 16 times the probe frequency
CLOCKS_PER_PROBE = 16


@cache
def hold_to_release_periods():
    """Probe periods from the hold to the top-plate release, from the controller's RTL.

    Both fall on probe peaks, so the two edges give the probe period.
    """
    counts = frame.read()
    clocks = counts["TOP_RELEASE"] - counts["HOLD"]
    if clocks % CLOCKS_PER_PROBE:
        raise frame.FrameError(f"the hold and the top-plate release lie {clocks} clocks apart, "
                               f"not a whole number of probe periods")
    return clocks // CLOCKS_PER_PROBE


@dataclass
class Settling:
    hold_lsb: float
    release_lsb: float

    @property
    def worst_lsb(self):
        return max(abs(self.hold_lsb), abs(self.release_lsb))


def settling(plot, vdet="v(xdut.vdet)", vref="v(xdut.vref)", vcm="v(vcm)", track="v(xdut.trk_t)",
             top="v(xdut.tops_t)", strobe="v(xdut.cmpclk_t)", valid="v(valid)"):
    """VDET's change over the last probe period before the hold and before the top-plate release.

    VDET - VCM is read just before each edge and one probe period earlier, as
    code_ratio reads it, and each change is given in LSB of the held
    reference, (VREF - VCM)/1024 at the last decision.
    """
    hold = _first_after_release(plot, track, "the hold")
    release = _first_after_release(plot, top, "the top-plate release")
    if release <= hold:
        raise RawError(f"the top plate is released at {release:.6g} s, before the hold at {hold:.6g} s")
    period = (release - hold) / hold_to_release_periods()
    held, _ = _held_reference(plot, release - LEAD, vref, vcm, strobe, valid)

    time = plot["time"]

    def change(edge):
        late, early = edge - LEAD, edge - period - LEAD
        difference = (np.interp(late, time, plot[vdet]) - np.interp(late, time, plot[vcm])
                      - np.interp(early, time, plot[vdet]) + np.interp(early, time, plot[vcm]))
        return float(FULL_SCALE * difference / held)

    return Settling(change(hold), change(release))


def first_within(conversions_list, x, limit):
    """The first conversion whose error is within the limit, or None."""
    for conversion in conversions_list:
        if abs(conversion.code - ideal_code(x)) <= limit:
            return conversion
    return None


def mean_current(plot, sources, start, stop):
    """Mean current drawn from the named voltage sources between two times, in A."""
    if stop <= start:
        raise ValueError("the averaging window is empty")
    time = plot["time"]
    grid = np.linspace(start, stop, 20001)
    total = np.zeros_like(grid)
    for source in sources:
        total -= np.interp(grid, time, plot[f"i({source})"])
    return float(np.trapezoid(total, grid) / (stop - start))
