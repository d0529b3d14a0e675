# ============================================================================
#  plots.py  Datasheet plots from a sign-off run's folders
# ============================================================================
"""Write the datasheet's PNG plots from the run folders of one signoff run.

Run as: python3 doc/plots.py BUILD_SPEC_FOLDER, where the folder is
build/signoff/grolen/spec of a CI run. The layout picture comes from
layout/plot.py.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = {"": None, "_temp_-40": -40, "_temp_125": 125}
NOMINAL = {"tt": 27, "ss": -40, "ff": 125, "sf": -40, "fs": 125}
FIGURE = re.compile(r"^(\w+)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$")
SIZE = (6.0, 3.6)


def figures(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    if not found:
        raise SystemExit(f"plots: no figures in {path}")
    return found


# ----------------------------------------------------------------------------
#  Read path against corner and temperature
# ----------------------------------------------------------------------------

def read_points(spec):
    points = {}
    for corner in CORNERS:
        for suffix, temperature in TEMPERATURES.items():
            log = spec / "read" / (corner + suffix) / "post.log"
            if not log.exists():
                continue
            found = figures(log)
            temperature = NOMINAL[corner] if temperature is None else temperature
            points[(corner, temperature)] = (found["bitline_mv"][0], max(found["access_ns"]))
    if len(points) < 10:
        raise SystemExit(f"plots: only {len(points)} read runs under {spec / 'read'}")
    return points


def plot_read(points, output):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        rows = sorted((temperature, value) for (name, temperature), value in points.items()
                      if name == corner)
        temperatures = [temperature for temperature, _ in rows]
        left.plot(temperatures, [value[0] for _, value in rows], "o-", label=corner)
        right.plot(temperatures, [value[1] for _, value in rows], "o-", label=corner)
    left.axhline(120, color="k", linestyle="--", linewidth=0.8)
    right.axhline(5, color="k", linestyle="--", linewidth=0.8)
    left.set(xlabel="Temperature (C)", ylabel="Differential at SAE (mV)", ylim=(0, None))
    right.set(xlabel="Temperature (C)", ylabel="Clock to Q (ns)", ylim=(0, 5.5))
    left.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


# ----------------------------------------------------------------------------
#  Butterfly and offset
# ----------------------------------------------------------------------------

def plot_butterfly(path, snm_mv, output):
    rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    if len(rows) < 50:
        raise SystemExit(f"plots: {path} is too short for a butterfly curve")
    sweep, out_a, out_b = ([float(row[column]) for row in rows] for column in range(3))
    figure, axis = plt.subplots(figsize=(3.6, 3.6))
    axis.plot(sweep, out_a, label="Q against QB")
    axis.plot(out_b, sweep, label="QB against Q")
    axis.set(xlabel="V (V)", ylabel="V (V)", title=f"Read butterfly, tt, SNM {snm_mv:.0f} mV")
    axis.set_aspect("equal")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def offsets(spec):
    result = {}
    for corner in CORNERS:
        values = [figures(log)["offset_mv"][-1]
                  for log in sorted((spec / "sense_offset").glob(f"{corner}_sample_*/run.log"))]
        if len(values) < 40:
            raise SystemExit(f"plots: {len(values)} offset samples at {corner}")
        result[corner] = values
    return result


def plot_offsets(values, output):
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist([values[corner] for corner in CORNERS], bins=12, label=list(CORNERS))
    axis.set(xlabel="Sense-amplifier offset (mV)", ylabel="Samples",
             title="40 mismatch samples a corner")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 doc/plots.py BUILD_SPEC_FOLDER")
    spec = Path(argv[0])
    out = Path(__file__).resolve().parent
    plot_read(read_points(spec), out / "read_corners.png")
    sample = spec / "snm" / "tt_sample_1"
    plot_butterfly(sample / "butterfly.txt", figures(sample / "post.log")["read_snm_mv"][0],
                   out / "butterfly.png")
    plot_offsets(offsets(spec), out / "offset_histogram.png")


if __name__ == "__main__":
    main(sys.argv[1:])
