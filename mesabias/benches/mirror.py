import argparse
import math
import os
import re
import sys
from pathlib import Path

# the deck prints NAME_ratio, NAME_i_in and NAME_i_out for each mirror
LINE = re.compile(r"^(\w+)_(ratio|i_in|i_out)\s*=\s*(\S+)\s*$")
FIELDS = ("ratio", "i_in", "i_out")


class BenchError(RuntimeError):
    pass


def ratio_error_pct(i_in, i_out, ratio):
    """Signed error of the drawn ratio, in percent of the ideal output current."""
    if ratio <= 0 or i_in == 0:
        raise BenchError(f"ratio {ratio} and input current {i_in} give no ratio error")
    return (i_out / (ratio * i_in) - 1) * 100


def parse(text):
    mirrors = {}
    for line in text.splitlines():
        line = line.strip()
        if not re.match(r"^\w+_(ratio|i_in|i_out)\b", line):
            continue
        match = LINE.match(line)
        if not match:
            raise BenchError(f"unparsed line: {line}")
        name, field, number = match.groups()
        try:
            value = float(number)
        except ValueError as error:
            raise BenchError(f"unparsed number in: {line}") from error
        if not math.isfinite(value):
            raise BenchError(f"a value is not finite in: {line}")
        values = mirrors.setdefault(name, {})
        if field in values:
            raise BenchError(f"{name}_{field} is printed twice")
        values[field] = value
    if not mirrors:
        raise BenchError("the run printed no mirror currents")
    for name, values in mirrors.items():
        absent = [field for field in FIELDS if field not in values]
        if absent:
            raise BenchError(f"mirror {name} has no {', '.join(absent)}")
    return {name: tuple(values[field] for field in FIELDS) for name, values in mirrors.items()}


def figures(text, expected, reported=()):
    """Signed error of every mirror, and the worst of those not merely reported."""
    both = sorted(set(expected) & set(reported))
    if both:
        raise BenchError(f"mirror {', '.join(both)} is both held and reported")
    mirrors = parse(text)
    missing = sorted((set(expected) | set(reported)) - set(mirrors))
    if missing:
        raise BenchError(f"no currents for mirror {', '.join(missing)}")
    errors = {name: ratio_error_pct(i_in, i_out, ratio) for name, (ratio, i_in, i_out) in mirrors.items()}
    held = [name for name in errors if name not in reported]
    if not held:
        raise BenchError("every mirror is only reported, so none is held")
    worst = max(held, key=lambda name: abs(errors[name]))
    return errors, worst


SIGNED = re.compile(r"^ratio_(\w+)_signed_pct = (\S+)$")


def spread(folder):
    """Mean and sample standard deviation of each mirror's signed error over the mismatch runs."""
    samples = sorted(Path(folder).glob("*_sample_*/post.log"))
    if len(samples) < 2:
        raise BenchError(f"{folder} holds {len(samples)} mismatch runs, a spread needs two or more")
    values = {}
    for path in samples:
        found = {}
        for line in path.read_text().splitlines():
            match = SIGNED.match(line.strip())
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError as error:
                    raise BenchError(f"unparsed number in {path}: {line.strip()}") from error
        if not found:
            raise BenchError(f"{path} holds no signed ratio error")
        for name, value in found.items():
            values.setdefault(name, []).append(value)
    counts = {len(series) for series in values.values()}
    if counts != {len(samples)}:
        raise BenchError(f"not every run of {folder} gives every mirror")
    result = {}
    for name, series in values.items():
        mean = sum(series) / len(series)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in series) / (len(series) - 1))
        result[name] = (mean, sigma, len(series))
    return result


def main():
    parser = argparse.ArgumentParser(description="ratio error of the mirror bench, from its run log")
    parser.add_argument("log", nargs="?", help="default: run.log in SIGNOFF_DIR")
    parser.add_argument("--mirrors", default="n4,p2")
    parser.add_argument("--report", default="", metavar="NAMES",
                        help="mirrors printed with their signed error but left out of the worst")
    parser.add_argument("--spread", metavar="FOLDER", help="signed spread over the mismatch runs in FOLDER")
    args = parser.parse_args()
    if args.spread:
        try:
            result = spread(args.spread)
        except (OSError, BenchError) as error:
            print(f"mirror bench: {error}", file=sys.stderr)
            return 1
        for name, (mean, sigma, count) in sorted(result.items()):
            print(f"{name}: mean {mean:.3f} %, sigma {sigma:.3f} % over {count} runs")
        return 0
    path = Path(args.log) if args.log else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        reported = [name for name in args.report.split(",") if name]
        errors, worst = figures(path.read_text(), args.mirrors.split(","), reported)
    except (OSError, BenchError) as error:
        print(f"mirror bench: {error}", file=sys.stderr)
        return 1
    for name, error in sorted(errors.items()):
        print(f"ratio_{name}_signed_pct = {error:.6g}")
    print(f"ratio_error_pct = {abs(errors[worst]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
