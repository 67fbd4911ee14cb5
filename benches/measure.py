"""Width extraction, line fits and the tester's trim arithmetic."""

import math

import numpy as np

STEP_TARGET = 300e-12
TRIM_BITS = 5
TRIM_CODES = (8, 200)


class MeasureError(ValueError):
    pass


def check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("waveform needs two equal, one-dimensional columns of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("waveform time runs backwards")
    return time, value


def crossings(time, value, level, rising):
    """Times at which value passes level, by linear interpolation."""
    time, value = check_waveform(time, value)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulses(time, value, level):
    """(rise, fall) of every high pulse; fall is None for a pulse still high at the end."""
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        found.append((float(rise), float(later[0]) if later.size else None))
    return found


def pulses_by_period(found, clock_rises):
    """Pulses grouped by the CLKIN period in which they rise; earlier pulses are dropped."""
    edges = np.asarray(clock_rises, dtype=float)
    if edges.size == 0 or np.any(np.diff(edges) <= 0):
        raise MeasureError("clock rises must be increasing and not empty")
    groups = [[] for _ in edges]
    for rise, fall in found:
        index = int(np.searchsorted(edges, rise, side="right")) - 1
        if index >= 0:
            groups[index].append((rise, fall))
    return groups


def tester_step(width_low, width_high, codes=TRIM_CODES):
    """Step from the widths of the two trim codes."""
    low, high = codes
    if not (math.isfinite(width_low) and math.isfinite(width_high)):
        raise MeasureError("trim widths must be numbers")
    step = (width_high - width_low) / (high - low)
    if step <= 0:
        raise MeasureError(f"trim widths give a step of {step:g} s, not a positive one")
    return step


def error_split(short, long):
    """Step and offset errors of a line through two (code, error) points.

    Returns the error per code and the error at code 0, in the errors' unit.
    """
    (short_code, short_error), (long_code, long_error) = short, long
    if long_code == short_code:
        raise MeasureError(f"both errors are at code {short_code}")
    if not (math.isfinite(short_error) and math.isfinite(long_error)):
        raise MeasureError("errors must be numbers")
    step = (long_error - short_error) / (long_code - short_code)
    return step, short_error - short_code * step


def tester_trim(step_of_code, target=STEP_TARGET, bits=TRIM_BITS):
    """Successive approximation from the top bit, as the production tester runs it.

    A higher code gives more tail current and so a shorter step: a bit is kept while the step
    it gives is still at or above the target. Returns the code and every step measured.
    """
    code, measured = 0, {}
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        measured[trial] = step_of_code(trial)
        if measured[trial] >= target:
            code = trial
    if code not in measured:
        measured[code] = step_of_code(code)
    return code, measured


def line_error_lsb(widths, low=4, high=200):
    """Worst distance in LSB of every width from the line through the start-averaged low and high codes.

    widths maps (code, start) to a width in seconds.
    """
    if not widths:
        raise MeasureError("no widths")
    for key, width in widths.items():
        if width is None or not math.isfinite(width):
            raise MeasureError(f"width for code {key[0]} from start {key[1]} is missing")

    def average(code):
        values = [width for (each, _), width in widths.items() if each == code]
        if not values:
            raise MeasureError(f"no width for code {code}")
        return sum(values) / len(values)

    at_low, at_high = average(low), average(high)
    slope = (at_high - at_low) / (high - low)
    if slope <= 0:
        raise MeasureError("the line through the end codes does not rise")
    worst = 0.0
    for (code, _), width in widths.items():
        worst = max(worst, abs(width - (at_low + (code - low) * slope)) / slope)
    return worst, slope


def judge_periods(expected_codes, groups, step, offset):
    """Faults of each period: no pulse, an extra pulse, a code-0 pulse, or a width off by more than 1 LSB."""
    if len(expected_codes) != len(groups):
        raise MeasureError("one expected code is needed for each period")
    if not (step > 0 and math.isfinite(offset)):
        raise MeasureError("step must be positive and offset a number")
    faults = []
    for code, found in zip(expected_codes, groups):
        if code == 0:
            faults.append("code-0 pulse" if found else "")
        elif not found:
            faults.append("no pulse")
        elif len(found) > 1:
            faults.append(f"{len(found)} pulses")
        elif found[0][1] is None:
            faults.append("pulse never ends")
        else:
            width = found[0][1] - found[0][0]
            error = (width - (code * step + offset)) / step
            faults.append(f"width off by {error:+.2f} LSB" if abs(error) > 1 else "")
    return faults


def values_at(time, value, instants):
    """The waveform's value at each instant, by linear interpolation; every instant must lie inside it."""
    time, value = check_waveform(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise MeasureError("no instants to sample")
    if np.any(~np.isfinite(instants)) or np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise MeasureError("an instant lies outside the waveform")
    return np.interp(instants, time, value)


def releases(time, holds, level, settle=0.5e-9):
    """Instants at which the ring is let go: a HOLD line falls and every line is still low settle later.

    At the end of a pulse the hold moves from one start stage to the next, so one line falls as
    another rises, and the ring stays held. No release is that short, because its pulse and the
    stop path take longer.
    """
    if not holds:
        raise MeasureError("no HOLD line")
    found = []
    for instant in np.sort(np.concatenate([crossings(time, hold, level, False) for hold in holds])):
        later = instant + settle
        if later > time[-1]:
            continue
        if all(np.interp(later, time, hold) < level for hold in holds):
            found.append(instant)
    return np.array(found)


def spread(values):
    """Largest minus smallest of at least two values."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a spread needs two or more numbers")
    return float(values.max() - values.min())


def history_lsb(after_short_hold, after_long_hold, step):
    """Width difference of one code after a short and after a long hold, in LSB (signed: short minus long)."""
    for width in (after_short_hold, after_long_hold):
        if width is None or not math.isfinite(width):
            raise MeasureError("a history width is missing")
    if not (step > 0 and math.isfinite(step)):
        raise MeasureError("step must be positive")
    return (after_short_hold - after_long_hold) / step


def ring_period(edges, after, laps):
    """Mean period over laps whole ring periods, from the first rising edge of one tap output after the given time."""
    edges = np.asarray(edges, dtype=float)
    later = edges[edges > after]
    if later.size < laps + 1:
        raise MeasureError(f"{later.size} rising edges after {after:g} s, {laps + 1} needed")
    period = (later[laps] - later[0]) / laps
    if not period > 0:
        raise MeasureError("edges are not in time order")
    return float(period)


def nearest_trim(step_of_code, target=STEP_TARGET, bits=TRIM_BITS):
    """The code whose step is nearest the target, found in the tester's bit order and then checked against the next code up."""
    code, measured = tester_trim(step_of_code, target, bits)
    if code + 1 < 1 << bits:
        if code + 1 not in measured:
            measured[code + 1] = step_of_code(code + 1)
        if abs(measured[code + 1] - target) < abs(measured[code] - target):
            code += 1
    return code, measured


def step_change_pct(step_low, step_high):
    """Change of the step from the low to the high supply, in percent of the low-supply step."""
    if not (step_low > 0 and step_high > 0 and math.isfinite(step_low) and math.isfinite(step_high)):
        raise MeasureError("steps must be positive numbers")
    return abs(step_high - step_low) / step_low * 100


def first_after(events, begin, end):
    """The first event time inside (begin, end)."""
    events = np.asarray(events, dtype=float)
    inside = events[(events > begin) & (events < end)]
    if inside.size == 0:
        raise MeasureError(f"no event between {begin:g} s and {end:g} s")
    return float(inside[0])


def follow_delays(causes, effects, begin, end, skip):
    """Delay of every effect inside (begin, end) from the latest cause before it, leaving out the first skip effects.

    A stage's output crossing against its input's, or a converter's output edge against its stage's crossing.
    """
    causes = np.sort(np.asarray(causes, dtype=float))
    effects = np.asarray(effects, dtype=float)
    effects = effects[(effects > begin) & (effects < end)][skip:]
    delays = []
    for effect in effects:
        index = int(np.searchsorted(causes, effect, side="right")) - 1
        if index < 0 or causes[index] <= begin:
            continue
        delays.append(float(effect - causes[index]))
    if not delays:
        raise MeasureError(f"no effect between {begin:g} s and {end:g} s follows a cause")
    return delays


def dnl(widths, first=1, last=255):
    """DNL of every code above the first, in LSB of the end-point line, and the codes that do not rise.

    widths maps each code from first to last to its averaged width. Code 0 is left out, because the
    output gate keeps it at no pulse rather than at the offset.
    """
    codes = list(range(first, last + 1))
    missing = [code for code in codes if code not in widths or widths[code] is None or not math.isfinite(widths[code])]
    if missing:
        raise MeasureError(f"no averaged width for code {missing[0]}")
    lsb = (widths[last] - widths[first]) / (last - first)
    if not lsb > 0:
        raise MeasureError("the end-point line does not rise")
    steps = {code: (widths[code] - widths[code - 1]) / lsb - 1 for code in codes[1:]}
    falling = [code for code in codes[1:] if widths[code] <= widths[code - 1]]
    return steps, falling, lsb


def end_edge(code):
    """Edge of the start tap that ends a code from that start, for a code that ends on the start tap's TAPP rise.

    Such a code has r = 0 and an even c, and ends on edge c.
    """
    if not (isinstance(code, int) and 0 < code < 256 and code % 8 == 0):
        raise MeasureError(f"code {code} does not end on a TAPP rise of the start tap")
    return code >> 2


def release_widths(rises, releases, stops, codes, stop_delay=0.0):
    """Edge 0 to the end edge of the start tap in each release of the ring, one code a release.

    rises are the start tap's TAPP rises, releases and stops the falls and rises of its HOLD line. Edges
    alternate between TAPP and TAPN rises from the first TAPP rise after a release, so edge 2m is the
    release's TAPP rise m, counted from 0. HOLD must rise at least stop_delay after the end edge, and
    less than stop_delay after the next TAPP rise, which the ring may give while the stop is on its way.
    """
    rises, releases, stops = (np.asarray(values, dtype=float) for values in (rises, releases, stops))
    for name, values in (("TAPP rise", rises), ("release", releases), ("stop", stops)):
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} times must be a list of numbers")
        if np.any(np.diff(values) <= 0):
            raise MeasureError(f"{name} times are not in time order")
    if not (len(releases) == len(stops) == len(codes)) or not codes:
        raise MeasureError(f"{len(releases)} releases and {len(stops)} stops for {len(codes)} codes")
    widths = []
    for index, code in enumerate(codes):
        release, stop = releases[index], stops[index]
        following = releases[index + 1] if index + 1 < len(releases) else math.inf
        if not release < stop < following:
            raise MeasureError(f"release {index}: HOLD does not rise between its fall and the next release")
        inside = rises[(rises > release) & (rises < following)]
        last = end_edge(code) // 2
        if inside.size <= last:
            raise MeasureError(f"release {index}: {inside.size} TAPP rises, code {code} ends on rise {last}")
        end = inside[last]
        if not (end + stop_delay < stop and (inside.size == last + 1 or stop < inside[last + 1] + stop_delay)):
            raise MeasureError(f"release {index}: HOLD rose at {stop:g} s, not just after the end edge at {end:g} s")
        widths.append(float(end - inside[0]))
    return widths


def release_step(rises, releases, stops, codes, stop_delay=0.0):
    """The tester's step from releases of the two trim codes, each taken from a release after one of its own code.

    Returns the step and the two widths, low code first.
    """
    widths = release_widths(rises, releases, stops, codes, stop_delay)
    taken = {}
    for index in range(1, len(codes)):
        if codes[index] == codes[index - 1]:
            taken[codes[index]] = widths[index]
    missing = [code for code in TRIM_CODES if code not in taken]
    if missing:
        raise MeasureError(f"no release of code {missing[0]} after one of its own code")
    low, high = (taken[code] for code in TRIM_CODES)
    return tester_step(low, high), low, high


def mean_over(time, value, begin, end):
    """Time average of a waveform over exactly [begin, end], its ends interpolated."""
    time, value = check_waveform(time, value)
    if not (math.isfinite(begin) and math.isfinite(end) and time[0] <= begin < end <= time[-1]):
        raise MeasureError(f"{begin:g} s to {end:g} s does not lie inside the waveform")
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.concatenate((np.interp([begin], time, value), value[inside], np.interp([end], time, value)))
    return float(np.trapezoid(values, points) / (end - begin))


def missed_edges(causes, effects, longest):
    """Causes that no effect of their own follows within longest.

    Causes and effects pair up in order, each cause with the first effect after it that no earlier
    cause took. A cause whose effect comes later than longest, or not at all, is missed: a clock
    stuck after its first edge misses every later cause, and one that passes every other edge
    misses half of them.
    """
    causes = np.sort(np.asarray(causes, dtype=float))
    effects = np.sort(np.asarray(effects, dtype=float))
    if causes.size == 0:
        raise MeasureError("no cause to follow")
    if not (np.all(np.isfinite(causes)) and np.all(np.isfinite(effects))) or longest <= 0:
        raise MeasureError("edge times must be numbers and the longest delay positive")
    missed = 0
    free = 0
    for cause in causes:
        index = max(free, int(np.searchsorted(effects, cause, side="right")))
        if index == effects.size or effects[index] - cause > longest:
            missed += 1
        else:
            free = index + 1
    return missed


def narrowest_phase(rises, falls, begin, end):
    """Shortest high or low phase of a clock whose both ends lie inside [begin, end]."""
    events = sorted([(float(t), True) for t in rises if begin <= t <= end]
                    + [(float(t), False) for t in falls if begin <= t <= end])
    if any(first[1] == second[1] for first, second in zip(events, events[1:])):
        raise MeasureError("clock edges do not alternate")
    phases = [second[0] - first[0] for first, second in zip(events, events[1:])]
    if not phases:
        raise MeasureError(f"no whole clock phase between {begin:g} s and {end:g} s")
    return min(phases)
