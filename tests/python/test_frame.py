"""Register frames, from a code to the levels a deck drives and back."""

import pytest

from thetalin import frame, twotone


def test_bits_msb_first():
    assert frame.bits(0b10110) == (0, 0, 0, 1, 0, 1, 1, 0)
    assert frame.bits(31, frame.SEL_COPY) == (0, 1, 0, 1, 1, 1, 1, 1)
    assert frame.bits(0, frame.SEL_VB) == (0, 0, 1, 0, 0, 0, 0, 0)
    assert frame.bits(0, reserved=1) == (1, 0, 0, 0, 0, 0, 0, 0)


@pytest.mark.parametrize("code, sel, reserved", [(32, 0, 0), (-1, 0, 0), (0, 4, 0), (0, -1, 0), (0, 0, 2)])
def test_bits_out_of_range(code, sel, reserved):
    with pytest.raises(frame.FrameError):
        frame.bits(code, sel, reserved)


@pytest.mark.parametrize("code", range(frame.CODES))
@pytest.mark.parametrize("sel", range(4))
def test_decode_inverts_bits(code, sel):
    assert frame.decode(frame.bits(code, sel)) == (sel, code)


@pytest.mark.parametrize("bits", [
    (0, 0, 0, 1, 0, 1, 1),
    (0, 0, 0, 0, 1, 0, 1, 1, 0),
    (1, 0, 0, 1, 0, 1, 1, 0),
    (0, 0, 0, 2, 0, 1, 1, 0),
], ids=["7 bits", "9 bits", "bit 7 set", "not a bit"])
def test_decode_refuses_what_the_register_ignores(bits):
    with pytest.raises(frame.FrameError):
        frame.decode(bits)


def test_output_levels():
    assert frame.output_levels(0b10110) == {
        "trim0": 0, "trim1": 1, "trim2": 1, "trim3": 0, "trim4": 1, "ven": 0, "ien": 0}
    assert frame.output_levels(1, frame.SEL_VB)["ven"] == 1
    assert frame.output_levels(1, frame.SEL_COPY)["ien"] == 1
    assert frame.output_levels(1, frame.SEL_COPY, test_enable=False)["ien"] == 0
    assert frame.output_levels(1, frame.SEL_UNUSED) == frame.output_levels(1)


def test_deck_builder_takes_levels_from_the_frame():
    # the two-tone deck reaches the register map only through the frame module
    source = (twotone.ROOT / "thetalin" / "twotone.py").read_text()
    assert "search" not in source
    deck = twotone.two_tone_deck(9, -30.0, 1.8, header="h.spice", netlist="n.spice", sel=frame.SEL_COPY)
    levels = frame.output_levels(9, frame.SEL_COPY)
    for pin, level in levels.items():
        assert f"V{pin.upper()} {pin} 0 DC {1.8 * level:g}" in deck
