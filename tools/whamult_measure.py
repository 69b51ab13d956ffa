# -----------------------------------------------------------------------------
# whamult_measure.py  Transfer, calibration and settling measurements
# -----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

SPAN          = 0.25    # input full scale (V)
COVER         = 1e-3    # sweep end and test point tolerance (V)
SWEEP_ROWS    = 11
AGREEMENT     = 0.01    # fullscale of x and y sweeps, fraction of FS
CODES         = 64
CYCLE_SLACK   = 0.01    # cycles forgiven to CAL_DONE's own delay
STEP_BAND     = 0.4     # differential settling band, fraction of one DAC step (under half)
COMMON_BAND   = 10e-3   # V
SETTLED_TAIL  = 0.2     # fraction of the record after the last excursion
STANDBY_DRIFT = 0.05    # the two halves of the standby window agree within this fraction
STANDBY_FLOOR = 1e-9    # or within this current (A)

TEST_POINTS = {
    "origin":      (0.0, 0.0),
    "plus_plus":   (SPAN, SPAN),
    "plus_minus":  (SPAN, -SPAN),
    "minus_plus":  (-SPAN, SPAN),
    "minus_minus": (-SPAN, -SPAN),
    "x_plus":      (SPAN, 0.0),
    "x_minus":     (-SPAN, 0.0),
    "y_plus":      (0.0, SPAN),
    "y_minus":     (0.0, -SPAN),
}
SKIPPED_IN_MISMATCH = ("minus_minus", "plus_minus", "minus_plus")
CALIBRATIONS = ("first", "second", "third")
RESEARCH     = "recal"   # a search started by RECAL, with CAL_DONE held high
NEIGHBOURS   = (-1, 0, 1)


class MeasureError(Exception):
    """An input file is missing, truncated or garbled."""


# ---------------------------------------------------------------- reading

def read_lines(path):
    path = Path(path)
    try:
        text = path.read_bytes().decode("ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not plain text") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty")

    # Every ngspice line ends in a newline, so a file without a final one was cut short.
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: truncated (no newline at the end)")

    lines = [(line_number, line.split()) for line_number, line in enumerate(text.splitlines(), 1)]
    while not lines[-1][1]:
        lines.pop()
    for line_number, words in lines:
        if not words:
            raise MeasureError(f"{path}:{line_number}: blank line inside the data")
    return lines


def number(path, line, word):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{path}:{line}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{line}: '{word}' is not finite")
    return value


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def integer(path, line, word):
    value = number(path, line, word)
    if value != int(value):
        raise MeasureError(f"{path}:{line}: '{word}' is not an integer")
    return int(value)


def read_columns(path, columns):
    lines = read_lines(path)
    names = lines[0][1]
    if len(names) != columns:
        raise MeasureError(f"{path}: header names {len(names)} columns, expected {columns}")
    if all(is_number(name) for name in names):
        raise MeasureError(f"{path}: no header of names (is wr_vecnames set?)")
    rows = []
    for line, words in lines[1:]:
        if len(words) != columns:
            raise MeasureError(f"{path}:{line}: {len(words)} columns, expected {columns}")
        rows.append([number(path, line, word) for word in words])
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    return np.array(rows)


def read_keyed(path, counts):
    entries = []
    for line, words in read_lines(path):
        keyword = words[0]
        if keyword not in counts:
            raise MeasureError(f"{path}:{line}: unknown keyword '{keyword}'")
        if len(words) != counts[keyword] + 1:
            raise MeasureError(f"{path}:{line}: '{keyword}' takes {counts[keyword]} values")
        entries.append((line, keyword, words[1:]))
    return entries


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


# ---------------------------------------------------------------- transfer

def read_sweep(path):
    table = read_columns(path, 2)
    if len(table) < SWEEP_ROWS:
        raise MeasureError(f"{path}: {len(table)} rows, at least {SWEEP_ROWS} needed")
    swept, output = table[:, 0], table[:, 1]

    # either sweep direction
    if swept[0] > swept[-1]:
        swept, output = swept[::-1], output[::-1]
    if np.any(np.diff(swept) <= 0):
        raise MeasureError(f"{path}: swept input is not strictly monotonic")
    if swept[0] > -SPAN + COVER or swept[-1] < SPAN - COVER:
        raise MeasureError(f"{path}: sweep covers {swept[0]:g} to {swept[-1]:g} V, "
                           f"not -{SPAN:g} to +{SPAN:g} V")
    return swept, output


def value_at(swept, output, at):
    # A sweep may stop just short of 250 mV, so the end segments are extended by up to COVER.
    if not swept[0] - COVER <= at <= swept[-1] + COVER:
        raise MeasureError(f"{at:g} V lies outside the sweep")
    if at <= swept[0]:
        segment = 0
    elif at >= swept[-1]:
        segment = len(swept) - 2
    else:
        return float(np.interp(at, swept, output))
    slope = (output[segment + 1] - output[segment]) / (swept[segment + 1] - swept[segment])
    return float(output[segment] + slope * (at - swept[segment]))


def linearity_pct(swept, output, fullscale):
    slope, intercept = np.polyfit(swept, output, 1)
    deviation = output - (slope * swept + intercept)
    return float(np.max(np.abs(deviation)) / abs(fullscale) * 100)


def read_rest(path):
    entries = read_keyed(path, {"rest": 1})
    if len(entries) != 1:
        raise MeasureError(f"{path}: {len(entries)} rest lines, expected one")
    line, _, words = entries[0]
    return number(path, line, words[0])


def transfer_figures(folder):
    folder = Path(folder)
    sweeps = {name: read_sweep(folder / f"sweep_{name}.txt")
              for name in ("x_yp", "x_yn", "y_xp", "y_xn")}
    rest = read_rest(folder / "rest.txt")

    plus_plus = value_at(*sweeps["x_yp"], SPAN)
    minus_plus = value_at(*sweeps["x_yp"], -SPAN)
    plus_minus = value_at(*sweeps["x_yn"], SPAN)
    minus_minus = value_at(*sweeps["x_yn"], -SPAN)
    crosscheck = value_at(*sweeps["y_xp"], SPAN)

    # both sweeps pass through x = y = +250 mV
    if abs(plus_plus - crosscheck) > AGREEMENT * abs(plus_plus):
        raise MeasureError(f"fullscale {plus_plus * 1000:g} mV from the x sweep and "
                           f"{crosscheck * 1000:g} mV from the y sweep disagree")

    # Full scale is read without the untrimmed offset of the reset code, once
    # against the rest point and once from the four corners, and the smaller is kept.
    from_rest = plus_plus - rest
    from_gain = (plus_plus - plus_minus - minus_plus + minus_minus) / 4
    if from_rest == 0 or from_gain == 0:
        raise MeasureError("fullscale is zero")
    if (from_rest > 0) != (from_gain > 0):
        raise MeasureError(f"fullscale {from_rest * 1000:g} mV from the rest point and "
                           f"{from_gain * 1000:g} mV from the four corners differ in sign")
    fullscale = min(from_rest, from_gain, key=abs)

    return {
        "fullscale_mv": fullscale * 1000,
        "fullscale_rest_mv": from_rest * 1000,
        "fullscale_gain_mv": from_gain * 1000,
        "linearity_x_pct": max(linearity_pct(*sweeps[name], fullscale) for name in ("x_yp", "x_yn")),
        "linearity_y_pct": max(linearity_pct(*sweeps[name], fullscale) for name in ("y_xp", "y_xn")),
    }


# ---------------------------------------------------------------- calibration

def point_name(path, line, x, y):
    for name, (point_x, point_y) in TEST_POINTS.items():
        if abs(x - point_x) <= COVER and abs(y - point_y) <= COVER:
            return name
    raise MeasureError(f"{path}:{line}: ({x:g}, {y:g}) is not a test point")


def read_points(path):
    untrimmed, points = None, {}
    for line, keyword, words in read_keyed(path, {"untrimmed": 3, "point": 3}):
        x, y, output = (number(path, line, word) for word in words)
        name = point_name(path, line, x, y)
        if keyword == "untrimmed":
            if name != "origin":
                raise MeasureError(f"{path}:{line}: untrimmed point must be (0, 0)")
            if untrimmed is not None:
                raise MeasureError(f"{path}:{line}: duplicate untrimmed point")
            untrimmed = output
        else:
            if name in points:
                raise MeasureError(f"{path}:{line}: duplicate point ({x:g}, {y:g})")
            points[name] = output
    if untrimmed is None:
        raise MeasureError(f"{path}: no untrimmed point")
    # Mismatch runs skip the three quadrant points that only the total error uses.
    missing = [name for name in TEST_POINTS if name not in points]
    if sorted(missing) == sorted(SKIPPED_IN_MISMATCH):
        missing = []
    if missing:
        raise MeasureError(f"{path}: missing points {', '.join(str(TEST_POINTS[name]) for name in missing)}")
    return untrimmed, points


def read_codes(path):
    codes, times, period, held = {}, {}, None, None
    counts = {"code": 2, "calibration": 3, "clock_period": 1, "done_held": 2}
    for line, keyword, words in read_keyed(path, counts):
        if keyword == "clock_period":
            if period is not None:
                raise MeasureError(f"{path}:{line}: duplicate clock_period")
            period = number(path, line, words[0])
            if period <= 0:
                raise MeasureError(f"{path}:{line}: clock_period must be positive")
            continue

        which = words[0]
        if which not in CALIBRATIONS + (RESEARCH,):
            raise MeasureError(f"{path}:{line}: unknown calibration '{which}'")
        if keyword == "done_held":
            if which != RESEARCH or held is not None:
                raise MeasureError(f"{path}:{line}: done_held is read once, for the {RESEARCH} search")
            held = integer(path, line, words[1])
            if held not in (0, 1):
                raise MeasureError(f"{path}:{line}: done_held must be 0 or 1")
            continue
        table = codes if keyword == "code" else times
        if which in table:
            raise MeasureError(f"{path}:{line}: duplicate {keyword} {which}")
        if keyword == "code":
            code = integer(path, line, words[1])
            if not 0 <= code < CODES:
                raise MeasureError(f"{path}:{line}: code {code} outside 0..{CODES - 1}")
            codes[which] = code
        else:
            release, done = (number(path, line, word) for word in words[1:])
            if done <= release:
                raise MeasureError(f"{path}:{line}: CAL_DONE at {done:g} s is not after "
                                   f"the release at {release:g} s")
            times[which] = (release, done)

    if period is None:
        raise MeasureError(f"{path}: no clock_period")
    for which in ("first", "second"):
        if which not in codes:
            raise MeasureError(f"{path}: no code {which}")
    if set(codes) != set(times):
        raise MeasureError(f"{path}: codes for {sorted(codes)} but times for {sorted(times)}")
    if (RESEARCH in codes) != (held is not None):
        raise MeasureError(f"{path}: the {RESEARCH} search needs both its code and done_held")
    return codes, times, period, held


def read_trim_sweep(path):
    output = [None] * CODES
    for line, words in read_lines(path):
        if len(words) != 2:
            raise MeasureError(f"{path}:{line}: {len(words)} columns, expected 2")
        code = integer(path, line, words[0])
        if not 0 <= code < CODES:
            raise MeasureError(f"{path}:{line}: code {code} outside 0..{CODES - 1}")
        if output[code] is not None:
            raise MeasureError(f"{path}:{line}: duplicate code {code}")
        output[code] = number(path, line, words[1])
    missing = [str(code) for code in range(CODES) if output[code] is None]
    if missing:
        raise MeasureError(f"{path}: missing codes {', '.join(missing)}")
    return np.array(output)


def read_neighbours(path):
    output = {}
    for line, keyword, words in read_keyed(path, {"neighbour": 2}):
        offset = integer(path, line, words[0])
        if offset not in NEIGHBOURS:
            raise MeasureError(f"{path}:{line}: neighbour {offset} is not one of {NEIGHBOURS}")
        if offset in output:
            raise MeasureError(f"{path}:{line}: duplicate neighbour {offset}")
        output[offset] = number(path, line, words[1])
    missing = [str(offset) for offset in NEIGHBOURS if offset not in output]
    if missing:
        raise MeasureError(f"{path}: missing neighbours {', '.join(missing)}")
    return output


def read_fullscale(path):
    entries = read_keyed(path, {"fullscale": 1})
    if len(entries) != 1:
        raise MeasureError(f"{path}: {len(entries)} fullscale lines, expected one")
    line, _, words = entries[0]
    fullscale = number(path, line, words[0])
    if fullscale <= 0:
        raise MeasureError(f"{path}:{line}: fullscale {fullscale:g} V is not positive")
    return fullscale


def calibration_figures(folder):
    folder = Path(folder)
    untrimmed, points = read_points(folder / "points.txt")
    codes, times, period, held = read_codes(folder / "codes.txt")
    research = times.pop(RESEARCH, None)
    research_code = codes.pop(RESEARCH, None)
    neighbours = read_neighbours(folder / "neighbours.txt")

    fullscale = points["plus_plus"]
    if fullscale <= 0:
        raise MeasureError(f"fullscale V(0.25, 0.25) = {fullscale:g} V is not positive")

    def percent(volts):
        return abs(volts) / fullscale * 100

    origin = points["origin"]
    errors = [abs(points[name] - fullscale * (x / SPAN) * (y / SPAN))
              for name, (x, y) in TEST_POINTS.items() if name != "origin" and name in points]
    cycles = max(math.ceil((done - release) / period - CYCLE_SLACK) for release, done in times.values())
    trim_code = codes["first"]

    # local DAC step, from the codes on either side of the one in use
    step = (neighbours[1] - neighbours[-1]) / 2
    if step == 0:
        raise MeasureError("the neighbour codes give the same output")

    # The neighbours are read with CAL low, so the best code is the one whose
    # output lies nearest zero, counted in local steps from the code in use.
    static_code = codes["second"] + math.floor(-neighbours[0] / step + 0.5)

    figures = {
        "residual_offset_pct": percent(origin),
        "untrimmed_offset_pct": percent(untrimmed),
        "feedthrough_x_pct": max(percent(points[name] - origin) for name in ("x_plus", "x_minus")),
        "feedthrough_y_pct": max(percent(points[name] - origin) for name in ("y_plus", "y_minus")),
        "total_error_pct": percent(max(errors)),
        "fullscale_cal_mv": fullscale * 1000,
        "cal_cycles": cycles,
        "trim_code": trim_code,
        "restart_code_change": max(abs(code - trim_code) for which, code in codes.items() if which != "first"),
        "static_code": static_code,
        "search_static_diff_lsb": abs(trim_code - static_code),
        "dac_step_pct": step / fullscale * 100,
        "residual_steps": origin / step,
    }
    if "minus_minus" not in points:
        del figures["total_error_pct"]

    # a RECAL search is counted while CAL is high, from its first edge
    if research is not None:
        start, end = research
        figures["recal_cycles"] = math.ceil((end - start) / period - CYCLE_SLACK)
        figures["recal_code_change"] = abs(research_code - trim_code)
        figures["recal_done_drop"] = 1 - held
    return figures


def trim_sweep_figures(folder):
    folder = Path(folder)
    output = read_trim_sweep(folder / "trim_sweep.txt")
    fullscale = read_fullscale(folder / "fullscale.txt")

    steps = np.diff(output)
    step = (output[-1] - output[0]) / (CODES - 1)
    if step == 0:
        raise MeasureError("the static trim sweep does not move")
    return {
        "dac_step_pct": step / fullscale * 100,
        "dac_step_max_pct": float(np.max(np.abs(steps))) / fullscale * 100,
        "dac_dnl_max_lsb": float(np.max(np.abs(steps / step - 1))),
    }


# ---------------------------------------------------------------- drift

DRIFT_ENDS = (-40.0, 125.0)
DRIFT_ROOM = 27.0


def read_drift(path):
    entries = read_keyed(path, {"search": 3, "fullscale": 3, "hold": 4})
    searches, fullscales, holds = {}, {}, {}
    for line, keyword, words in entries:
        temp = number(path, line, words[0])
        code = integer(path, line, words[2 if keyword == "hold" else 1])
        if not 0 <= code < CODES:
            raise MeasureError(f"{path}:{line}: code {code} outside the range")
        if keyword == "search":
            tried = searches.setdefault(temp, {})
            if code in tried:
                raise MeasureError(f"{path}:{line}: code {code} searched twice at {temp:g} C")
            tried[code] = number(path, line, words[2])
        elif keyword == "fullscale":
            if temp in fullscales:
                raise MeasureError(f"{path}:{line}: second fullscale at {temp:g} C")
            fullscales[temp] = (code, number(path, line, words[2]))
        else:
            key = (temp, number(path, line, words[1]))
            if key in holds:
                raise MeasureError(f"{path}:{line}: second hold from {key[0]:g} C at {key[1]:g} C")
            holds[key] = (code, number(path, line, words[3]))
    return searches, fullscales, holds


def drift_figures(folder):
    path = Path(folder) / "drift.txt"
    searches, fullscales, holds = read_drift(path)

    best = {}
    for temp in DRIFT_ENDS + (DRIFT_ROOM,):
        if temp not in searches:
            raise MeasureError(f"{path}: no search at {temp:g} C")
        best[temp] = min(searches[temp], key=lambda code: abs(searches[temp][code]))

    # full scale at each end, taken without the residual of the same code
    fullscale = {}
    for temp in DRIFT_ENDS:
        if temp not in fullscales:
            raise MeasureError(f"{path}: no fullscale at {temp:g} C")
        code, output = fullscales[temp]
        if code != best[temp]:
            raise MeasureError(f"{path}: fullscale at {temp:g} C read at code {code}, "
                               f"not at the best code {best[temp]}")
        fullscale[temp] = output - searches[temp][code]
        if fullscale[temp] <= 0:
            raise MeasureError(f"{path}: fullscale at {temp:g} C is not positive")

    def held(start, end):
        if (start, end) not in holds:
            raise MeasureError(f"{path}: no hold from {start:g} C at {end:g} C")
        code, output = holds[(start, end)]
        if code != best[start]:
            raise MeasureError(f"{path}: hold from {start:g} C at code {code}, "
                               f"not at the best code {best[start]}")
        return abs(output) / fullscale[end] * 100

    cold, hot = DRIFT_ENDS
    return {
        "drift_cold_hot_pct": held(cold, hot),
        "drift_hot_cold_pct": held(hot, cold),
        "drift_room_cold_pct": held(DRIFT_ROOM, cold),
        "drift_room_hot_pct": held(DRIFT_ROOM, hot),
        "residual_cold_pct": abs(searches[cold][best[cold]]) / fullscale[cold] * 100,
        "residual_hot_pct": abs(searches[hot][best[hot]]) / fullscale[hot] * 100,
        "code_cold": best[cold],
        "code_hot": best[hot],
        "code_room": best[DRIFT_ROOM],
    }


# ---------------------------------------------------------------- settling

SETTLE_CODES  = ("000000", "111111")   # the ends of the code, where the output carries the DAC
SETTLE_EVENTS = ("supply", "enable")


def read_record(path):
    table = read_columns(path, 4)
    if len(table) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time is not strictly rising")
    return table[:, 0], table[:, 1], table[:, 2], table[:, 3]


def read_events(path):
    events = {}
    for line, keyword, words in read_keyed(path, {"supply": 1, "enable": 1, "standby": 2}):
        if keyword in events:
            raise MeasureError(f"{path}:{line}: duplicate {keyword}")
        values = [number(path, line, word) for word in words]
        if keyword == "standby":
            if not values[0] < values[1]:
                raise MeasureError(f"{path}:{line}: standby window does not rise")
            events[keyword] = tuple(values)
        else:
            events[keyword] = values[0]
    for keyword in ("supply", "enable", "standby"):
        if keyword not in events:
            raise MeasureError(f"{path}: no {keyword} time")
    if events["standby"][1] > events["enable"]:
        raise MeasureError(f"{path}: standby window ends after EN rises")
    return events


def band_exit(time, trace, band):
    # final value is the last sample
    deviation = trace - trace[-1]
    outside = np.flatnonzero(np.abs(deviation) > band)
    if outside.size == 0:
        return None
    last = outside[-1]
    over = abs(deviation[last])
    side = math.copysign(1.0, deviation[last])

    # crossing of the band edge, between the last sample outside and the next
    fraction = (over - band) / (over - side * deviation[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def settling_time(time, diff, common, event, diff_band, name="record"):
    if not time[0] <= event <= time[-1]:
        raise MeasureError(f"{name}: event at {event:g} s lies outside the record "
                           f"({time[0]:g} to {time[-1]:g} s)")
    exits = [band_exit(time, diff, diff_band), band_exit(time, common, COMMON_BAND)]
    settled = max([event] + [crossing for crossing in exits if crossing is not None])
    if time[-1] - settled < SETTLED_TAIL * (time[-1] - time[0]):
        raise MeasureError(f"{name}: last excursion at {settled:g} s leaves under "
                           f"{SETTLED_TAIL:.0%} of the record, not shown to be settled")
    return settled - event


def dac_step(low, high, name="event"):
    # every unit is on OUTN at 000000 and on OUTP at 111111
    step = (high - low) / (CODES - 1)
    if not step > 0:
        raise MeasureError(f"{name}: DAC step {step * 1e3:.4g} mV from V(000000) = {low:.6g} V "
                           f"and V(111111) = {high:.6g} V is not positive")
    return step


def window_mean(time, trace, window, name="record"):
    # Trapezoids between the samples inside the window, the charge as the
    # simulator integrated it: the trapezoidal rule's step-to-step ringing of a
    # capacitor's current cancels in them, where it would not in a plain mean.
    start, end = window
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"{name}: window {start:g} to {end:g} s lies outside the record "
                           f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{name}: fewer than two samples inside the window {start:g} to {end:g} s")
    times, values = time[inside], trace[inside]
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (times[-1] - times[0]))


def standby_current(time, supply, window, name="record"):
    # the mean over the window, once the current has stopped moving in it
    start, end = window
    middle = (start + end) / 2
    first, second = (window_mean(time, supply, half, name) for half in ((start, middle), (middle, end)))
    if abs(first - second) > max(STANDBY_DRIFT * max(abs(first), abs(second)), STANDBY_FLOOR):
        raise MeasureError(f"{name}: supply current with EN low moves from {first * 1e6:.4g} to "
                           f"{second * 1e6:.4g} uA over the window, not settled")
    current = window_mean(time, supply, window, name)
    if current < 0:
        raise MeasureError(f"{name}: supply current {current * 1e6:.4g} uA with EN low is negative")
    return current


def powerup_figures(folder):
    folder = Path(folder)
    events = read_events(folder / "events.txt")
    records = {}
    for which in SETTLE_EVENTS:
        for code in SETTLE_CODES:
            path = folder / f"settle_{which}_{code}.txt"
            records[which, code] = (path, read_record(path))

    figures, steps, standby = {}, {}, {}
    for which in SETTLE_EVENTS:
        finals = [records[which, code][1][1][-1] for code in SETTLE_CODES]
        steps[which] = dac_step(*finals, f"{which} records")
        for code in SETTLE_CODES:
            path, (time, diff, common, supply) = records[which, code]
            settle = settling_time(time, diff, common, events[which], STEP_BAND * steps[which], path)
            figures[f"settle_{which}_{code}_us"] = settle * 1e6
    for code in SETTLE_CODES:
        path = folder / f"standby_{code}.txt"
        time, _, _, supply = read_record(path)
        standby[code] = standby_current(time, supply, events["standby"], path)
    for which in SETTLE_EVENTS:
        figures[f"dac_step_{which}_mv"] = steps[which] * 1e3
    figures["settle_us"] = max(figures[f"settle_{which}_{code}_us"]
                               for which in SETTLE_EVENTS for code in SETTLE_CODES)
    figures["standby_current_ua"] = max(standby.values()) * 1e6
    return figures


# ---------------------------------------------------------------- post scripts

def run_post(name, figures):
    # Every figure is computed before the first is printed, so bad input never leaves a partial set.
    try:
        values = figures(run_folder())
    except MeasureError as error:
        sys.exit(f"{name}: {error}")
    for key, value in values.items():
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.6g}")
