"""SVG plots of the generator's DNL and INL over its 1021 levels, from the table of a static bench run.

Run as python3 -m ammonite_ramp.plots RUN_FOLDER PICTURE NAME, where RUN_FOLDER holds the static bench's table and
NAME names the run in the picture's caption.
"""

import argparse
import sys
from pathlib import Path

from ammonite_ramp import static, transfer

WIDTH, HEIGHT = 720, 200
MARGIN_LEFT, MARGIN_RIGHT, MARGIN_TOP, MARGIN_BOTTOM = 60, 20, 30, 30


def panel(values, title, top, limit):
    """One plot of values over code as SVG elements, with the limit drawn at both signs."""
    extent = max(limit * 1.2, max(abs(value) for value in values) * 1.1)
    left, right = MARGIN_LEFT, WIDTH - MARGIN_RIGHT
    bottom = top + HEIGHT - MARGIN_BOTTOM

    def x(code):
        return left + (right - left) * code / transfer.LAST_CODE

    def y(value):
        return top + MARGIN_TOP + (bottom - top - MARGIN_TOP) * (extent - value) / (2 * extent)

    points = " ".join(f"{x(code):.1f},{y(value):.2f}" for code, value in values.items())
    parts = [f'<text x="{left}" y="{top + 18}" font-size="14">{title}</text>',
             f'<rect x="{left}" y="{top + MARGIN_TOP}" width="{right - left}" height="{bottom - top - MARGIN_TOP}" '
             f'fill="none" stroke="black"/>',
             f'<line x1="{left}" y1="{y(0):.1f}" x2="{right}" y2="{y(0):.1f}" stroke="grey"/>']
    for sign in (1, -1):
        parts.append(f'<line x1="{left}" y1="{y(sign * limit):.1f}" x2="{right}" y2="{y(sign * limit):.1f}" '
                     f'stroke="red" stroke-dasharray="6,4"/>')
        parts.append(f'<text x="{left - 6}" y="{y(sign * limit) + 4:.1f}" font-size="11" '
                     f'text-anchor="end">{sign * limit:+g}</text>')
    for code in range(0, transfer.LAST_CODE + 1, 204):
        parts.append(f'<text x="{x(code):.1f}" y="{bottom + 16}" font-size="11" text-anchor="middle">{code}</text>')
    parts.append(f'<polyline points="{points}" fill="none" stroke="navy" stroke-width="1"/>')
    return parts


def picture(levels, caption):
    dnl = transfer.dnl(levels)
    inl = transfer.best_fit_inl(levels)
    total = 2 * HEIGHT + 30
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{total}" font-family="sans-serif">',
             f"<!-- written by python3 -m ammonite_ramp.plots from {caption} -->",
             '<rect width="100%" height="100%" fill="white"/>']
    parts += panel({code + 1: float(value) for code, value in enumerate(dnl)}, "DNL (LSB) over the code", 0, 0.5)
    parts += panel({code: float(value) for code, value in enumerate(inl)}, "INL (LSB) over the code", HEIGHT, 1.0)
    parts.append(f'<text x="{MARGIN_LEFT}" y="{total - 8}" font-size="11">{caption}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ammonite_ramp.plots", description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("picture")
    parser.add_argument("name")
    arguments = parser.parse_args(argv)
    try:
        lines, voltages, v_th, r_th = static.measure(*static.read(Path(arguments.folder) / static.DATA))
        levels = transfer.levels_by_line(lines, voltages, v_th, r_th)
    except (static.StaticError, transfer.TransferError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    Path(arguments.picture).write_text(picture(levels, arguments.name))
    print(arguments.picture)
    return 0


if __name__ == "__main__":
    sys.exit(main())
