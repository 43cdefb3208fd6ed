"""Frames of the serial test register and the levels they leave on its outputs."""

CODES = 32

SEL_OFF = 0
SEL_VB = 1
SEL_COPY = 2
SEL_UNUSED = 3

BITS = 8


class FrameError(ValueError):
    """Not a frame that the register takes."""


def bits(code, sel=SEL_OFF, reserved=0):
    """The eight bits of a frame, MSB first: reserved, sel[1:0], trim[4:0].

    A frame with bit 7 set is ignored by the register; it can be built here
    only so that a test can shift one in.
    """
    if not 0 <= code < CODES:
        raise FrameError(f"trim code {code} is outside 0..{CODES - 1}")
    if not 0 <= sel <= SEL_UNUSED:
        raise FrameError(f"sel {sel} is outside 0..{SEL_UNUSED}")
    if reserved not in (0, 1):
        raise FrameError(f"bit 7 must be 0 or 1, not {reserved}")
    word = reserved << 7 | sel << 5 | code
    return tuple(word >> shift & 1 for shift in range(BITS - 1, -1, -1))


def decode(frame):
    """(sel, code) of a frame that the register copies to its outputs."""
    frame = tuple(frame)
    if len(frame) != BITS or any(bit not in (0, 1) for bit in frame):
        raise FrameError(f"a frame is {BITS} bits of 0 or 1, not {frame}")
    word = int("".join(str(bit) for bit in frame), 2)
    if word >> 7:
        raise FrameError(f"bit 7 of {frame} is set, so the register ignores it")
    return (word >> 5) & 3, word & (CODES - 1)


def output_levels(code, sel=SEL_OFF, test_enable=True):
    """Logic levels (0 or 1) of trim0..trim4, ven and ien after a frame is latched."""
    sel, code = decode(bits(code, sel))
    levels = {f"trim{index}": code >> index & 1 for index in range(5)}
    levels["ven"] = int(test_enable and sel == SEL_VB)
    levels["ien"] = int(test_enable and sel == SEL_COPY)
    return levels
