"""Figures of the whole-circuit benches, computed from sampled waveforms.

Every function takes plain sequences of equal length with rising times and raises
ValueError on input that it cannot judge, so that a broken run never yields a figure.
"""
import math


def check_trace(times, *traces):
    """Raise ValueError unless the times rise strictly and every trace is finite and as long."""
    if len(times) < 2:
        raise ValueError("trace has fewer than two samples")
    for trace in traces:
        if len(trace) != len(times):
            raise ValueError("traces differ in length")
        if not all(math.isfinite(value) for value in trace):
            raise ValueError("trace holds a value that is not finite")
    if not all(math.isfinite(value) for value in times):
        raise ValueError("time holds a value that is not finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("time does not rise strictly")


def interpolate(times, values, at):
    """Linear interpolation of values at time at, which must lie within the trace."""
    if not times[0] <= at <= times[-1]:
        raise ValueError(f"time {at} lies outside the trace")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    weight = (at - times[low]) / span
    return values[low] + weight * (values[high] - values[low])


def charge(times, current, start, stop):
    """Trapezoidal integral of current from start to stop, in coulombs."""
    check_trace(times, current)
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError("integration window lies outside the trace")
    total = 0.0
    previous_time = start
    previous_value = interpolate(times, current, start)
    for time, value in zip(times, current):
        if time <= start:
            continue
        if time >= stop:
            break
        total += 0.5 * (value + previous_value) * (time - previous_time)
        previous_time, previous_value = time, value
    total += 0.5 * (interpolate(times, current, stop) + previous_value) * (stop - previous_time)
    return total


def edges(times, signal, threshold, rising=True):
    """Times at which signal crosses threshold upward (or downward), interpolated."""
    check_trace(times, signal)
    found = []
    for index in range(1, len(times)):
        before, after = signal[index - 1], signal[index]
        crossed = before < threshold <= after if rising else before > threshold >= after
        if crossed:
            weight = (threshold - before) / (after - before)
            found.append(times[index - 1] + weight * (times[index] - times[index - 1]))
    return found


def flip_pulses(times, inductor_current, level=1e-3, merge=5e-6):
    """Start and end of each flip: a pulse of |inductor current| at or above level.

    Lobes closer than merge seconds belong to one flip, because a switch opened after the
    current has reversed leaves a second lobe of the other sign right after the first.
    """
    check_trace(times, inductor_current)
    if level <= 0 or merge < 0:
        raise ValueError("level must be positive and merge not negative")
    pulses = []
    start = None
    previous_time, previous_value = times[0], abs(inductor_current[0])
    if previous_value >= level:
        start = previous_time
    for time, value in zip(times[1:], inductor_current[1:]):
        magnitude = abs(value)
        if start is None and magnitude >= level:
            weight = (level - previous_value) / (magnitude - previous_value)
            start = previous_time + weight * (time - previous_time)
        elif start is not None and magnitude < level:
            weight = (previous_value - level) / (previous_value - magnitude)
            stop = previous_time + weight * (time - previous_time)
            if pulses and start - pulses[-1][1] < merge:
                pulses[-1] = (pulses[-1][0], stop)
            else:
                pulses.append((start, stop))
            start = None
        previous_time, previous_value = time, magnitude
    if start is not None:
        raise ValueError(f"a flip that started at {start} s has not ended by the end of the trace")
    return pulses


def timely_flips(flip_starts, extrema, window_start, window_stop, allowed):
    """Extrema in the window that get exactly one flip start within allowed seconds after them.

    Returns 0 when any flip in the window starts outside those intervals.
    """
    if window_stop <= window_start or allowed <= 0:
        raise ValueError("empty window")
    inside = [time for time in flip_starts if window_start <= time < window_stop]
    targets = [time for time in extrema if window_start <= time < window_stop]
    if not targets:
        raise ValueError("no extremum in the window")
    count = 0
    claimed = 0
    for extremum in targets:
        near = [time for time in inside if extremum <= time <= extremum + allowed]
        claimed += len(near)
        if len(near) == 1:
            count += 1
    if claimed != len(inside):
        return 0
    return count


def flip_efficiency(times, harvester_voltage, start, stop):
    """|v| after a flip over |v| at its start; the flip must reverse the voltage."""
    check_trace(times, harvester_voltage)
    before = interpolate(times, harvester_voltage, start)
    after = interpolate(times, harvester_voltage, stop)
    if before == 0:
        raise ValueError("harvester voltage is zero at the flip start")
    if before * after > 0:
        raise ValueError("the flip did not reverse the harvester voltage")
    return abs(after) / abs(before)


def read_columns(path, names):
    """Read an ngspice wrdata file whose columns are time, value pairs in the order of names."""
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise ValueError(f"{path} is empty")
    width = 2 * len(names)
    columns = {name: [] for name in names}
    times = []
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise ValueError(f"{path}:{number}: {len(row)} columns, expected {width}")
        try:
            values = [float(word) for word in row]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
        times.append(values[0])
        for index, name in enumerate(names):
            columns[name].append(values[2 * index + 1])
    # ngspice repeats a time point at a breakpoint; keep the later sample
    kept_times, kept = [], {name: [] for name in names}
    for index, time in enumerate(times):
        if kept_times and time <= kept_times[-1]:
            if time < kept_times[-1]:
                raise ValueError(f"{path}: time runs backward at row {index + 1}")
            kept_times.pop()
            for name in names:
                kept[name].pop()
        kept_times.append(time)
        for name in names:
            kept[name].append(columns[name][index])
    check_trace(kept_times, *kept.values())
    return kept_times, kept


def first_reaching(times, signal, level, after):
    """First time after the given one at which |signal| reaches level."""
    check_trace(times, signal)
    previous_time, previous_value = None, None
    for time, value in zip(times, signal):
        magnitude = abs(value)
        if time >= after and magnitude >= level:
            if previous_time is None or previous_time < after or abs(previous_value) >= level:
                return time
            weight = (level - abs(previous_value)) / (magnitude - abs(previous_value))
            return previous_time + weight * (time - previous_time)
        previous_time, previous_value = time, value
    raise ValueError(f"|signal| never reaches {level} after {after}")


def detection_drop(times, harvester_voltage, inductor_current, reversal, level=1e-3):
    """Fall of |v| from the current reversal to the moment the flip current first reaches level."""
    check_trace(times, harvester_voltage, inductor_current)
    start = first_reaching(times, inductor_current, level, reversal)
    return abs(interpolate(times, harvester_voltage, reversal)) - abs(
        interpolate(times, harvester_voltage, start)
    )


def unprompted(events, causes, lag, lead=0.0):
    """Events that no cause precedes by at most lag seconds, or follows by at most lead."""
    if lag < 0 or lead < 0:
        raise ValueError("lag and lead must not be negative")
    return [event for event in events if not any(cause - lead <= event <= cause + lag for cause in causes)]


def code_changes(times, bits, threshold):
    """Times at which the binary code read from the bit traces (least significant first) changes."""
    if not bits:
        raise ValueError("no bit traces")
    check_trace(times, *bits)
    found = []
    previous = None
    for index, time in enumerate(times):
        code = sum(1 << position for position, bit in enumerate(bits) if bit[index] > threshold)
        if previous is not None and code != previous:
            found.append(time)
        previous = code
    return found


def power_good_time(times, power_good, store, store_min):
    """First time power-good is above half the store while the store is at store_min or more."""
    check_trace(times, power_good, store)
    for time, good, supply in zip(times, power_good, store):
        if supply >= store_min and good > supply / 2:
            return time
    raise ValueError("power-good never rose with the store in range")



def hold_windows(flip_rises, strobe_falls, stop):
    """Spans in which a hardened latch of the driver holds a state: from each rise of FLIP to the
    next fall of STROBE, which ends the flip's write-back, or to stop where no strobe follows."""
    windows = []
    for start in sorted(flip_rises):
        later = [fall for fall in strobe_falls if fall > start]
        end = min(later) if later else stop
        if end <= start:
            raise ValueError(f"a hold window starting at {start} ends before it")
        windows.append((start, end))
    return windows


def largest_step(times, windows):
    """Longest accepted time step that overlaps any of the windows, or 0.0 when none do.

    A step overlaps a window when it starts before the window ends and ends after it starts.
    """
    check_trace(times)
    largest = 0.0
    for start, end in windows:
        if end <= start:
            raise ValueError("a window ends before it starts")
        for earlier, later in zip(times, times[1:]):
            if earlier < end and later > start:
                largest = max(largest, later - earlier)
    return largest


def hold_step(times, store, flip, strobe, floor=2.0):
    """Longest step while a hardened latch of the driver holds a state: from each rise of FLIP to
    the next fall of STROBE, both read at half the store where the store is at floor or more."""
    check_trace(times, store, flip, strobe)

    def logic_edges(signal, rising):
        found = edges(times, [value - supply / 2 for value, supply in zip(signal, store)], 0.0, rising)
        return [edge for edge in found if interpolate(times, store, edge) >= floor]

    return largest_step(times, hold_windows(logic_edges(flip, True), logic_edges(strobe, False), times[-1]))


# a flip follows its detector edge once the driver's 0.5 us deglitch has passed, never sooner, and
# ends on done within a few gate delays; edges are read at half the store, so an effect may cross
# a little before its cause does
FLIP_LAG = (0.2e-6, 2e-6)
DONE_LAG = 100e-9
LEAD = 10e-9
# the inductor current reaches 1 mA within this after flip rises
CURRENT_LAG = 1e-6

CODE_BITS = 6
# codes loaded in reset are out by then, and the co-simulated tracker answers a strobe 10 us late
CODE_SETTLE = 50e-6
CODE_WINDOW = 20e-6
CODE_THRESHOLD = 0.9


def inconsistent_events(times, columns, store_voltage, pulses):
    """Events of a whole-circuit run that the circuit gives no cause for; empty for a consistent run.

    columns holds fire_a, fire_b, flip, done and strobe on the store's scale and code_a0.. code_b5
    on VDDL's; pulses are the inductor current's flip pulses. ngspice can accept a solution in
    which latches of the driver or the tracker have changed state on their own, and this names
    each such event.
    """
    check_trace(times, store_voltage)
    store = sorted(store_voltage)[len(times) // 2]
    if store <= 0:
        raise ValueError("the store is not up")

    def crossings(name, rising=True):
        return edges(times, columns[name], store / 2, rising)

    found = []
    flips = crossings("flip")
    fires = sorted(crossings("fire_a") + crossings("fire_b"))
    shortest, longest = FLIP_LAG
    for time in flips:
        before = [fire for fire in fires if fire <= time + LEAD]
        if not before or time - before[-1] > longest:
            found.append(f"flip rises at {time:.9f} s with no detector edge")
        elif time - before[-1] < shortest:
            found.append(f"flip rises at {time:.9f} s, {(time - before[-1]) * 1e9:.0f} ns after its detector edge")
    for time in unprompted(crossings("flip", rising=False), crossings("done"), DONE_LAG, LEAD):
        found.append(f"flip falls at {time:.9f} s with no done")
    for time in unprompted([start for start, _ in pulses], flips, CURRENT_LAG):
        found.append(f"inductor current starts at {time:.9f} s with no flip")

    strobes = crossings("strobe")
    changes = {}
    for side in "ab":
        bits = [columns[f"code_{side}{bit}"] for bit in range(CODE_BITS)]
        changes[side] = [time for time in code_changes(times, bits, CODE_THRESHOLD) if time > CODE_SETTLE]
        for time in unprompted(changes[side], strobes, CODE_WINDOW):
            found.append(f"code {side} changes at {time:.9f} s with no strobe")
    for strobe in strobes:
        moved = [side for side in "ab" if any(strobe <= time <= strobe + CODE_WINDOW for time in changes[side])]
        if len(moved) > 1:
            found.append(f"both codes change after the strobe at {strobe:.9f} s")
    return found
