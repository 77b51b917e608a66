import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/wastro_dem.sv", "rtl/wastro_trim_decode.sv", "rtl/wastro_logic.sv"]
MODEL = "rtl/wastro_model.sv"
INCLUDE = "build/model"
TESTBENCH = "benches/dem_logic_tb.sv"
FIGURE = "failures"


class BenchError(Exception):
    pass


def figure(text, name):
    """The count printed as 'name = N'. Any other line under that name is refused."""
    lines = [line.strip() for line in text.splitlines() if line.split("=")[0].strip() == name]
    if len(lines) != 1:
        raise BenchError(f"expected one line '{name} = N' from the testbench, found {len(lines)}")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if match is None:
        raise BenchError(f"unreadable figure line: {lines[0]!r}")
    return int(match.group(1))


def execute(command, cwd=None):
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from error


def compile_bench(sources, top, folder, includes=(), quiet=(), refused=()):
    """Compile with Icarus into folder/top.vvp and keep the whole compiler output in folder/top.compile.log."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")
    for include in includes:
        if not Path(include).is_dir():
            raise BenchError(f"missing include folder {include}")
    program = Path(folder) / f"{top}.vvp"
    program.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(program)]
    command += [f"-I{include}" for include in includes]
    command += [str(source) for source in sources]
    result = execute(command)
    output = result.stdout + result.stderr
    (Path(folder) / f"{top}.compile.log").write_text(output)
    if result.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog failed (exit {result.returncode}):\n{output}")
    for line in output.splitlines():
        if any(text in line for text in refused):
            raise BenchError(f"compile refused for {line!r} (see {top}.compile.log)")
    shown = [line for line in output.splitlines() if line and not any(text in line for text in quiet)]
    if shown:
        print("\n".join(shown), file=sys.stderr)
    return program


def run_bench(program, folder, plusargs=()):
    """Run vvp in folder and return what the testbench printed."""
    result = execute(["vvp", "-n", str(program), *plusargs], cwd=folder)
    (Path(folder) / f"{Path(program).stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    return result.stdout


def report(text, name):
    """Echo the testbench's lines, then print the figure and return it."""
    value = figure(text, name)
    for line in text.splitlines():
        if line.strip() and line.split("=")[0].strip() != name:
            print(line)
    print(f"{name} = {value}")
    return value


def work_folder():
    """signoff's run folder, or a fresh one under the system's temporary folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        return Path(folder), None
    scratch = tempfile.TemporaryDirectory(prefix="dem_logic_")
    return Path(scratch.name), scratch


def main(argv=None):
    parser = argparse.ArgumentParser(description="DEM sequencer and trim decoder around the real-number model")
    parser.add_argument("--model", default=str(ROOT / MODEL), help="model source (default: %(default)s)")
    args = parser.parse_args(argv)

    folder, scratch = work_folder()
    try:
        sources = [ROOT / path for path in RTL] + [Path(args.model), ROOT / TESTBENCH]
        program = compile_bench(sources, "dem_logic_tb", folder, includes=[ROOT / INCLUDE])
        report(run_bench(program, folder), FIGURE)
    except BenchError as error:
        print(f"dem_logic: {error}", file=sys.stderr)
        return 1
    finally:
        if scratch is not None:
            scratch.cleanup()
    return 0


if __name__ == "__main__":
    sys.exit(main())
