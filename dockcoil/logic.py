# ==========================================================================
# logic.py    Trim FSM bench, reset test and flow figures
# ==========================================================================

import argparse
import math
import os
import re
import resource
import shutil
import sys
from pathlib import Path

from . import model
from .process import FSM_SOURCES, HD_DEFINES, environment_path, kit_models, run
from .report import figures_main
from .waveform import InputError

ROOT = Path(__file__).resolve().parent.parent

RESET_BENCH   = "benches/fsm_reset_tb.sv"
RESET_TIMEOUT = 300
FLOW_TIMEOUT  = 12 * 60
STA_TIMEOUT   = 120

FLOW_REPORTS = Path("reports/sky130hd/trim_fsm/base")
FLOW_FOLDERS = ("results", "reports", "logs", "objects")
CORNERS      = ("slow", "fast")

# Slack beyond this many nanoseconds means that nothing was timed
SLACK_LIMIT_NS = 1e3


# ==========================================================================
# Run folder
# ==========================================================================

def output_folder(default):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / default)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ==========================================================================
# Reset test
# ==========================================================================

RESET_CASE   = re.compile(r"fsm_reset case (\S+) unknown (\d+)")
RESET_RESULT = re.compile(r"fsm_reset result cases (\d+) unknown_outputs (\d+)")


def parse_reset(text):
    """Unknown output bits summed over the cases, checked against the total."""
    cases = {}
    results = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("fsm_reset "):
            continue
        case = RESET_CASE.fullmatch(line)
        result = RESET_RESULT.fullmatch(line)
        if case:
            name = case.group(1)
            if name in cases:
                raise InputError(f"case {name} reported twice")
            cases[name] = int(case.group(2))
        elif result:
            results.append((int(result.group(1)), int(result.group(2))))
        else:
            raise InputError(f"unreadable line: {line}")
    if not results:
        raise InputError("no result line")
    if len(results) > 1:
        raise InputError("more than one result line")
    count, total = results[0]
    if count == 0 or count != len(cases):
        raise InputError(f"result names {count} cases, {len(cases)} reported")
    if sum(cases.values()) != total:
        raise InputError(f"result gives {total} unknown outputs, cases add to "
                         f"{sum(cases.values())}")
    return total


def reset_test(folder, design=None):
    image = folder / "fsm_reset.vvp"
    design = design or [ROOT / source for source in FSM_SOURCES]
    sources = [ROOT / RESET_BENCH] + list(design)
    command = (["iverilog", "-g2012", *HD_DEFINES, "-s", "fsm_reset_tb", "-o", str(image)]
               + [str(path) for path in sources + kit_models()])
    run(command, folder, RESET_TIMEOUT, log=folder / "iverilog.log")
    output = run(["vvp", "-n", str(image)], folder, RESET_TIMEOUT, log=folder / "vvp.log")
    return {"unknown_outputs": parse_reset(output)}


# ==========================================================================
# Self-checking bench around the model
# ==========================================================================

FSM_BENCH   = "benches/fsm_tb.sv"
FSM_PARAMS  = "model/params_tt.par"
FSM_TIMEOUT = 300

FSM_FAIL   = re.compile(r"FAIL (.+)")
FSM_COUNTS = re.compile(r"(checks|failures) = (\d+)")


def parse_fsm(text):
    """Failures of the bench, checked against its FAIL lines and verdict."""
    fails = 0
    counts = {}
    verdicts = []
    for line in text.splitlines():
        line = line.strip()
        count = FSM_COUNTS.fullmatch(line)
        if FSM_FAIL.fullmatch(line):
            fails += 1
        elif count:
            if count.group(1) in counts:
                raise InputError(f"{count.group(1)} printed twice")
            counts[count.group(1)] = int(count.group(2))
        elif line.startswith("BENCH "):
            verdicts.append(line)
    if set(counts) != {"checks", "failures"}:
        raise InputError("the bench printed no check and failure counts")
    if len(verdicts) != 1 or verdicts[0] not in ("BENCH PASS", "BENCH FAIL"):
        raise InputError(f"the bench ended with {verdicts or 'no verdict'}")
    if counts["checks"] == 0:
        raise InputError("the bench made no check")
    if counts["failures"] != fails:
        raise InputError(f"{counts['failures']} failures counted, {fails} FAIL lines")
    if (verdicts[0] == "BENCH PASS") != (fails == 0):
        raise InputError(f"{verdicts[0]} with {fails} failures")
    return fails


def fsm_bench(folder):
    image = model.build(folder, "fsm_tb", FSM_BENCH)
    output = run(["vvp", "-n", str(image), f"+params={ROOT / FSM_PARAMS}"], folder,
                 FSM_TIMEOUT, log=folder / "vvp.log")
    return {"failures": parse_fsm(output)}


# ==========================================================================
# Flow
# ==========================================================================

FIGURE = re.compile(r"([a-z_]+) = (\S+)")


def parse_figures(text, names):
    """The named 'name = number' lines of an OpenROAD log, each exactly once."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in values:
            raise InputError(f"{name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise InputError(f"{name} is not a number: {match.group(2)}") from None
        if not math.isfinite(value):
            raise InputError(f"{name} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise InputError(f"missing {', '.join(missing)}")
    return values


def count_route_violations(path):
    """Violations listed in the detailed router's DRC report."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    count = sum(1 for line in text.splitlines()
                if line.strip().startswith("violation type:"))
    if count == 0 and text.strip():
        raise InputError(f"{path}: content but no violation entries")
    return count


def worst_slack(corners, name):
    """Smallest slack over the corners."""
    values = [figures[name] for figures in corners.values()]
    for value in values:
        if abs(value) > SLACK_LIMIT_NS:
            raise InputError(f"{name} of {value} ns, so no path was timed")
    return min(values)


def flow_script(folder, script, stem, extra):
    # Yosys's abc can hang with a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp", **extra)
    command = ["make", "-f", str(environment_path("FLOW_HOME") / "Makefile"),
               f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={folder}"]
    if script:
        command += ["run", f"RUN_SCRIPT={ROOT / 'flow' / script}",
                    f"RUN_LOG_NAME_STEM={stem}"]
    timeout = STA_TIMEOUT if script else FLOW_TIMEOUT
    return run(command, folder, timeout, log=folder / f"{stem}.log", env=environment)


def flow(folder):
    # Each run starts from an empty work area.
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    flow_script(folder, None, "flow", {})

    corners = {}
    for corner in CORNERS:
        output = flow_script(folder, "slack.tcl", f"slack_{corner}", {"STA_CORNER": corner})
        corners[corner] = parse_figures(
            output, ("setup_slack_ns", "hold_slack_ns", "antenna_violations"))
    output = flow_script(folder, "power.tcl", "power", {})
    power = parse_figures(output, ("trim_power_uw", "transmit_power_uw"))

    drc = count_route_violations(folder / FLOW_REPORTS / "5_route_drc.rpt")
    antenna = max(int(figures["antenna_violations"]) for figures in corners.values())
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {
        "violations":        drc + antenna,
        "setup_slack_ns":    worst_slack(corners, "setup_slack_ns"),
        "hold_slack_ns":     worst_slack(corners, "hold_slack_ns"),
        "trim_power_uw":     power["trim_power_uw"],
        "transmit_power_uw": power["transmit_power_uw"],
        "flow_cpu_s":        cpu.ru_utime + cpu.ru_stime,
    }


# ==========================================================================
# Command line
# ==========================================================================

COMMANDS = {
    "fsm":   (fsm_bench,  "build/logic/fsm"),
    "reset": (reset_test, "build/logic/reset"),
    "flow":  (flow,       "build/logic/flow"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dockcoil.logic")
    parser.add_argument("command", choices=sorted(COMMANDS))
    arguments = parser.parse_args(argv)
    measure, default = COMMANDS[arguments.command]
    return figures_main(f"dockcoil.logic {arguments.command}",
                        lambda: measure(output_folder(default)), (InputError, OSError))


if __name__ == "__main__":
    sys.exit(main())
