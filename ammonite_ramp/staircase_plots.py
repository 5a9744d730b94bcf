"""PNG pictures of the staircase benches, drawn with matplotlib from the files of a run.

Run as python3 -m ammonite_ramp.staircase_plots window RUN_FOLDER WINDOW PICTURE CAPTION for OUT of one window of
a carry run against the static levels, or ramp RUN_FOLDER PICTURE CAPTION for the dynamic INL of the whole ramp.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from ammonite_ramp import staircase, static, transfer


def window_picture(window, time, vectors, levels, lsb, caption, picture):
    """OUT of a window with the static level of each slot's code, and each scored slot's end error in LSB."""
    edges, ends, at_end = staircase.slot_ends(window, time, vectors)
    codes = window.codes()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(9, 6), sharex=True, height_ratios=(2, 1))
    upper.plot(time * 1e9, vectors["v(out)"] * 1e3, color="navy", linewidth=0.8, label="OUT")
    for slot, (start, end) in enumerate(zip(edges, ends), 1):
        level = levels[codes[slot]] * 1e3
        upper.plot([start * 1e9, end * 1e9], [level, level], color="darkorange", linewidth=1.2,
                   label="static level" if slot == 1 else None)
    upper.set_ylabel("OUT (mV)")
    upper.legend(loc="best")
    upper.set_title(caption, fontsize=9)
    scored = list(window.scored)
    errors = [(at_end[slot] - levels[codes[slot]]) / lsb for slot in scored]
    lower.plot([ends[slot - 1] * 1e9 for slot in scored], errors, "o", color="navy", markersize=3)
    for sign in (1, -1):
        lower.axhline(sign * staircase.BAND, color="red", linestyle="--", linewidth=0.8)
    lower.axhline(0, color="grey", linewidth=0.5)
    lower.set_ylabel("slot-end error (LSB)")
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(picture, dpi=110)
    plt.close(figure)


def read_ramp(path):
    """Code, static level, slot-end level and settling time of a ramp run, refused when missing or garbled."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise staircase.StaircaseError(f"cannot read {path}: {error}") from error
    if data.shape != (transfer.LAST_CODE + 1, 4) or not np.all(np.isfinite(data)):
        raise staircase.StaircaseError(f"{path} holds {data.shape[0]} rows of {data.shape[1]}, not the "
                                       f"{transfer.LAST_CODE + 1} codes of the ramp")
    if not np.array_equal(data[:, 0], np.arange(transfer.LAST_CODE + 1)):
        raise staircase.StaircaseError(f"the codes of {path} are not 0 to {transfer.LAST_CODE} in order")
    return data[:, 1], data[:, 2], data[:, 3]


def ramp_picture(static_levels, dynamic_levels, caption, picture):
    """Best-fit INL of the slot-end levels of the whole ramp against that of the static levels."""
    codes = np.arange(transfer.LAST_CODE + 1)
    figure, axis = plt.subplots(figsize=(9, 4))
    axis.plot(codes, transfer.best_fit_inl(dynamic_levels), color="navy", linewidth=0.8, label="200 MHz ramp, slot ends")
    axis.plot(codes, transfer.best_fit_inl(static_levels), color="darkorange", linewidth=0.8, label="static bench")
    for sign in (1, -1):
        axis.axhline(sign * 1.0, color="red", linestyle="--", linewidth=0.8)
    axis.set_xlabel("code")
    axis.set_ylabel("INL (LSB)")
    axis.set_title(caption, fontsize=9)
    axis.legend(loc="best")
    figure.tight_layout()
    figure.savefig(picture, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ammonite_ramp.staircase_plots", description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=("window", "ramp"))
    parser.add_argument("arguments", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "window":
            if len(arguments.arguments) != 4:
                raise staircase.StaircaseError("window needs RUN_FOLDER WINDOW PICTURE CAPTION")
            folder, name, picture, caption = arguments.arguments
            windows = {window.name: window for window in staircase.WINDOWS}
            if name not in windows:
                raise staircase.StaircaseError(f"{name} is not a window, only {', '.join(windows)}")
            levels, _, _ = static.levels(Path(folder) / "static" / static.DATA)
            time, vectors = staircase.read_raw(Path(folder) / name / staircase.RAW)
            window_picture(windows[name], time, vectors, levels, staircase.static_lsb(levels), caption, picture)
        else:
            if len(arguments.arguments) != 3:
                raise staircase.StaircaseError("ramp needs RUN_FOLDER PICTURE CAPTION")
            folder, picture, caption = arguments.arguments
            static_levels, dynamic_levels, _ = read_ramp(Path(folder) / "ramp.txt")
            ramp_picture(static_levels, dynamic_levels, caption, picture)
    except (staircase.StaircaseError, static.StaticError, transfer.TransferError) as error:
        print(f"staircase_plots: {error}", file=sys.stderr)
        return 1
    print(picture)
    return 0


if __name__ == "__main__":
    sys.exit(main())
