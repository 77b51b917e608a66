import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
DESIGN = "ihp-sg13g2/wastro_logic/base"
CORNERS = ("slow", "fast")
CLOCK = "clk"


class FlowError(RuntimeError):
    pass


def sections(text):
    """Lines of the corner report under each of its own headings."""
    found = {}
    lines = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["corner"] and len(words) == 3:
            lines = found.setdefault(" ".join(words[1:]), [])
        elif words == ["clocks"]:
            lines = found.setdefault("clocks", [])
        elif words and lines is not None and set(line.strip()) != {"-"}:
            lines.append(words)
        elif words and lines is None:
            raise FlowError(f"corner report line outside a section: {line!r}")
    return found


def number(words, index, line_kind):
    try:
        return float(words[index])
    except (IndexError, ValueError):
        raise FlowError(f"unparsed {line_kind} line: {' '.join(words)!r}") from None


def worst_slacks(text, corners=CORNERS):
    """Worst setup and hold slack in ns over every path group at every corner."""
    found = sections(text)
    worst = {}
    for check in ("setup", "hold"):
        values = []
        for corner in corners:
            rows = [words for words in found.get(f"{corner} {check}", []) if words != ["Group", "Slack"]]
            if not rows:
                raise FlowError(f"the corner report has no {check} slack at the {corner} corner")
            values += [number(words, -1, "slack") for words in rows]
        worst[check] = min(values)
    return worst["setup"], worst["hold"]


def clock_period(text, clock=CLOCK):
    """Period in ns of the clock from the flow's clock report."""
    for words in sections(text).get("clocks", []):
        if words[0] == clock:
            return number(words, 1, "clock")
    raise FlowError(f"the clock report does not list {clock}")


def derate_pct(sdc_text):
    """Smallest early and late derate on cells and nets, in percent."""
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if words[:1] != ["set_timing_derate"]:
            continue
        sides = [word for word in words[1:] if word in ("-early", "-late")]
        kinds = [word for word in words[1:] if word in ("-cell_delay", "-net_delay")]
        rest = [word for word in words[1:] if word not in sides + kinds]
        if len(sides) != 1 or len(kinds) > 1 or len(rest) != 1:
            raise FlowError(f"unparsed derate line: {line!r}")
        factor = number(rest, 0, "derate")
        for kind in kinds or ["-cell_delay", "-net_delay"]:
            factors[sides[0], kind] = factor
    margins = []
    for side, sign in (("-early", -1), ("-late", 1)):
        for kind in ("-cell_delay", "-net_delay"):
            if (side, kind) not in factors:
                raise FlowError(f"the SDC sets no {side[1:]} derate on {kind[1:].replace('_', ' ')}s")
            margins.append(sign * (factors[side, kind] - 1) * 100)
    return round(min(margins), 6)


def route_violations(metrics_text):
    """Violations left by the detailed router, from its metrics."""
    try:
        count = json.loads(metrics_text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("the router's metrics hold no violation count") from None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"the router's violation count {count!r} is no count")
    return count


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # TMPDIR for abc, two threads for OpenROAD
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2", "finish"]
    log = work / "flow.log"
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"the flow stopped with exit code {result.returncode} (see {log}):\n" + "\n".join(tail))


def read(path):
    if not path.is_file():
        raise FlowError(f"the flow wrote no {path}")
    return path.read_text()


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = (Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build/flow").resolve()
    try:
        run_flow(work)
        corners = read(work / "reports" / DESIGN / "6_corners.rpt")
        setup, hold = worst_slacks(corners)
        period = clock_period(corners)
        derate = derate_pct(read(work / "results" / DESIGN / "6_final.sdc"))
        violations = route_violations(read(work / "logs" / DESIGN / "5_2_route.json"))
    except FlowError as error:
        sys.exit(f"flow: {error}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"derate_pct = {derate:g}")
    print(f"clock_period_ns = {period:g}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
