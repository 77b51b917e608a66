"""Reading at 27 C after the production trim, from the six DEM operating points of the analog core."""

import os
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import simulate  # noqa: E402
from wastro import reading, trim  # noqa: E402

BENCHES = Path(__file__).resolve().parent
VALUE = re.compile(r"^(vbe_v|dvbe_v)\s*=\s*(\S+)", re.M)


def deck(code):
    return f"""
.include "{simulate.ROOT / 'spice/wastro.spice'}"
.param code={code} state=0

* ANALOG CORE
xdut vdda vss ux0 ux1 ux2 ux3 ux4 ux5 uxb0 uxb1 uxb2 uxb3 uxb4 uxb5 sx sxb
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14
+ segb0 segb1 segb2 segb3 segb4 segb5 segb6 segb7 segb8 segb9 segb10 segb11 segb12 segb13 segb14
+ bin0 bin1 bin2 bin3 bin4 binb0 binb1 binb2 binb3 binb4
+ vbe vbe5 vss_sense wastro_analog

* SUPPLY
vsupply supply 0 dc {{vdd}}
rsupply supply vdda 1
cdecouple vdda vss 100p
vground vss 0 0

* ADC SAMPLING CAPACITORS
xadc1 vbe vss cap_cmim w=40u l=25u m=1
xadc2 vbe5 vss cap_cmim w=40u l=25u m=1

.include "{BENCHES / 'control_lines.spice'}"

.control
set num_threads=1
let dvbe = vector(6)
let vbes = vector(6)
foreach s 0 1 2 3 4 5
  alterparam state = $s
  reset
  op
  let dvbe[$s] = v(vbe5) - v(vbe)
  let vbes[$s] = v(vbe) - v(vss_sense)
end
let vbe_v = mean(vbes)
let dvbe_v = mean(dvbe)
print vbe_v dvbe_v
.endc
.end
"""


def read(header, folder, code):
    log = simulate.run(header + deck(code), folder, f"code{code}")
    found = dict(VALUE.findall(log))
    if set(found) != {"vbe_v", "dvbe_v"}:
        raise simulate.SimulationError(f"code {code}: the run printed no six-state means")
    return float(found["vbe_v"]), float(found["dvbe_v"])


def main():
    try:
        corner = simulate.corner()
        if corner["temp"] != trim.TRIM_CELSIUS:
            raise ValueError(f"the trim is taken at {trim.TRIM_CELSIUS} C, not at {corner['temp']} C")
        folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="wastro_trim27_"))
        header = "* trim at 27 C\n" + "\n".join(simulate.header_lines(folder)) + "\n"
        readings = {}

        def read27(code):
            if code not in readings:
                readings[code] = read(header, folder, code)
            return readings[code]

        first, final = trim.code_from_readings(read27)
        single = reading.temperature(reading.mu(*read27(first)))
        after = reading.temperature(reading.mu(*read27(final)))
    except (simulate.SimulationError, ValueError) as error:
        print(f"trim27: {error}", file=sys.stderr)
        return 1

    print(f"code_first = {first}")
    print(f"code = {final}")
    print(f"residual_one_reading_c = {single - trim.TRIM_CELSIUS:.4f}")
    print(f"residual_c = {after - trim.TRIM_CELSIUS:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
