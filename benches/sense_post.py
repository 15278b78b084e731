#!/usr/bin/env python3
"""Sense amplifier figures from a bench's waveform table (ngspice wrdata)."""

import math
import sys

# widest bracket around an offset that the sense bench accepts, V
RESOLUTION = 0.002

# DOUT between these shares of VDD when SA_EN falls counts as undecided
UNDECIDED = (0.2, 0.8)

# input past the offset at which the block bench times a decision, V
OVERDRIVE = 0.040


class MeasureError(Exception):
    pass


def read_tables(path):
    """Every table in the file. With appendwrite, wrdata starts each run with a header line."""
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, start=1) if line.strip()]
    tables = []
    names = None
    for number, fields in lines:
        if fields[0] == "time":
            names = fields
            tables.append({name: [] for name in names})
            continue
        if names is None:
            raise MeasureError(f"{path}:{number}: data ahead of the header")
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a finite number")
        for name, value in zip(names, values):
            tables[-1][name].append(value)
    if not tables:
        raise MeasureError(f"{path}: no data")
    for index, table in enumerate(tables):
        if len(table["time"]) < 2:
            raise MeasureError(f"{path}: table {index} has no data")
    return tables


def read_table(path):
    tables = read_tables(path)
    if len(tables) != 1:
        raise MeasureError(f"{path}: {len(tables)} tables, expected 1")
    return tables[0]


def value_at(time, wave, at):
    if at <= time[0]:
        return wave[0]
    for i in range(1, len(time)):
        if time[i] >= at:
            span = time[i] - time[i - 1]
            if span <= 0:
                return wave[i]
            share = (at - time[i - 1]) / span
            return wave[i - 1] + share * (wave[i] - wave[i - 1])
    return wave[-1]


def crossings(time, wave, level, rising):
    found = []
    for i in range(1, len(time)):
        before, after = wave[i - 1] - level, wave[i] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            share = before / (before - after)
            found.append(time[i - 1] + share * (time[i] - time[i - 1]))
    return found


def firings(columns, enable, bitline, reference, output, gates=()):
    """One record per enable pulse: inputs at its rising edge, decision, delay, kickback and
    the largest rise of any sampled gate over the pulse."""
    for name in (enable, bitline, reference, output, "time", "v(vdd)", *gates):
        if name not in columns:
            raise MeasureError(f"no column {name}")
    time = columns["time"]
    half = max(columns["v(vdd)"]) / 2
    rises = crossings(time, columns[enable], half, True)
    falls = crossings(time, columns[enable], half, False)
    records = []
    for rise in rises:
        fall = next((t for t in falls if t > rise), None)
        if fall is None:
            break
        bl = value_at(time, columns[bitline], rise)
        ref = value_at(time, columns[reference], rise)
        before = value_at(time, columns[output], rise) > half
        level = value_at(time, columns[output], fall)
        after = level > half
        undecided = UNDECIDED[0] * 2 * half < level < UNDECIDED[1] * 2 * half
        edges = [t for t in crossings(time, columns[output], half, after) if rise < t <= fall]
        delay = edges[0] - rise if before != after and edges else None
        window = [v for t, v in zip(time, columns[bitline]) if rise <= t <= fall]
        kick = max((abs(v - bl) for v in window), default=0.0)
        lift = 0.0
        for gate in gates:
            start = value_at(time, columns[gate], rise)
            lift = max([lift] + [v - start for t, v in zip(time, columns[gate]) if rise <= t <= fall])
        records.append({"bl": bl, "ref": ref, "one": after, "delay": delay, "kick": kick,
                        "lift": lift, "undecided": undecided})
    return records


def staircase_offset(records):
    """Input (BL - VREF) at which the decision turns from zero to one, from a rising staircase."""
    if len(records) < 3:
        raise MeasureError("staircase has fewer than 3 firings")
    inputs = [r["bl"] - r["ref"] for r in records]
    if any(b <= a for a, b in zip(inputs, inputs[1:])):
        raise MeasureError("staircase does not rise")
    decisions = [r["one"] for r in records]
    turns = [i for i in range(1, len(decisions)) if decisions[i] != decisions[i - 1]]
    if not turns:
        raise MeasureError("offset outside the staircase")
    if len(turns) > 1 or decisions[0]:
        raise MeasureError("decisions along the staircase are not monotonic")
    i = turns[0]
    return (inputs[i - 1] + inputs[i]) / 2


def search_offset(records, resolution):
    """Input (BL - VREF) at which the decision turns, from firings at inputs in any order."""
    zeros = [r["bl"] - r["ref"] for r in records if not r["one"]]
    ones = [r["bl"] - r["ref"] for r in records if r["one"]]
    if not zeros or not ones:
        raise MeasureError("offset outside the searched range")
    below, above = max(zeros), min(ones)
    if below >= above:
        raise MeasureError(f"a zero at {below * 1e3:.2f} mV lies above a one at {above * 1e3:.2f} mV")
    if above - below > resolution:
        raise MeasureError(f"offset bracketed to {(above - below) * 1e3:.2f} mV only")
    return (below + above) / 2


def block_figures(records, timed=None):
    """sa_block: firing 0 clears DOUT, firing 1 reads a one, firing 2 a zero, firing 3 brings
    the bitline onto the staircase, and the rest are the staircase. The timed run, where
    there is one, clears DOUT and then fires about OVERDRIVE above and below the offset."""
    if len(records) < 7:
        raise MeasureError(f"{len(records)} firings, expected at least 7")
    one, zero = records[1], records[2]
    if not one["one"] or zero["one"]:
        raise MeasureError("wrong decision on the one or zero firing")
    if one["delay"] is None or zero["delay"] is None:
        raise MeasureError("DOUT did not move on the one or zero firing")
    offset = staircase_offset(records[4:])
    figures = {
        "delay_one_ps": one["delay"] * 1e12,
        "delay_zero_ps": zero["delay"] * 1e12,
        "kick_one_mv": one["kick"] * 1e3,
        "kick_zero_mv": zero["kick"] * 1e3,
        "lift_one_mv": one["lift"] * 1e3,
        "lift_zero_mv": zero["lift"] * 1e3,
        "offset_mv": offset * 1e3,
    }
    if timed is None:
        return figures
    if len(timed) != 3:
        raise MeasureError(f"timed run: {len(timed)} firings, expected 3")
    rise, fall = timed[1], timed[2]
    for name, record, want in (("rise", rise, True), ("fall", fall, False)):
        past = (record["bl"] - record["ref"] - offset) * (1 if want else -1)
        if abs(past - OVERDRIVE) > OVERDRIVE / 4:
            raise MeasureError(f"timed {name} firing {past * 1e3:.1f} mV past the offset")
        if record["one"] != want or record["delay"] is None:
            raise MeasureError(f"timed {name} firing not decided when SA_EN fell")
        figures[f"decision_{name}_ps"] = record["delay"] * 1e12
        figures[f"past_offset_{name}_mv"] = past * 1e3
    figures["decision_ps"] = max(rise["delay"], fall["delay"]) * 1e12
    figures["kick_mv"] = max(r["kick"] for r in [one, zero, *timed[1:]]) * 1e3
    figures["lift_mv"] = max(r["lift"] for r in [one, zero, *timed[1:]]) * 1e3
    return figures


def margin_figures(one, zero, search_one, search_zero):
    """sense: the worst-data read on both bitlines, then each amplifier's offset search."""
    offset_one = search_offset(search_one, RESOLUTION)
    offset_zero = search_offset(search_zero, RESOLUTION)
    gap_one = one["bl"] - one["ref"]
    gap_zero = zero["ref"] - zero["bl"]
    offset = offset_one if abs(offset_one) >= abs(offset_zero) else offset_zero
    return {
        "margin_mv": min(gap_one - abs(offset_one), gap_zero - abs(offset_zero)) * 1e3,
        "bl_one_mv": one["bl"] * 1e3,
        "bl_zero_mv": zero["bl"] * 1e3,
        "vref_mv": one["ref"] * 1e3,
        "offset_mv": offset * 1e3,
        "offset_one_mv": offset_one * 1e3,
        "offset_zero_mv": offset_zero * 1e3,
        "read_errors": int(not one["one"]) + int(zero["one"]),
        "undecided": sum(r["undecided"] for r in [one, zero, *search_one, *search_zero]),
    }


def sense_figures(tables):
    """The first table is the read and every later one a search run of one firing."""
    if len(tables) < 2:
        raise MeasureError(f"{len(tables)} tables, expected the read and the search runs")
    fired = {"a": [], "b": []}
    for index, columns in enumerate(tables):
        for side in fired:
            records = firings(columns, "v(en)", f"v(bl{side})", "v(vref)", f"v(dout{side})")
            if len(records) != 1:
                raise MeasureError(f"table {index}: {len(records)} firings, expected 1")
            fired[side].append(records[0])
    return margin_figures(fired["a"][0], fired["b"][0], fired["a"][1:], fired["b"][1:])


def main(argv):
    if len(argv) != 2 or argv[0] not in ("block", "sense"):
        print("usage: sense_post.py block|sense WAVEFILE", file=sys.stderr)
        return 2
    mode, path = argv
    try:
        if mode == "block":
            tables = read_tables(path)
            if len(tables) != 2:
                raise MeasureError(f"{path}: {len(tables)} tables, expected the staircase and the timed run")
            gates = ("v(xsa.g1)", "v(xsa.g2)")
            records, timed = (firings(t, "v(en)", "v(bl)", "v(vref)", "v(dout)", gates) for t in tables)
            figures = block_figures(records, timed)
        else:
            figures = sense_figures(read_tables(path))
    except (OSError, MeasureError) as error:
        print(f"sense_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
