#!/usr/bin/env python3
# Loop timing measurements

import numpy as np

from pfm_measure import MeasureError, _number, _trace, _window, _ns, crossings


def lockout_slack(t, trig, idle, level, *, t0, t1):
    """Slack of each re-arm in [t0, t1]: the time from trig falling to the line becoming idle.

    For every rising edge of idle in the window, the slack is that edge's time less the last
    falling edge of trig since the previous rise of idle. Where trig is still high when the
    line becomes idle, the monostable fires again on a stale trigger, so the slack is
    negative: the time from the idle edge to trig falling, with a minus sign. Returns the
    array of slacks in seconds.
    """
    t, (trig, idle) = _trace(t, trig, idle)
    t0, t1 = _window(t, t0, t1)
    level = _number(level, "level")

    rearms = crossings(t, idle, level)
    trig_falls = crossings(t, trig, level, rising=False)
    inside = np.flatnonzero((rearms >= t0) & (rearms <= t1))
    if inside.size < 2:
        raise MeasureError(f"{inside.size} re-arms of the line in {_ns(t0)}..{_ns(t1)}, "
                           "and a slack needs at least two")

    slacks = []
    for index in inside:
        rearm = rearms[index]
        previous = rearms[index - 1] if index > 0 else t[0]
        falls = trig_falls[(trig_falls > previous) & (trig_falls <= rearm)]
        if np.interp(rearm, t, trig) < level:
            if falls.size == 0:
                raise MeasureError(f"trig never rose or fell before the re-arm at {_ns(rearm)}")
            slacks.append(rearm - falls[-1])
        else:
            later = trig_falls[trig_falls > rearm]
            slacks.append(-(later[0] - rearm) if later.size else -(t[-1] - rearm))
    return np.array(slacks)

