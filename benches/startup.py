"""Start-up figure of the whole macro: the deck benches/startup.sp at the sign-off's corner, then its settle time.

The startup row of signoff/wastro.toml and the control_startup row of signoff/wastro_control.toml both run
this command on the macro with every leaf from its extracted layout, so the two configurations simulate the
same circuit at the same points. Under `make signoff` each point is simulated once (simulate.run_shared).
"""

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

from . import settle, simulate

DECK = simulate.ROOT / "benches/startup.sp"
# the deck's own defaults, for runs of the deck alone; here the header gives vdd, vddd and ramp
DEFAULTS = re.compile(r"^\.param vdd=\S+ vddd=\S+ ramp=\S+$", re.M)
MACRO = ".include ../spice/wastro.spice"
OUTPUTS = ["startup.dat", "running.txt"]


def deck(folder, ramp=None):
    """The run's deck: the header, the cells and benches/startup.sp without its own parameter defaults."""
    body = DECK.read_text()
    if len(DEFAULTS.findall(body)) != 1 or body.count(MACRO) != 1:
        raise simulate.SimulationError(f"{DECK} no longer holds one '.param vdd= vddd= ramp=' line and one '{MACRO}'")
    body = DEFAULTS.sub("* vdd, vddd and ramp come from the header", body)
    body = body.replace(MACRO, f'.include "{simulate.ROOT / "spice/wastro.spice"}"')
    lines = ["* startup", *simulate.header_lines(folder)]
    if not os.environ.get("SIGNOFF_HEADER"):
        lines.append(f".param ramp={ramp}")
    return "\n".join(lines) + "\n" + body


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up run of the whole macro and its settle time")
    parser.add_argument("--ramp", default=os.environ.get("SIGNOFF_RAMP"), help="supply ramp time, e.g. 1u")
    arguments = parser.parse_args(argv)
    try:
        if arguments.ramp is None:
            raise ValueError("the supply ramp is needed (SIGNOFF_RAMP or --ramp)")
        corner = simulate.corner()
        folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="wastro_startup_"))
        _, where = simulate.run_shared(deck(folder, arguments.ramp), folder, "startup", OUTPUTS)
        if where != folder:
            print(f"startup: the run was simulated in {where}", file=sys.stderr)
    except (OSError, ValueError, simulate.SimulationError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    # the deck bench's post step judges the run and prints its figures
    return settle.main(["--dir", str(folder), "--ramp", arguments.ramp, "--vdd", str(corner["vdd"])])


if __name__ == "__main__":
    sys.exit(main())
