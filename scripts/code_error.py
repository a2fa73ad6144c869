#!/usr/bin/env python3
import os
import re
import sys

LSB = 1.0 / 512  # volts at the differential input
FULL_SCALE_LOW = -0.5
PAIR = re.compile(r"^\s*(level|code)_(\d+)\s*=\s*(\S+)\s*$")


class BadRun(Exception):
    pass


def ideal_code(level):
    """Code whose centre is at this differential input."""
    return (level - FULL_SCALE_LOW) / LSB - 0.5


def read_points(text):
    levels, codes = {}, {}
    for line in text.splitlines():
        match = PAIR.match(line)
        if not match:
            continue
        kind, index, word = match[1], int(match[2]), match[3]
        try:
            value = float(word)
        except ValueError:
            raise BadRun(f"{kind}_{index} is not a number: {word!r}") from None
        table = levels if kind == "level" else codes
        if index in table and table[index] != value:
            raise BadRun(f"{kind}_{index} is printed twice with different values")
        table[index] = value
    if not levels:
        raise BadRun("no level_N lines in the run")
    if sorted(levels) != sorted(codes):
        raise BadRun(f"levels {sorted(levels)} and codes {sorted(codes)} do not pair up")
    if len(levels) < 3:
        raise BadRun("an endpoint fit needs at least three levels")
    points = [(levels[index], codes[index]) for index in sorted(levels)]
    for level, code in points:
        if code != int(code) or not 0 <= code <= 511:
            raise BadRun(f"code {code} at {level} V is not a 9-bit code")
    return sorted(points)


def endpoint_errors(points):
    """Error of each code in LSB after the endpoint line's offset and gain are removed."""
    (first_level, first_code), (last_level, last_code) = points[0], points[-1]
    if last_level <= first_level:
        raise BadRun("the levels do not span a range")
    gain = (last_code - first_code) / (ideal_code(last_level) - ideal_code(first_level))
    if gain <= 0:
        raise BadRun(f"the end codes {first_code:g} and {last_code:g} do not rise with the input")
    errors = []
    for level, code in points:
        line = first_code + gain * (ideal_code(level) - ideal_code(first_level))
        errors.append((code - line) / gain)
    middle = first_code + gain * (ideal_code(0.0) - ideal_code(first_level))
    offset = (middle - ideal_code(0.0)) / gain
    return errors, gain, offset


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path, errors="replace") as file:
            text = file.read()
        errors, gain, offset = endpoint_errors(read_points(text))
    except (OSError, BadRun) as error:
        print(f"code_error: {error}", file=sys.stderr)
        return 2
    worst = max(errors, key=abs)
    print(f"code_error_lsb = {abs(worst):.4f}")
    print(f"code_error_signed_lsb = {worst:.4f}")
    print(f"endpoint_gain = {gain:.5f}")
    print(f"endpoint_offset_lsb = {offset:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
