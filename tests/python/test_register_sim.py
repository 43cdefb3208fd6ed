"""Serial test register in Icarus, driven through thetalin.register_sim."""

import pytest

from thetalin import register_sim
from thetalin.register_sim import (
    Frame, LatchPulse, Outputs, RegisterSimError, Reset, SetTestEnable)
from thetalin.frame import FrameError
from thetalin.frame import bits as frame_bits

RESET_OUTPUTS = Outputs(trim=16, ven=0, ien=0)


@pytest.fixture(scope="module")
def build_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("register_build")


def run(operations, build_dir):
    outputs = register_sim.run(operations, build_dir=build_dir)
    assert len(outputs) == len(operations)
    return outputs


def test_frame_bits_msb_first():
    assert frame_bits(1) == (0, 0, 0, 0, 0, 0, 0, 1)
    assert frame_bits(16, sel=2) == (0, 1, 0, 1, 0, 0, 0, 0)
    assert frame_bits(0, reserved=1)[0] == 1
    with pytest.raises(FrameError):
        frame_bits(32)


def test_reset_values(build_dir):
    outputs = run([Reset(), SetTestEnable(True), Frame(frame_bits(9, 1)), Reset()], build_dir)
    assert outputs[0] == RESET_OUTPUTS
    assert outputs[1] == RESET_OUTPUTS
    assert outputs[2] == Outputs(9, 1, 0)
    assert outputs[3] == RESET_OUTPUTS


def test_good_frame_loads(build_dir):
    outputs = run([Reset(), Frame(frame_bits(1)), Frame(frame_bits(30))], build_dir)
    assert outputs[1] == Outputs(1, 0, 0)
    assert outputs[2] == Outputs(30, 0, 0)


@pytest.mark.parametrize("bits", [
    frame_bits(5)[1:],
    (0,) + frame_bits(5),
    frame_bits(5) + (0,),
    frame_bits(5, reserved=1),
], ids=["7 bits", "9 bits, leading pad", "9 bits, trailing pad", "bit 7 set"])
def test_bad_frame_changes_nothing(build_dir, bits):
    outputs = run([Reset(), Frame(frame_bits(3, 2)), SetTestEnable(True), Frame(bits)],
                  build_dir)
    assert outputs[2] == Outputs(3, 0, 1)
    assert outputs[3] == Outputs(3, 0, 1)


def test_lone_latch_changes_nothing(build_dir):
    outputs = run([Reset(), Frame(frame_bits(12)), LatchPulse(), LatchPulse(),
                   Frame(frame_bits(13))], build_dir)
    assert [output.trim for output in outputs] == [16, 12, 12, 12, 13]


def test_slipped_current_frame_keeps_current_reading(build_dir):
    current = frame_bits(8, sel=2)
    outputs = run([Reset(), SetTestEnable(True), Frame(current), Frame((0,) + current),
                   Frame(current[1:])], build_dir)
    assert outputs[2:] == [Outputs(8, 0, 1)] * 3


def test_test_enable_gates_multiplexer(build_dir):
    outputs = run([
        Reset(),
        Frame(frame_bits(4, 1)), SetTestEnable(True), SetTestEnable(False),
        Frame(frame_bits(4, 2)), SetTestEnable(True),
        Frame(frame_bits(4, 3)),
        Frame(frame_bits(4, 0)),
    ], build_dir)
    enables = [(output.ven, output.ien) for output in outputs]
    assert enables == [(0, 0), (0, 0), (1, 0), (0, 0), (0, 0), (0, 1), (0, 0), (0, 0)]


def test_unknown_outputs_raise(build_dir):
    with pytest.raises(RegisterSimError, match="unknown register output"):
        register_sim.run([SetTestEnable(False)], build_dir=build_dir)


def test_missing_icarus_raises(build_dir, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(RegisterSimError, match="iverilog is not on PATH"):
        register_sim.run([Reset()], build_dir=build_dir)


def test_compile_failure_raises(tmp_path):
    broken = tmp_path / "thetalin_serial.sv"
    broken.write_text("module thetalin_serial (input logic sclk;\nendmodule\n")
    with pytest.raises(RegisterSimError, match="iverilog failed"):
        register_sim.run([Reset()], build_dir=tmp_path / "build", rtl=broken)


def test_empty_frame_refused():
    with pytest.raises(ValueError):
        Frame([])
