#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import statistics
import sys
import tomllib

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a deck bench prints into run.log and its post script into post.log; a command bench into command.log
LOGS = ("run.log", "post.log", "command.log")


class ReviewError(ValueError):
    pass


def load_rows(config, seen=None):
    seen = set() if seen is None else seen
    if config in seen:
        raise ReviewError(f"{config}: included twice")
    seen.add(config)
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReviewError(f"{config}: {error}") from error
    includes = data.get("include", [])
    rows = {}
    for path in [includes] if isinstance(includes, str) else includes:
        rows.update(load_rows(path, seen))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def windows(config, names):
    rows = load_rows(config)
    result = []
    for name in names:
        if name not in rows:
            raise ReviewError(f"{config}: no row {name}")
        row = rows[name]
        if "min" not in row and "max" not in row:
            raise ReviewError(f"{config}: row {name} has no limit")
        figure = row["figure"].partition(".")[2]
        result.append((name, figure, row.get("min"), row.get("max")))
    return result


def inside(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def margin_pct(value, low, high):
    margins = []
    if low is not None:
        margins.append(100 * (value - low) / abs(low))
    if high is not None:
        margins.append(100 * (high - value) / abs(high))
    return min(margins)


def limit_text(low, high):
    if low is None:
        return f"at most {high:g}"
    if high is None:
        return f"at least {low:g}"
    return f"{low:g} to {high:g}"


def read_figures(folder, names):
    found = {}
    for log in LOGS:
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = re.match(r"\s*(\w+)\s*=(.*)", line)
                if not match or match.group(1) not in names:
                    continue
                name, rest = match.groups()
                number = re.match(r"\s*(" + NUMBER + r")(\s|$)", rest)
                if not number:
                    raise ReviewError(f"{path}: {name} is not a number: {rest.strip()!r}")
                value = float(number.group(1))
                if not math.isfinite(value):
                    raise ReviewError(f"{path}: {name} is {value}")
                if name in found and not math.isclose(found[name], value, rel_tol=1e-3, abs_tol=1e-12):
                    raise ReviewError(f"{path}: {name} printed as {found[name]:g} and {value:g}")
                found[name] = value
    return found


def spread(run, bench, corner, samples, limits, shown):
    folder = os.path.join(run, "spec", bench)
    runs = []
    for sample in range(1, samples + 1):
        path = os.path.join(folder, f"{corner}_sample_{sample}")
        if not os.path.isdir(path):
            raise ReviewError(f"{path}: no such run")
        runs.append(read_figures(path, {figure for _, figure, _, _ in limits} | set(shown)))

    lines = [f"{bench} {corner}, {samples} samples"]
    failures = []
    for _, figure, low, high in limits:
        missing = [str(index + 1) for index, values in enumerate(runs) if figure not in values]
        if missing:
            failures.append(f"{figure} missing in sample {', '.join(missing)}")
            continue
        values = [values[figure] for values in runs]
        mean = statistics.fmean(values)
        sigma = statistics.stdev(values) if samples > 1 else 0.0
        count = sum(inside(value, low, high) for value in values)
        lines.append(f"  {figure}: mean {mean:.5g}, sigma {100 * sigma / abs(mean):.2f}% of the mean, "
                     f"{min(values):.5g} to {max(values):.5g}, "
                     f"{count} of {samples} inside {limit_text(low, high)}")
        outside = [f"{index + 1} ({value:.4g})" for index, value in enumerate(values)
                   if not inside(value, low, high)]
        if outside:
            lines.append(f"    outside: sample {', '.join(outside)}")

    if not failures and len(limits) > 1:
        count = sum(all(inside(values[figure], low, high) for _, figure, low, high in limits) for values in runs)
        lines.append(f"  inside every window above: {count} of {samples}")

    for figure in shown:
        printed = [index for index, values in enumerate(runs) if figure in values]
        if not printed:
            lines.append(f"  {figure}: not printed by the {bench} bench")
        elif len(printed) < samples:
            missing = [str(index + 1) for index in range(samples) if index not in printed]
            failures.append(f"{figure} missing in sample {', '.join(missing)}")
        else:
            listed = ", ".join(f"{index + 1}: {values[figure]:.4g}" for index, values in enumerate(runs))
            lines.append(f"  {figure} by sample: {listed}")
    return lines, failures


def parse_where(where):
    corner, *settings = where.split()
    params = {}
    for setting in settings:
        name, equals, value = setting.partition("=")
        if not equals:
            raise ReviewError(f"where {where!r}: {setting!r} is not name=value")
        params[name] = value
    return corner, params


def code_of(text):
    try:
        value = float(text)
    except ValueError as error:
        raise ReviewError(f"trim code {text!r} is not a number") from error
    if value != int(value) or not 0 <= value <= 7:
        raise ReviewError(f"trim code {text!r} is not 0 to 7")
    return int(value)


def read_values(path, limits, parameter):
    figures = {name: figure for name, figure, _, _ in limits}
    table = {}
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ReviewError(f"{path}: {error}") from error
    for row in rows:
        if row.get("row") not in figures:
            continue
        corner, params = parse_where(row["where"])
        if parameter not in params:
            continue
        code = code_of(params.pop(parameter))
        key = " ".join([corner] + [f"{name}={value}" for name, value in sorted(params.items())])
        try:
            value = float(row["value"])
        except (TypeError, ValueError) as error:
            raise ReviewError(f"{path}: {row['row']} at {row['where']} is not a number") from error
        table.setdefault(key, {}).setdefault(code, {})[figures[row["row"]]] = value
    if not table:
        raise ReviewError(f"{path}: no {parameter} runs of the rows {', '.join(figures)}")
    return table


def trim(path, limits, parameter, untrimmed):
    lines, failures = [], []
    for key, codes in read_values(path, limits, parameter).items():
        missing = [str(code) for code in range(8)
                   if code not in codes or len(codes[code]) < len(limits)]
        if missing:
            failures.append(f"{key}: no figures for trim code {', '.join(missing)}")
            continue
        lines.append(key)
        fits = {code: all(inside(codes[code][figure], low, high) for _, figure, low, high in limits)
                for code in range(8)}
        best = None
        for code in range(8):
            values = codes[code]
            margin = min(margin_pct(values[figure], low, high) for _, figure, low, high in limits)
            edges = ", ".join(f"{figure} {values[figure]:.4g}" for _, figure, _, _ in limits)
            lines.append(f"  code {code:03b}: {edges}, {'inside' if fits[code] else 'outside'}")
            if fits[code] and code != untrimmed and (best is None or margin > best[1]):
                best = (code, margin)
        if fits[untrimmed]:
            lines.append(f"  inside untrimmed (code {untrimmed:03b})")
        elif best is None:
            lines.append("  misses untrimmed, and no code brings it back")
        else:
            lines.append(f"  misses untrimmed, and code {best[0]:03b} brings it back, "
                         f"least margin {best[1]:.1f}%")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="review.py")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("spread")
    command.add_argument("run")
    command.add_argument("--bench", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--samples", type=int, required=True)
    command.add_argument("--config", required=True)
    command.add_argument("--row", action="append", default=[])
    command.add_argument("--show", action="append", default=[])
    command = commands.add_parser("trim")
    command.add_argument("values")
    command.add_argument("--config", required=True)
    command.add_argument("--row", action="append", required=True)
    command.add_argument("--parameter", default="trim_code")
    command.add_argument("--untrimmed", type=int, default=4)
    args = parser.parse_args(argv)

    try:
        limits = windows(args.config, args.row)
        if args.command == "spread":
            if args.samples < 1:
                raise ReviewError("--samples must be 1 or more")
            lines, failures = spread(args.run, args.bench, args.corner, args.samples, limits, args.show)
        else:
            lines, failures = trim(args.values, limits, args.parameter, args.untrimmed)
    except ReviewError as error:
        print(f"review.py: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for failure in failures:
        print(f"review.py: error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
