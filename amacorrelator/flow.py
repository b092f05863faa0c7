"""SAR flow slack and route violations."""

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

from .kit import ROOT

CORNERS = ("slow", "fast")
SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "sar" / "base"

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
DRC_LINES = (
    re.compile(r"^violation type: \S.*$"),
    re.compile(r"^srcs:.*$"),
    re.compile(r"^bbox = \(.*\) - \(.*\) on Layer \S+$"),
)


# Endpoints and ports that check_setup may name, each with its reason
# The four ports are asynchronous levels, declared false paths in flow/constraint.sdc. en and vddd_good
# only release the flip-flops' asynchronous resets, which are timed as recovery and removal, and
# vcc_good and recal enter two-stage synchronisers, whose first stage samples them at any time.
UNTIMED_PORTS = {"en", "recal", "vcc_good", "vddd_good"}
UNTIMED_ENDPOINTS = re.compile(r"^(vcc|recal)_sync\[0\]\S*/D$")
UNCHECKED = re.compile(r"^Warning: There (?:is|are) (\d+) (input ports missing set_input_delay|unconstrained endpoints?)\.$")


class FlowError(RuntimeError):
    pass


def check_setup(text, corner):
    """Refuse an unconstrained endpoint or an input port without delay that is not named above."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = UNCHECKED.match(line.strip())
        if not match:
            if line.startswith("Warning:") and ("unconstrained" in line or "missing" in line):
                raise FlowError(f"unreadable check_setup line at {corner}: {line.strip()!r}")
            continue
        count, kind = int(match.group(1)), match.group(2)
        names = [name.strip() for name in lines[index + 1:index + 1 + count]]
        if len(names) != count or any(not name or name.startswith("Warning") for name in names):
            raise FlowError(f"the {corner} report lists fewer {kind} than the {count} it counts")
        for name in names:
            allowed = name in UNTIMED_PORTS if kind.startswith("input") else UNTIMED_ENDPOINTS.match(name)
            if not allowed:
                raise FlowError(f"{kind} at {corner} names {name}, which is not a known asynchronous input")


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise FlowError(f"{what} is not a number: {text!r}") from error

    # OpenSTA prints INF or 1e30 when no path is constrained
    if not math.isfinite(value) or abs(value) >= 1e6:
        raise FlowError(f"{what} is {text}, so no path was timed")
    return value


def corner_slacks(text, corner):
    """Setup and hold slack in ns from one corner's report."""
    check_setup(text, corner)
    named = [line.split(maxsplit=1)[1].strip() for line in text.splitlines()
             if line.startswith("corner ") and len(line.split()) == 2]
    if named != [corner]:
        raise FlowError(f"the {corner} report names corners {named}, not {corner} alone")
    libraries = [line.split(maxsplit=1)[1] for line in text.splitlines() if line.startswith("liberty ")]
    if len(libraries) != 1 or f"_{corner}_" not in Path(libraries[0]).name:
        raise FlowError(f"the {corner} report read Liberty {libraries}, not one {corner} view")

    found = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = SLACK.match(line.strip())
        if not match:
            raise FlowError(f"unreadable slack line at {corner}: {line.strip()!r}")
        kind = match.group(1)
        if kind in found:
            raise FlowError(f"the {corner} report gives worst slack {kind} twice")
        found[kind] = number(match.group(2), f"{kind} slack at {corner}")
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"the {corner} report has no worst slack {kind}")
    return found["max"], found["min"]


def route_violations(metrics_text, drc_text):
    """Violations left after detailed routing, from its metrics and its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable detailed-route metrics: {error}") from error
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"the detailed-route metrics give {count!r} violations")

    # Check every line of the report, then compare its count with the metric
    listed = 0
    for line in drc_text.splitlines():
        line = line.strip()
        if not line:
            continue
        if not any(pattern.match(line) for pattern in DRC_LINES):
            raise FlowError(f"unreadable DRC report line: {line!r}")
        listed += line.startswith("violation type:")
    if listed != count:
        raise FlowError(f"the DRC report lists {listed} violations, the metrics {count}")
    return count


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def figures(folder):
    """Worst setup and hold slack over both corners, and the route violations, from a flow folder."""
    reports = folder / "reports" / STAGE
    logs = folder / "logs" / STAGE
    setups, holds = {}, {}
    for corner in CORNERS:
        setups[corner], holds[corner] = corner_slacks(read(reports / f"7_corner_{corner}.rpt"), corner)
        print(f"flow: {corner} setup {setups[corner]:.4f} ns, hold {holds[corner]:.4f} ns", flush=True)
    violations = route_violations(read(logs / "5_2_route.json"), read(reports / "5_route_drc.rpt"))
    return {
        "setup_slack_ns": worst(setups),
        "hold_slack_ns": worst(holds),
        "route_violations": violations,
    }


def worst(by_corner):
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise FlowError(f"no slack at corner {', '.join(missing)}")
    return min(by_corner[corner] for corner in CORNERS)


def run_flow(script=SCRIPT, work=WORK):
    print(f"flow: running {script}", flush=True)
    result = subprocess.run(["bash", str(script)], cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"{script} failed with exit code {result.returncode}")
    return work


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the SAR's flow and print its slack and route violations.")
    parser.add_argument("--folder", type=Path, help="read a finished flow's folder instead of running the flow")
    args = parser.parse_args(argv)

    folder = args.folder if args.folder else run_flow()
    found = figures(folder)
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"route_violations = {found['route_violations']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
