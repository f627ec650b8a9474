"""ZQ calibration at bit level: comparator decisions, the logic's searches and short ZQ."""

import math

PIN_OHM = 240.0
CODES = 32
SPREAD_LIMIT = 9  # as the logic: twice the 3 LSB target, a code of quantisation each side, one for uneven steps
COMPARE_CYCLES = 2
LOOP_CYCLES = 5  # the start, the wrap-up of each search and the hand-back to the sequencer
CORE_NS = 2.0
TRACK_COMPARES = 64
PINS = ("connected", "open", "short")


def _table(legs, key):
    values = legs[key]
    if len(values) != CODES:
        raise ValueError(f"legs.{key} has {len(values)} codes, not {CODES}")
    values = [float(value) for value in values]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"legs.{key} holds a value that is not a finite positive resistance")
    return values


def legs(params):
    """The leg tables of a params dict, checked."""
    table = params["legs"]
    checked = {key: _table(table, key) for key in ("pu_ohm", "pd_ohm", "pu_ohm_step", "pd_ohm_step")}
    temp, step = float(params["temp"]), float(table["step_temp"])
    if not (math.isfinite(temp) and math.isfinite(step)) or step == temp:
        raise ValueError(f"step_temp {step} must differ from the corner's temperature {temp}")
    checked.update(temp=temp, step_temp=step)
    return checked


def leg_ohm(params, side, code, temp=None):
    """One leg at CODE, linear in temperature between the corner's table and the one 50 C away."""
    if side not in ("pu", "pd"):
        raise ValueError(f"side must be pu or pd, not {side!r}")
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"code {code} is outside 0..{CODES - 1}")
    table = legs(params)
    here, there = table[f"{side}_ohm"][code], table[f"{side}_ohm_step"][code]
    if temp is None:
        return here
    weight = (float(temp) - table["temp"]) / (table["step_temp"] - table["temp"])
    return here + (there - here) * weight


def node_fraction(params, select, pu_code, pd_code, temp=None, pin="connected", pin_ohm=PIN_OHM):
    """The selected ZQ node as a fraction of VDDQ.

    select 0 is the pin, a pull-up replica leg into the 240 ohm resistor to
    VSS. select 1 is the internal node, a pull-up replica into a pull-down
    replica.
    """
    if pin not in PINS:
        raise ValueError(f"pin must be one of {PINS}, not {pin!r}")
    up = leg_ohm(params, "pu", pu_code, temp)
    if select == 0:
        if pin == "open":
            return 1.0
        if pin == "short":
            return 0.0
        return pin_ohm / (pin_ohm + up)
    if select == 1:
        down = leg_ohm(params, "pd", pd_code, temp)
        return down / (down + up)
    raise ValueError(f"select must be 0 or 1, not {select!r}")


def lsb_fraction(params, temp=None, pin_ohm=PIN_OHM):
    """Step of the pin node, as a fraction of VDDQ, at the pull-up code that crosses 240 ohm."""
    for code in range(CODES - 1):
        if leg_ohm(params, "pu", code, temp) >= pin_ohm > leg_ohm(params, "pu", code + 1, temp):
            return (node_fraction(params, 0, code + 1, 0, temp, pin_ohm=pin_ohm)
                    - node_fraction(params, 0, code, 0, temp, pin_ohm=pin_ohm))
    raise ValueError(f"no pull-up code crosses {pin_ohm} ohm")


class Comparator:
    """zq_high for a given replica setting; the swap turns the sign of the offset only."""

    def __init__(self, params, offset_lsb=0.0, pin="connected", pin_ohm=PIN_OHM, temp=None):
        offset_lsb = float(offset_lsb)
        if not math.isfinite(offset_lsb):
            raise ValueError("comparator offset must be finite")
        self.params = params
        self.pin = pin
        self.pin_ohm = pin_ohm
        self.temp = float(params["temp"]) if temp is None else float(temp)
        # The offset is held in volts, sized once from the corner's LSB, so that
        # a later temperature step moves the nodes but not the comparator.
        self.offset = offset_lsb * lsb_fraction(params, pin_ohm=pin_ohm)
        legs(params)

    def high(self, select, swap, pu_code, pd_code):
        if swap not in (0, 1):
            raise ValueError(f"swap must be 0 or 1, not {swap!r}")
        node = node_fraction(self.params, select, pu_code, pd_code, self.temp, self.pin, self.pin_ohm)
        offset = self.offset if swap == 0 else -self.offset
        return node + offset > 0.5


# searches as the logic runs them

def keeps(select, high):
    """A search keeps a trial bit while the leg is still weak: pin node low, internal node high."""
    return high if select == 1 else not high


def search(comparator, select, swap, pu_code=0):
    """5-step successive approximation, MSB first, for one swap state."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        trial = code | bit
        if select == 0:
            high = comparator.high(0, swap, trial, 0)
        else:
            high = comparator.high(1, swap, pu_code, trial)
        if keeps(select, high):
            code = trial
    return code


def pull_up_code(first, second):
    """Average of the two pull-up searches, halves rounded up.

    Each search ends on the weak side of its own threshold, so the crossing
    lies at (sum)/2 to (sum)/2 + 1. Rounding the half up keeps the pull-up
    within -0.5 to +1 LSB weak of 240 ohm.
    """
    return min((first + second + 1) // 2, CODES - 1)


def pull_down_code(first, second):
    """Average of the two pull-down searches, halved down and one code stronger.

    The pull-down matches the pull-up replica, which may itself be up to 1 LSB
    weak. Taking one code above the halved sum puts the pull-down between 1 LSB
    strong and 0.5 LSB weak of the replica, so the two errors add to at most
    1.5 LSB either way.
    """
    return min((first + second) // 2 + 1, CODES - 1)


def calibrate(comparator):
    """Full ZQ as the logic runs it: the four searches, the codes and the flags."""
    pu_results = [search(comparator, 0, swap) for swap in (0, 1)]
    pu = pull_up_code(*pu_results)
    pd_results = [search(comparator, 1, swap, pu) for swap in (0, 1)]
    pd = pull_down_code(*pd_results)
    results = pu_results + pd_results
    return {
        "pu_results": pu_results,
        "pd_results": pd_results,
        "pu_code": pu,
        "pd_code": pd,
        "range_flag": any(value in (0, CODES - 1) for value in results),
        "spread_flag": (abs(pu_results[0] - pu_results[1]) > SPREAD_LIMIT
                        or abs(pd_results[0] - pd_results[1]) > SPREAD_LIMIT),
    }


def error_lsb(params, side, code, target, temp=None):
    """How far a leg at CODE sits from TARGET ohm, in LSB of the local step (positive: weak)."""
    ohm = leg_ohm(params, side, code, temp)
    neighbour = code + 1 if code < CODES - 1 else code - 1
    step = abs(ohm - leg_ohm(params, side, neighbour, temp))
    return (ohm - target) / step


# short ZQ

class Tracker:
    """One swap state of short ZQ: one compare a step, one code a step.

    It looks up first. A pass moves on in the same direction, and a fail after
    a move, or after the direction has turned once, ends the search with the
    code on the kept side of its threshold, as a full search would leave it.
    """

    def __init__(self, code):
        self.code = code
        self.up = True
        self.moved = False
        self.turned = False
        self.done = False

    def trial(self):
        return min(self.code + 1, CODES - 1) if self.up else self.code

    def step(self, kept):
        if self.up:
            if kept and self.code < CODES - 1:
                self.code += 1
                self.moved = True
            elif self.moved or self.turned:
                self.done = True
            else:
                self.up, self.turned = False, True
        else:
            if not kept and self.code > 0:
                self.code -= 1
                self.moved = True
            elif kept and not (self.moved or self.turned):
                self.up, self.turned = True, True
            else:
                self.done = True


def track(comparator, select, codes, pu_code=0, limit=TRACK_COMPARES):
    """Track both swap states of one search; returns (codes, compares, finished)."""
    trackers = [Tracker(code) for code in codes]
    compares = 0
    while not all(tracker.done for tracker in trackers) and compares < limit:
        for swap, tracker in enumerate(trackers):
            if tracker.done:
                continue
            trial = tracker.trial()
            if tracker.up and tracker.code == CODES - 1:
                high = select == 0
            elif select == 0:
                high = comparator.high(0, swap, trial, 0)
            else:
                high = comparator.high(1, swap, pu_code, trial)
            tracker.step(keeps(select, high))
            compares += 1
    return [tracker.code for tracker in trackers], compares, all(tracker.done for tracker in trackers)


def short_zq(comparator, calibration):
    """Short ZQ from a calibration's swap results at the comparator's temperature."""
    pu_results, pu_compares, pu_done = track(comparator, 0, calibration["pu_results"])
    pu = pull_up_code(*pu_results)
    pd_results, pd_compares, pd_done = track(comparator, 1, calibration["pd_results"], pu)
    return {
        "pu_results": pu_results,
        "pd_results": pd_results,
        "pu_code": pu,
        "pd_code": pull_down_code(*pd_results),
        "compares": pu_compares + pd_compares,
        "finished": pu_done and pd_done,
    }


def short_zq_ns(params, offset_lsb=0.0, step_c=50.0):
    """Time the tracking loop needs after a temperature rise of STEP_C from calibration.

    Calibration runs at the lower of the corner's two table temperatures, so
    at the slow corner (100 C) the legs are calibrated at 50 C and heat up.

    Every compare takes COMPARE_CYCLES core cycles of CORE_NS, the count of
    compares is the tracking loop's own for the drift of the leg tables, and
    the loop adds LOOP_CYCLES of its own.
    """
    start = min(float(params["temp"]), float(params["legs"]["step_temp"]))
    cold = Comparator(params, offset_lsb, temp=start)
    calibration = calibrate(cold)
    hot = Comparator(params, offset_lsb, temp=start + step_c)
    result = short_zq(hot, calibration)
    if not result["finished"]:
        raise ValueError("short ZQ does not settle within its compare limit")
    return (result["compares"] * COMPARE_CYCLES + LOOP_CYCLES) * CORE_NS
