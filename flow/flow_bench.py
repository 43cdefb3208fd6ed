"""Stock OpenROAD flow on the serial register, then its routing, slack and leakage figures and a netlist test."""

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TMPDIR_LIMIT = 35
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow" / "orfs"
DESIGN = "sky130hd/thetalin_serial/base"
TESTBENCH = ROOT / "tests" / "rtl" / "tb_thetalin_serial.sv"

NUMBER = r"-?\d+(?:\.\d+)?"
SCIENTIFIC = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def fail(message):
    print(f"flow_bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment(temporary):
    env = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)

    # Yosys keeps a Liberty cache and a history, and the flow's image export
    # starts Qt, so their scratch and state folders are moved into the run.
    scratch = WORK / "scratch"
    folders = {
        "HOME": scratch / "home",
        "XDG_RUNTIME_DIR": scratch / "runtime",
        "XDG_CACHE_HOME": scratch / "cache",
        "XDG_CONFIG_HOME": scratch / "config",
        "XDG_DATA_HOME": scratch / "data",
        "XDG_STATE_HOME": scratch / "state",
    }
    for name, folder in folders.items():
        folder.mkdir(parents=True, exist_ok=True, mode=0o700)
        env[name] = str(folder)

    # Yosys hangs in ABC when TMPDIR is longer than 35 characters and no terminal
    # type is set (doc/notes/flow-abc-hang.rst), so the scratch folder for it is short.
    if len(str(temporary)) > TMPDIR_LIMIT:
        fail(f"TMPDIR {temporary} is longer than {TMPDIR_LIMIT} characters")
    env["TMPDIR"] = str(temporary)
    return env


def flow_make(env, flow_home, targets, log_path):
    # Make runs from the work folder, because the final stage writes a scratch
    # file into the current folder and the flow's own folder must stay untouched.
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={WORK}",
        f"FLOW_HOME={flow_home}",
        *targets,
    ]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=WORK, env=env, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"make {' '.join(targets)} exited with {result.returncode}, see {log_path}")
    return log_path.read_text()


def flow_setting(env, flow_home, name):
    text = flow_make(env, flow_home, [f"print-{name}"], WORK / f"print_{name}.log")
    found = re.findall(rf"^{name}: (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        fail(f"the flow gives no single value of {name}")
    return found[0]


def route_violations():
    metrics_path = WORK / "logs" / DESIGN / "5_2_route.json"
    report_path = WORK / "reports" / DESIGN / "5_route_drc.rpt"
    if not metrics_path.is_file():
        fail(f"missing {metrics_path}")
    if not report_path.is_file():
        fail(f"missing {report_path}")

    try:
        metrics = json.loads(metrics_path.read_text())
    except json.JSONDecodeError as error:
        fail(f"{metrics_path} does not parse: {error}")
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or isinstance(count, bool):
        fail(f"{metrics_path} has no integer detailedroute__route__drc_errors")

    # The report and the metric must agree, or one of them is stale.
    listed = len(re.findall(r"^\s*violation type:", report_path.read_text(), re.MULTILINE))
    if listed != count:
        fail(f"{report_path} lists {listed} violations, the metrics {count}")
    return count


def corner_report(env, corner, liberty, threads):
    results = WORK / "results" / DESIGN
    env = dict(env)
    env.update({
        "SLACK_LIBERTY": str(liberty),
        "SLACK_ODB": str(results / "6_final.odb"),
        "SLACK_SPEF": str(results / "6_final.spef"),
        "SLACK_SDC": str(FLOW / "constraint.sdc"),
    })
    log_path = WORK / f"slack_{corner}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-threads", threads,
             "-exit", str(FLOW / "slack.tcl")],
            env=env, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text()
    if result.returncode != 0:
        fail(f"OpenROAD exited with {result.returncode} at the {corner} corner, see {log_path}")
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        fail(f"OpenROAD reported an error at the {corner} corner, see {log_path}")
    return log_path, text


def corner_slacks(corner, log_path, text):
    slacks = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^corner_{kind}_slack ({NUMBER})$", text, re.MULTILINE)
        if len(found) != 1:
            fail(f"no single {kind} slack in {log_path}")
        value = float(found[0])
        # OpenSTA gives a huge slack when no path is timed at all.
        if abs(value) > 1e3:
            fail(f"{kind} slack {value} at the {corner} corner means no timed path")
        slacks[kind] = value
    return slacks


def corner_leakage(corner, log_path, text):
    header = re.findall(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$\n"
                        r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$",
                        text, re.MULTILINE)
    if len(header) != 1:
        fail(f"no single power report in watts in {log_path}")
    rows = re.findall(rf"^Total\s+({SCIENTIFIC})\s+({SCIENTIFIC})\s+({SCIENTIFIC})"
                      rf"\s+({SCIENTIFIC})\s+{NUMBER}%\s*$", text, re.MULTILINE)
    if len(rows) != 1:
        fail(f"no single Total row in the power report of {log_path}")
    leakage = float(rows[0][2])
    if not leakage > 0:
        fail(f"leakage {rows[0][2]} W at the {corner} corner is not positive, see {log_path}")
    return leakage


def supply_voltage(liberty):
    found = re.findall(rf"^\s*nom_voltage\s*:\s*({NUMBER})\s*;", liberty.read_text(), re.MULTILINE)
    if len(found) != 1:
        fail(f"no single nom_voltage in {liberty}")
    voltage = float(found[0])
    if not voltage > 0:
        fail(f"nom_voltage {voltage} of {liberty} is not positive")

    # Corner names end in the supply (1v95), which must match the library's own.
    named = re.search(r"_(\d+)v(\d+)\.lib$", liberty.name)
    if named and abs(float(f"{named[1]}.{named[2]}") - voltage) > 1e-6:
        fail(f"{liberty.name} is named for another supply than its nom_voltage {voltage} V")
    return voltage


def netlist_failures(env):
    """The register's own testbench on the routed netlist, with the kit's cell models."""
    cells = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    netlist = WORK / "results" / DESIGN / "6_final.v"
    for path in (cells / "primitives.v", cells / "sky130_fd_sc_hd.v", netlist, TESTBENCH):
        if not path.is_file():
            fail(f"missing {path}")
    image = WORK / "netlist_test.vvp"
    log_path = WORK / "netlist_test.log"
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image),
             str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v"), str(netlist), str(TESTBENCH)],
            env=env, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            fail(f"iverilog exited with {result.returncode} on the routed netlist, see {log_path}")
        # The testbench stops with a fatal error after it has printed its counts
        # when a check fails, so the counts decide and not the exit code.
        subprocess.run(["vvp", "-n", str(image)], env=env, stdin=subprocess.DEVNULL,
                       stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text()
    counts = {}
    for name in ("failures", "unknown_outputs"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            fail(f"no single {name} count in {log_path}")
        counts[name] = int(found[0])
    return counts["failures"] + counts["unknown_outputs"]


def main():
    if "FLOW_HOME" not in os.environ or "PDK_ROOT" not in os.environ:
        fail("FLOW_HOME and PDK_ROOT must be set")
    flow_home = Path(os.environ["FLOW_HOME"])

    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    with tempfile.TemporaryDirectory(prefix="flow_bench_", dir="/tmp") as temporary:
        env = environment(temporary)

        corners = {corner: Path(flow_setting(env, flow_home, f"{corner.upper()}_LIB_FILES"))
                   for corner in ("slow", "fast", "leakage")}
        for liberty in corners.values():
            if not liberty.is_file():
                fail(f"missing {liberty}")
        threads = flow_setting(env, flow_home, "NUM_CORES")

        flow_make(env, flow_home, ["finish"], WORK / "flow.log")
        violations = route_violations()
        reports = {corner: corner_report(env, corner, liberty, threads)
                   for corner, liberty in corners.items()}
        netlist = netlist_failures(env)

    slacks = [corner_slacks(corner, *reports[corner]) for corner in ("slow", "fast")]
    currents = {corner: corner_leakage(corner, *reports[corner]) / supply_voltage(corners[corner]) * 1e6
                for corner in ("leakage", "fast")}

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(item['setup'] for item in slacks):.4f}")
    print(f"hold_slack_ns = {min(item['hold'] for item in slacks):.4f}")
    print(f"leakage_ua = {currents['leakage']:.4g}")
    print(f"leakage_fast_cold_ua = {currents['fast']:.4g}")
    print(f"netlist_failures = {netlist}")


if __name__ == "__main__":
    main()
