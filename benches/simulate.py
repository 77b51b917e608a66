"""ngspice runs of the whole macro, under the sign-off's header or the project's own."""

import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEAVES = ["wastro_opamp", "wastro_bias", "wastro_startup", "wastro_trim_dac", "wastro_array", "wastro_chopper",
          "wastro_level_shifter", "wastro_vddd_detect"]
# .include FILE and .lib FILE SECTION bring a file; .lib SECTION alone opens a section inside one
INCLUDED = re.compile(r'^\.(?:include\s+"?([^"\s]+)"?\s*$|lib\s+"?([^"\s]+)"?\s+\S+\s*$)', re.I)
FAILURES = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                      r"unable to open|undefined parameter|no such vector|could not find", re.I | re.M)

# Typical corner for runs outside the sign-off: process, res, cap, hbt, vdda, vddd
TYPICAL = {"process": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "vdd": 3.3, "vddd": 1.2, "temp": 27.0}


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MODELS).is_dir():
        raise SimulationError("PDK_ROOT does not hold the ihp-sg13g2 models")
    return Path(root)


def corner():
    """The corner that the sign-off gives in its environment, or the typical one."""
    if not os.environ.get("SIGNOFF_HEADER"):
        return dict(TYPICAL)
    found = {}
    for key in ("process", "res", "cap", "hbt", "vdd", "vddd", "temp", "seed", "corner"):
        value = os.environ.get(f"SIGNOFF_{key.upper()}")
        if value is None and key not in ("seed", "corner"):
            raise SimulationError(f"SIGNOFF_{key.upper()} is not set")
        found[key] = value
    for key in ("vdd", "vddd", "temp"):
        found[key] = float(found[key])
    return found


def header_lines(folder):
    """Model and cell lines: the sign-off's files where it runs us, else the kit's typical corner and our build."""
    if os.environ.get("SIGNOFF_HEADER"):
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(os.environ.get(key, "")).is_file():
                raise SimulationError(f"{key} names no file")
        return [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']

    models = pdk_root() / MODELS
    lines = [f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerMOShv.lib mos_tt",
             f".lib {models}/cornerRES.lib res_typ", f".lib {models}/cornerCAP.lib cap_typ",
             f".lib {models}/cornerHBT.lib hbt_typ", f".lib {models}/cornerDIO.lib dio_tt",
             f".param vdd={TYPICAL['vdd']} vddd={TYPICAL['vddd']}",
             ".option method=gear reltol=1e-4 gmin=1e-12 rshunt=1e12"]
    cells = [ROOT / "build/xschem" / f"{leaf}.spice" for leaf in LEAVES] + [ROOT / "build/logic/wastro_logic.spice"]
    missing = [str(path) for path in cells if not path.is_file()]
    if missing:
        raise SimulationError(f"not built: {', '.join(missing)} (run make)")
    lines += [f'.include "{path}"' for path in cells]
    lines.append(f'.include "{pdk_root() / STANDARD_CELLS}"')
    return lines


def spiceinit(folder):
    if os.environ.get("SPICE_USERINIT_DIR"):
        return {}
    source = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    text = source.read_text() + "\nset num_threads=1\n"
    (Path(folder) / ".spiceinit").write_text(text)
    return {"PDK": "ihp-sg13g2"}


def run(deck, folder, name, minutes=60):
    """Run one deck in folder and return its log. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ) | spiceinit(folder)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} did not finish in {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILURES.search(log):
        line = FAILURES.search(log)
        raise SimulationError(f"{path}: ngspice failed ({line.group(0).strip() if line else f'exit {done.returncode}'}); see {folder / (name + '.log')}")
    return log


def deck_text(deck, folder, seen=None):
    """The deck as ngspice reads it: every .include and .lib file in place, comment lines left out.

    Paths are taken from the deck's folder. A .lib line brings its whole file, every section.
    """
    seen = set() if seen is None else seen
    lines = []
    for line in deck.splitlines():
        if line.startswith("*") or not line.strip():
            continue
        found = INCLUDED.match(line)
        if not found:
            lines.append(line)
            continue
        named = found.group(1) or found.group(2)
        path = (Path(folder) / named).resolve()
        if not path.is_file():
            raise SimulationError(f"the deck includes {named}, which is no file")
        lines.append(line.split()[0] + " " + " ".join(line.split()[2:]))
        if path not in seen:
            seen.add(path)
            lines.append(deck_text(path.read_text(errors="replace"), path.parent, seen))
    return "\n".join(lines)


def run_shared(deck, folder, name, outputs=(), minutes=60):
    """run(), but a deck that another run of the same sign-off has simulated is not simulated again.

    `make signoff` runs the configurations side by side and names an empty folder in WASTRO_SHARED_RUNS.
    A run keys its deck by deck_text() with the ngspice start-up file, takes the key's lock there, and either
    copies the log and the output files that the first run left, or simulates in its own folder and leaves
    them. Without WASTRO_SHARED_RUNS every deck is simulated. Returns the log and the folder that simulated it.
    """
    store = os.environ.get("WASTRO_SHARED_RUNS")
    if not store:
        return run(deck, folder, name, minutes), Path(folder)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = Path(os.environ.get("SPICE_USERINIT_DIR") or folder) / ".spiceinit"
    if not os.environ.get("SPICE_USERINIT_DIR"):
        spiceinit(folder)
    text = deck_text(deck, folder) + "\n" + (start.read_text() if start.is_file() else "")
    entry = Path(store) / hashlib.sha256(text.encode()).hexdigest()[:24]
    entry.mkdir(parents=True, exist_ok=True)
    with open(entry / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "made.json").is_file():
            made = json.loads((entry / "made.json").read_text())
            (folder / f"{name}.sp").write_text(deck)
            for output in [f"{name}.log", *outputs]:
                shutil.copyfile(entry / output, folder / output)
            (folder / f"{name}.shared").write_text(f"simulated in {made['folder']}\n")
            return (folder / f"{name}.log").read_text(), Path(made["folder"])
        log = run(deck, folder, name, minutes)
        for output in [f"{name}.log", *outputs]:
            shutil.copyfile(folder / output, entry / output)
        (entry / "made.json").write_text(json.dumps({"folder": str(folder)}) + "\n")
        return log, folder


def read_table(path, columns):
    """wrdata output: time then each vector, as a list of columns (time first)."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != 2 * columns:
            raise SimulationError(f"{path}:{number}: {len(values)} numbers, expected {2 * columns}")
        rows.append(values[:1] + values[1::2])
    if not rows:
        raise SimulationError(f"{path} holds no data")
    return [list(column) for column in zip(*rows)]
