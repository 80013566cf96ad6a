# Pass-fail and pushout criteria on an output waveform

RAIL_SHARE = 0.1


def _value_at(times, values, time):
    for number in range(1, len(times)):
        if times[number] >= time:
            earlier, later = times[number - 1], times[number]
            share = 0.0 if later == earlier else (time - earlier) / (later - earlier)
            return values[number - 1] + share * (values[number] - values[number - 1])
    raise ValueError(f"the waveform ends at {times[-1]:.4g} s, before {time:.4g} s")


def last_crossing(times, values, level, after):
    """The last time after `after` at which the waveform crosses `level`, or None."""
    found = None
    for number in range(1, len(times)):
        if times[number] <= after:
            continue
        low, high = values[number - 1], values[number]
        if (low - level) * (high - level) < 0 or (high == level and low != level):
            share = (level - low) / (high - low)
            found = times[number - 1] + share * (times[number] - times[number - 1])
    return found


def pass_fail(times, values, expected, vdd, end):
    """The output sits within 10% of the expected rail at the end of the window (the next active edge)."""
    value = _value_at(times, values, end)
    return value >= (1 - RAIL_SHARE) * vdd if expected else value <= RAIL_SHARE * vdd


def clock_to_output(times, values, vdd, clock):
    """Delay from the clock's 50% crossing to the output's last 50% crossing, or None."""
    crossing = last_crossing(times, values, vdd / 2, clock)
    return None if crossing is None else crossing - clock


def pushout(times, values, expected, vdd, clock, end, reference, share):
    """Pass-fail holds and the clock-to-output delay is at most (1 + share) times the reference."""
    if not pass_fail(times, values, expected, vdd, end):
        return False
    delay = clock_to_output(times, values, vdd, clock)
    return delay is not None and delay <= (1 + share) * reference


def _window(times, values, start, end):
    """The samples of a waveform from start to end, with its values at both ends."""
    inside = [value for time, value in zip(times, values) if start < time < end]
    return [_value_at(times, values, start), *inside, _value_at(times, values, end)]


def _falls_through(times, values, level, after, end):
    """Whether the waveform falls through a level between after and end."""
    window = [(time, value) for time, value in zip(times, values) if after < time <= end]
    return any(earlier >= level > later for (_, earlier), (_, later) in zip(window, window[1:]))


def gate_stores_one(times, values, vdd, clock, end):
    """A clock gate storing 1: GCLK rises once, through 90% of the rail after the clock's 50% crossing,
    and stays high until the end of the CLK-high phase. It may never fall back through 90%, nor
    through 10%, which a runt pulse before the rise would."""
    high, low = (1 - RAIL_SHARE) * vdd, RAIL_SHARE * vdd
    # a waveform that ends before the CLK-high phase does raises here
    _value_at(times, values, end)
    risen = any(clock < time <= end and value >= high for time, value in zip(times, values))
    return (risen and not _falls_through(times, values, high, clock, end)
            and not _falls_through(times, values, low, clock, end))


def gate_stores_zero(times, values, vdd, start, end):
    """A clock gate storing 0: GCLK stays within 10% of ground from the start of the clock's rise until
    the end of the CLK-high phase."""
    return max(_window(times, values, start, end)) <= RAIL_SHARE * vdd
