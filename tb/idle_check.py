"""Code pin changes against the strobe side's activity, from a logic bench trace."""

import math

KINDS = ("gate", "tx_rise", "rx_clk", "code")
TX_RISES_AFTER_CLOSE = 3
# rx_clk toggles every 250 ps in a burst, and the last strobe fall still
# clocks the fall slicers half a tCK after the last rx_clk edge.
RX_BURST_GAP_PS = 1000.0
RX_TAIL_PS = 250.0


def _validated(trace):
    if not isinstance(trace, (list, tuple)) or not trace:
        raise ValueError("empty trace")
    events = []
    last = -math.inf
    for event in trace:
        if not isinstance(event, (list, tuple)) or len(event) != 4:
            raise ValueError(f"event {event!r} is not (time, kind, name, value)")
        time, kind, name, value = event
        if isinstance(time, bool) or not isinstance(time, (int, float)) or not math.isfinite(time):
            raise ValueError(f"event {event!r} has no finite time")
        if kind not in KINDS:
            raise ValueError(f"event {event!r} is of no known kind")
        if time < last:
            raise ValueError(f"event {event!r} is out of time order")
        last = time
        events.append((float(time), kind, name, value))
    return events


def busy_windows(trace):
    """Merged (start, end) in ps of the stretches in which the strobe side is not idle.

    A gate window runs from gate_open's rise to the third tx_clk rise after
    its fall, and has no end if the trace stops first. rx_clk edges less than
    RX_BURST_GAP_PS apart form one burst, which runs on for RX_TAIL_PS after
    its last edge.
    """
    events = _validated(trace)
    windows = []
    level = 0
    opened = None
    closing = []  # [fall time, rises seen, start] of closed gates still counting
    for time, kind, name, value in events:
        if kind == "gate":
            if int(value) == level or int(value) not in (0, 1):
                raise ValueError(f"gate_open {value!r} at {time} ps does not alternate from a rise")
            level = int(value)
            if level:
                opened = time
            else:
                closing.append([time, 0, opened])
        elif kind == "tx_rise":
            for entry in closing:
                if time > entry[0]:
                    entry[1] += 1
            for entry in [entry for entry in closing if entry[1] >= TX_RISES_AFTER_CLOSE]:
                windows.append((entry[2], time))
                closing.remove(entry)
    windows += [(entry[2], math.inf) for entry in closing]
    if level:
        windows.append((opened, math.inf))
    if not windows:
        raise ValueError("no gate window in the trace")

    edges = [time for time, kind, _, _ in events if kind == "rx_clk"]
    start = previous = None
    for time in edges:
        if start is None:
            start = time
        elif time - previous > RX_BURST_GAP_PS:
            windows.append((start, previous + RX_TAIL_PS))
            start = time
        previous = time
    if start is not None:
        windows.append((start, previous + RX_TAIL_PS))

    merged = []
    for start, end in sorted(windows):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def margin_ps(time, windows):
    """Distance of TIME to the nearest window; negative inside one, by its depth, and 0 on an edge."""
    best = math.inf
    for start, end in windows:
        if start <= time <= end:
            return -min(time - start, end - time)
        best = min(best, start - time if time < start else time - end)
    return best


def idle_check(trace):
    """Every code pin change judged against the strobe side's busy windows.

    TRACE is a list of (time_ps, kind, name, value), kind one of KINDS.
    Returns the counts, the violations (changes with a margin of 0 ps or
    less) and the worst change, the one of smallest margin. Raises
    ValueError on a trace that cannot be judged.
    """
    windows = busy_windows(trace)
    changes = [(time, name, value) for time, kind, name, value in _validated(trace) if kind == "code"]
    if not changes:
        raise ValueError("no code pin change in the trace")
    judged = [{"time_ps": time, "pin": name, "value": value, "margin_ps": margin_ps(time, windows)}
              for time, name, value in changes]
    worst = min(judged, key=lambda change: change["margin_ps"])
    return {"changes": len(judged), "windows": len(windows),
            "violations": [change for change in judged if change["margin_ps"] <= 0], "worst": worst}


def settle_check(trace, pins, settle_ps):
    """Every change of PINS against the next gate opening, which must come SETTLE_PS or more later.

    Returns the count of changes, the violations (time of the change, pin
    and its distance to the next opening) and the closest distance seen.
    A change with no later opening is not judged. Raises ValueError on a
    trace that cannot be judged or holds no change of PINS.
    """
    events = _validated(trace)
    if isinstance(settle_ps, bool) or not isinstance(settle_ps, (int, float)) or not settle_ps > 0:
        raise ValueError(f"settle_ps must be a positive time, not {settle_ps!r}")
    opens = [time for time, kind, _, value in events if kind == "gate" and int(value) == 1]
    changes = [(time, name) for time, kind, name, _ in events if kind == "code" and name in pins]
    if not changes:
        raise ValueError(f"no change of {', '.join(pins)} in the trace")
    judged = []
    for time, name in changes:
        later = [start - time for start in opens if start > time]
        if later:
            judged.append({"time_ps": time, "pin": name, "to_open_ps": min(later)})
    closest = min((change["to_open_ps"] for change in judged), default=math.inf)
    return {"changes": len(changes), "judged": len(judged), "closest_ps": closest,
            "violations": [change for change in judged if change["to_open_ps"] < settle_ps]}
