#!/usr/bin/env python3
"""Comparator noise split"""

import math
import pathlib
import re
import sys

import numpy as np

import noise_model
from noise_model import MeasureError

INSTANCE = "xcore"
RAW = "preamp_noise.raw"
# The whole pre-amplifier summed here must match the deck's own sum, or the file is another run's.
AGREE = 1e-3


def read_raw(path):
    """Real vectors of an ASCII raw file by name; a name written twice maps to None."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} was not written")
    text = path.read_text()
    head, found, values = text.partition("\nValues:\n")
    counts = [re.search(rf"^No\. {label}:\s*(\d+)\s*$", head, re.MULTILINE) for label in ("Variables", "Points")]
    flags = re.search(r"^Flags:\s*(.*)$", head, re.MULTILINE)
    if not found or not all(counts) or "Variables:\n" not in head:
        raise MeasureError(f"{path.name} is not an ASCII raw file")
    if not flags or "complex" in flags[1]:
        raise MeasureError(f"{path.name} does not hold real vectors")
    variables, points = (int(count[1]) for count in counts)

    # read the names in column order
    names = []
    for line in head.split("Variables:\n", 1)[1].splitlines():
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise MeasureError(f"{path.name}: unreadable variable line {line.strip()!r}")
        names.append(fields[1].lower())
    if len(names) != variables:
        raise MeasureError(f"{path.name}: {len(names)} variables, the header says {variables}")

    # read one row per point, its number first
    try:
        table = np.array(values.split(), dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    if table.size != points * (variables + 1):
        raise MeasureError(f"{path.name}: {table.size} values for {points} points of {variables} vectors")
    table = table.reshape(points, variables + 1)
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path.name}: the points are not numbered in order")

    vectors = {}
    for column, name in enumerate(names, start=1):
        vectors[name] = None if name in vectors else table[:, column]
    return vectors


def vector(vectors, name):
    if name not in vectors:
        raise MeasureError(f"no vector {name}")
    if vectors[name] is None:
        raise MeasureError(f"the vector {name} was written twice")
    if not np.all(np.isfinite(vectors[name])):
        raise MeasureError(f"the vector {name} is not finite")
    return vectors[name]


def noise_name(device):
    # The kit's transistor is a subcircuit around one device named after its model.
    return f"onoise_n.{INSTANCE}.{device.path}.n{device.model}"


def pair_names(netlist_text):
    """Noise vectors of the input pair and of the offset pair, found in the core by their nets."""
    return [[noise_name(device) for side in noise_model.side_devices(netlist_text, sides) for device in side]
            for sides in (noise_model.INPUT_PAIR, noise_model.OFFSET_PAIR)]


def windowed(vectors, names):
    """Mean square at det of the named devices' output noise, through the deck's window."""
    gain_sq = vector(vectors, "gain_sq")
    if not np.all(gain_sq > 0):
        raise MeasureError("the gain from det is not positive at every frequency")
    density = sum(vector(vectors, name) ** 2 for name in names)
    return float(np.sum(density / gain_sq * vector(vectors, "window")))


def split(vectors, input_names, offset_names, stage_sq, all_sq):
    """Input pair, offset pair and the rest of the pre-amplifier, in uV and in shares of the whole."""
    if not input_names or not offset_names:
        raise MeasureError("a pair has no devices")
    if not 0 < stage_sq <= all_sq:
        raise MeasureError("the pre-amplifier's term is not positive or exceeds the whole")
    stage = float(np.sum(vector(vectors, "inoise_spectrum") ** 2 * vector(vectors, "window")))
    if abs(stage - stage_sq) > AGREE * stage_sq:
        raise MeasureError(f"the file gives the pre-amplifier {1e6 * math.sqrt(stage):.2f} uV, "
                           f"the deck {1e6 * math.sqrt(stage_sq):.2f} uV")
    pair = windowed(vectors, input_names)
    offset = windowed(vectors, offset_names)
    other = stage - pair - offset
    if other < 0:
        raise MeasureError("the input and offset pairs make more noise than the whole pre-amplifier")
    return {
        "preamp_uv": 1e6 * math.sqrt(pair),
        "offset_uv": 1e6 * math.sqrt(offset),
        "other_uv": 1e6 * math.sqrt(other),
        "preamp_share_pct": 100 * pair / all_sq,
        "offset_share_pct": 100 * offset / all_sq,
        "other_share_pct": 100 * other / all_sq,
        "offset_pair_share_pct": 100 * offset / (pair + offset),
    }


def main():
    try:
        directory = pathlib.Path(noise_model.environment("SIGNOFF_DIR"))
        netlist = pathlib.Path(noise_model.environment("SIGNOFF_NETLIST"))
        log = directory / "run.log"
        if not log.is_file():
            raise MeasureError("run.log was not written")
        output = log.read_text()
        stage_sq = (noise_model.figure(output, "preamp_stage_uv") * 1e-6) ** 2
        all_sq = (noise_model.figure(output, "input_uv") * 1e-6) ** 2

        # find the pairs and sum their noise
        input_names, offset_names = pair_names(netlist.read_text())
        print(f"{len(input_names)} input pair and {len(offset_names)} offset pair devices in {netlist.name}",
              file=sys.stderr, flush=True)
        figures = split(read_raw(directory / RAW), input_names, offset_names, stage_sq, all_sq)
    except (MeasureError, OSError) as error:
        print(f"comparator_split: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
