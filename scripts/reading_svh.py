#!/usr/bin/env python3
"""Write the product's reading constants as SystemVerilog localparams for the model's testbenches."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wastro import constants  # noqa: E402


def text():
    first, second, third = constants.MAP
    return "".join([
        "// Reading constants from wastro/constants.py. Written by scripts/reading_svh.py, do not edit.\n",
        f"localparam real READING_ALPHA = {constants.ALPHA!r};\n",
        f"localparam real READING_MAP0 = {first!r};\n",
        f"localparam real READING_MAP1 = {second!r};\n",
        f"localparam real READING_MAP2 = {third!r};\n",
        f"localparam int READING_CODE = {constants.CODE_READ};\n",
    ])


def main():
    if len(sys.argv) != 2:
        print("usage: reading_svh.py OUT.svh", file=sys.stderr)
        return 2
    path = Path(sys.argv[1])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
