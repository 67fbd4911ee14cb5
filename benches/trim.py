import sys

import core_release
import harness
import measure
from harness import BenchError, Period


def repeated_trim_widths(corner, trim, name):
    """Widths of the two trim codes from one forced start, each from the second of two periods of its code.

    Also returns the delays from CLKIN to armed rising in those two periods, and from the end edge at
    TAPP0 to armed falling in the first of them, since the run ends as the last pulse falls.
    """
    low, high = measure.TRIM_CODES
    # a period's pulse comes one CLKIN later than its code
    periods = [Period(code, True, 0) for code in (low, low, high, high, 0)]
    saved = harness.SAVED + ["xdut.tapp0", "xdut.armed"]
    run = harness.simulate(corner, name, periods, trim, saved=saved, last_pulse=True)
    groups = run.groups()
    level = corner.vdd / 2
    rises = measure.crossings(run.time, run.columns["xdut.tapp0"], level, True)
    armed_rises = measure.crossings(run.time, run.columns["xdut.armed"], level, True)
    armed_falls = measure.crossings(run.time, run.columns["xdut.armed"], level, False)
    widths, release_delays, stop_delays = [], [], []
    for index, code in ((2, low), (4, high)):
        found = groups[index]
        if len(found) != 1 or found[0][1] is None:
            raise BenchError(f"trim run {name}: code {code} gave {len(found)} pulses, or one that never ended")
        widths.append(found[0][1] - found[0][0])
        clock = run.clock_rises[index]
        armed = measure.first_after(armed_rises, clock, found[0][0])
        release_delays.append(armed - clock)
        if index + 1 < len(periods):
            # edge 2m of the start tap is its TAPP0 rise m after the release
            end = rises[rises > armed][measure.end_edge(code) // 2]
            stop_delays.append(measure.first_after(armed_falls, end, clock + harness.PERIOD) - end)
    return widths, release_delays, stop_delays


def tester_trim(corner, log=sys.stderr):
    """The production procedure: codes 8 and 200, step = (W200 - W8)/192, bits from the top.

    Its five search steps run on dalpwm_core releases. Codes 8 and 200 then run on the whole circuit at
    the code that it picks, and give the step and offset. Returns the code, step and offset, and the
    release step of that code.
    """
    code, steps = core_release.tester_search(corner, log)
    widths, release_delays, stop_delays = repeated_trim_widths(corner, code, "whole")
    step, offset = harness.step_and_offset(widths)
    print(f"trim {code:2d}, whole circuit: step {step * 1e12:.3f} ps, release step {steps[code] * 1e12:.3f} ps; "
          "CLKIN to armed " + " ".join(f"{delay * 1e9:.3f}" for delay in release_delays) + " ns, end edge to armed "
          + " ".join(f"{delay * 1e9:.3f}" for delay in stop_delays) + " ns", file=log)
    return code, step, offset, steps[code]


def figures(code, step, offset, release):
    return {
        "step_ps": step * 1e12,
        "trim_code": code,
        "offset_ps": offset * 1e12,
        "release_step_ps": release * 1e12,
        "release_difference_pct": (release - step) / step * 100,
    }


def trim(corner):
    """The tester's procedure at 1.8 V and 27 C on the corner's process, where every part is trimmed once."""
    return figures(*tester_trim(corner.at(vdd=harness.TRIM_VDD, temp=harness.TRIM_TEMP)))


def trim_here(corner):
    """The tester's procedure run at the corner's own supply and temperature, for the crossings."""
    return figures(*tester_trim(corner))


if __name__ == "__main__":
    harness.main(trim_here if "--here" in sys.argv[1:] else trim)
