import os
import sys
from pathlib import Path

from ammonite_ramp import unit_dnl

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
try:
    figures = unit_dnl.figures(unit_dnl.read(folder / "run.log"))
except unit_dnl.UnitError as error:
    print(f"dac_unit_lines: {error}", file=sys.stderr)
    sys.exit(1)
for name, value in figures.items():
    print(f"{name} = {value:.6g}")
