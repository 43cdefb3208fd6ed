"""Serial test register of thetalin run in Icarus, as the tester drives it."""

import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "thetalin_serial.sv"
BUILD = ROOT / "build" / "rtl"
DRIVER_NAME = "register_driver.sv"
IMAGE_NAME = "register_sim.vvp"
TIMEOUT_S = 60

# The driver reads one operation a line (reset, te, frame, latch) and prints
# the register outputs after each one. sclk runs at 50 MHz and sle idles high.
DRIVER = """\
`timescale 1ns / 1ps

module register_driver;
  logic sclk = 1'b0, sdata = 1'b0, sle = 1'b1, rst_n = 1'b1, te = 1'b0;
  logic [4:0] trim;
  logic ven, ien;
  string path, operation, argument;
  int file, count;

  thetalin_serial dut (.*);

  initial begin
    if (!$value$plusargs("operations=%s", path)) $fatal(1, "no +operations file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while ($fscanf(file, "%s %s", operation, argument) == 2) begin
      // Icarus cannot take a case on strings, hence the if chain
      if (operation == "reset") begin
        rst_n = 1'b0;
        #10 rst_n = 1'b1;
        #10;
      end else if (operation == "te") begin
        te = argument == "1";
        #10;
      end else if (operation == "frame" || operation == "latch") begin
        sle = 1'b0;
        if (operation == "frame")
          for (int index = 0; index < argument.len(); index++) begin
            sdata = argument[index] == 8'h31;  // ASCII 1
            #10 sclk = 1'b1;
            #10 sclk = 1'b0;
          end
        #10 sle = 1'b1;
        #10;
      end else begin
        $fatal(1, "unknown operation %s", operation);
      end
      $display("out %b %b %b", trim, ven, ien);
      count++;
    end
    $display("done %0d", count);
    $finish(0);
  end
endmodule
"""


class RegisterSimError(RuntimeError):
    """The register simulation could not run or gave unknown outputs."""


@dataclass(frozen=True)
class Reset:
    pass


@dataclass(frozen=True)
class SetTestEnable:
    level: bool


@dataclass(frozen=True)
class Frame:
    """Bits in the order they are shifted in, so bits[0] is bit 7 of a full frame."""

    bits: tuple

    def __init__(self, bits):
        bits = tuple(int(bit) for bit in bits)
        if not bits or any(bit not in (0, 1) for bit in bits):
            raise ValueError(f"a frame needs one or more bits of 0 or 1, got {bits}")
        object.__setattr__(self, "bits", bits)


@dataclass(frozen=True)
class LatchPulse:
    """A lone sle pulse with no sclk edge."""


@dataclass(frozen=True)
class Outputs:
    trim: int
    ven: int
    ien: int


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise RegisterSimError(f"{name} is not on PATH; Icarus Verilog is needed")
    return path


def compile_register(build_dir=None, rtl=RTL):
    """Compile the RTL and driver once into build_dir, reusing a newer image."""
    iverilog = _tool("iverilog")
    build_dir = Path(build_dir) if build_dir is not None else BUILD
    build_dir.mkdir(parents=True, exist_ok=True)
    rtl = Path(rtl)
    if not rtl.is_file():
        raise RegisterSimError(f"RTL source {rtl} is missing")

    driver = build_dir / DRIVER_NAME
    if not driver.is_file() or driver.read_text() != DRIVER:
        driver.write_text(DRIVER)
    image = build_dir / IMAGE_NAME
    newest_source = max(rtl.stat().st_mtime, driver.stat().st_mtime)
    if image.is_file() and image.stat().st_mtime >= newest_source:
        return image

    # Compile to a private name first, because other runs may be reading the image.
    partial = build_dir / f"{IMAGE_NAME}.{os.getpid()}"
    result = subprocess.run(
        [iverilog, "-g2012", "-o", str(partial), str(rtl), str(driver)],
        capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0:
        partial.unlink(missing_ok=True)
        raise RegisterSimError(
            f"iverilog failed on {rtl} (exit {result.returncode}):\n{result.stderr.strip()}")
    os.replace(partial, image)
    return image


def _operation_line(operation):
    if isinstance(operation, Reset):
        return "reset 0"
    if isinstance(operation, SetTestEnable):
        return f"te {int(bool(operation.level))}"
    if isinstance(operation, Frame):
        return "frame " + "".join(str(bit) for bit in operation.bits)
    if isinstance(operation, LatchPulse):
        return "latch 0"
    raise TypeError(f"unknown register operation {operation!r}")


def parse_outputs(line):
    """Outputs from one driver line, refusing any x or z bit."""
    fields = line.split()
    if len(fields) != 4 or fields[0] != "out":
        raise RegisterSimError(f"unexpected driver line {line!r}")
    trim, ven, ien = fields[1:]
    if len(trim) != 5 or any(bit not in "01" for bit in trim + ven + ien):
        raise RegisterSimError(f"unknown register output: trim={trim} ven={ven} ien={ien}")
    return Outputs(int(trim, 2), int(ven), int(ien))


def run(operations, build_dir=None, rtl=RTL):
    """Run the operations in one vvp run and return the outputs after each."""
    lines = [_operation_line(operation) for operation in operations]
    image = compile_register(build_dir, rtl)
    vvp = _tool("vvp")

    with tempfile.TemporaryDirectory(prefix="register_sim_") as scratch:
        listing = Path(scratch) / "operations.txt"
        listing.write_text("".join(line + "\n" for line in lines))
        result = subprocess.run(
            [vvp, "-n", str(image), f"+operations={listing}"],
            capture_output=True, text=True, timeout=TIMEOUT_S, cwd=scratch)

    report = result.stdout.splitlines()
    if result.returncode != 0 or "ERROR" in result.stderr or f"done {len(lines)}" not in report:
        raise RegisterSimError(
            f"vvp failed (exit {result.returncode}):\n{result.stdout}{result.stderr}".strip())
    return [parse_outputs(line) for line in report if line.startswith("out ")]
