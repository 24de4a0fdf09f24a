CODES = 64
STEPS = 8


def thermometer_count(weight):
    """Units on the odd phase, or None when weight is not a thermometer code."""
    count = bin(weight & 0xFF).count("1")
    if weight != (1 << count) - 1:
        return None
    return count


def decode_code(sel_even, sel_odd, weight):
    """Interpolator code from the selects and weight, or None for an illegal setting."""
    units = thermometer_count(weight)
    if units is None:
        return None
    even = 2 * sel_even
    odd = 2 * sel_odd + 1
    if units == 0:
        return STEPS * even
    if units == STEPS:
        return STEPS * odd
    if odd == (even + 1) % 8:
        return STEPS * even + units
    if even == (odd + 1) % 8:
        return (STEPS * odd + STEPS - units) % CODES
    return None


def code_distance(start, end):
    """Signed shortest distance between two codes."""
    return (end - start + CODES // 2) % CODES - CODES // 2


def gray_to_binary(value):
    result = 0
    while value:
        result ^= value
        value >>= 1
    return result


def step_faults(samples):
    """Faults in successive (sel_even, sel_odd, weight) samples, one per clk625 cycle."""
    faults = []
    for index in range(1, len(samples)):
        before, after = samples[index - 1], samples[index]
        if before == after:
            continue
        units_before = thermometer_count(before[2])
        units_after = thermometer_count(after[2])
        code_before = decode_code(*before)
        code_after = decode_code(*after)
        if None in (units_before, units_after, code_before, code_after):
            faults.append((index, "illegal setting"))
            continue
        even_moved = before[0] != after[0]
        odd_moved = before[1] != after[1]
        weight_moved = before[2] != after[2]
        if (even_moved or odd_moved) and weight_moved:
            faults.append((index, "select and weight together"))
        if even_moved and STEPS - units_before != 0:
            faults.append((index, "even select moved under current"))
        if odd_moved and units_before != 0:
            faults.append((index, "odd select moved under current"))
        if abs(units_after - units_before) > 1:
            faults.append((index, "more than one unit"))
        if abs(code_distance(code_before, code_after)) > 1:
            faults.append((index, "more than one code"))
    return faults


def boundaries_crossed(samples):
    """Segment boundaries crossed upward and downward, as sets of the upper code (8, 16, ..., 64)."""
    upward, downward = set(), set()
    codes = [decode_code(*sample) for sample in samples]
    for before, after in zip(codes, codes[1:]):
        if before is None or after is None or before == after:
            continue
        step = code_distance(before, after)
        if step == 1 and after % STEPS == 0:
            upward.add(after or CODES)
        if step == -1 and before % STEPS == 0:
            downward.add(before or CODES)
    return upward, downward


def held_recently(history, time, window):
    """Values held at any time in (time - window, time], from a list of (time, value) changes."""
    values = set()
    current = None
    for change_time, value in history:
        if change_time <= time - window:
            current = value
        elif change_time <= time:
            values.add(value)
        else:
            break
    if current is not None:
        values.add(current)
    return values
