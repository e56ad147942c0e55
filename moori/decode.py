"""Static control lines of the analog leaves, in the form that rx_logic drives them."""

DAC_CODES = range(-64, 64)
PHASE_CODES = 64

# offset_dac: binary-weighted unit enables, dacp side for negative codes, dacn side for positive
DAC_P_LINES = [f"p{k}" for k in range(7)]
DAC_N_LINES = [f"n{k}" for k in range(6)]
DAC_LINES = DAC_P_LINES + DAC_N_LINES

# phase_interpolator: quadrant selects and thermometer, each with its complement
PHASE_LINES = (["s0", "s0b", "s1", "s1b"] + [f"t{k}" for k in range(1, 17)]
               + [f"t{k}b" for k in range(1, 17)])


def _whole(value, low, high, what):
    if isinstance(value, bool) or int(value) != value or not low <= value <= high:
        raise ValueError(f"{what} {value!r} is outside {low}..{high}")
    return int(value)


def dac_lines(code):
    """Unit enables of one offset DAC for a code from -64 to +63, one side only.

    A positive code sinks its magnitude from dacn and a negative one from dacp, as the
    two's complement DAC did, so every code keeps its meaning.
    """
    code = _whole(code, -64, 63, "DAC code")
    magnitude = abs(code)
    p = magnitude if code < 0 else 0
    n = magnitude if code > 0 else 0
    lines = {name: (p >> k) & 1 for k, name in enumerate(DAC_P_LINES)}
    lines.update({name: (n >> k) & 1 for k, name in enumerate(DAC_N_LINES)})
    return lines


def phase_select(code):
    """(s0, s1, thermometer) of a phase code, thermometer[k - 1] being line t_k."""
    code = _whole(code, 0, PHASE_CODES - 1, "phase code")
    quadrant, position = divmod(code, 16)
    s0 = 1 if quadrant in (1, 2) else 0
    s1 = 1 if quadrant >= 2 else 0
    high = position if quadrant % 2 == 0 else 16 - position
    return s0, s1, [1 if k < high else 0 for k in range(16)]


def phase_lines(code):
    """Every line of one interpolator for a phase code, complements included."""
    s0, s1, thermometer = phase_select(code)
    lines = {"s0": s0, "s0b": 1 - s0, "s1": s1, "s1b": 1 - s1}
    lines.update({f"t{k}": bit for k, bit in enumerate(thermometer, start=1)})
    lines.update({f"t{k}b": 1 - bit for k, bit in enumerate(thermometer, start=1)})
    return lines
