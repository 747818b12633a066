# ----------------------------------------------------------------------------
# linearity.py    DNL and INL of an 8-bit code sweep
# ----------------------------------------------------------------------------

import argparse
import math
import numbers
import re
import sys
from dataclasses import dataclass

import numpy as np

BITS = 8
CODES = 1 << BITS
FIRST_CODE = 0
LAST_CODE = CODES - 1
INL_FROM = 48
INL_TO = 255

# Codes written as floats by the simulator must land this close to an integer.
CODE_TOLERANCE = 1e-6

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

class LinearityError(ValueError):
    pass


class EmptySweepError(LinearityError):
    pass


class SweepValueError(LinearityError):
    pass


class SweepFormatError(LinearityError):
    pass


class CodeRangeError(LinearityError):
    pass


class DuplicateCodeError(LinearityError):
    pass


class MissingCodeError(LinearityError):
    pass


class SpanError(LinearityError):
    pass


class BitOrderError(LinearityError):
    pass


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Figure:
    name: str
    values: dict
    lsb: float
    worst_code: int
    worst: float

    @property
    def magnitude(self):
        return abs(self.worst)


@dataclass(frozen=True)
class Linearity:
    dnl: Figure
    inl: Figure
    bit_weights: tuple

    @property
    def dnl_lsb(self):
        return self.dnl.magnitude

    @property
    def inl_lsb(self):
        return self.inl.magnitude


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _real(value, what):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise SweepValueError(f"{what} {value!r} is not a number")
    number = float(value)
    if math.isnan(number):
        raise SweepValueError(f"{what} is NaN")
    if math.isinf(number):
        raise SweepValueError(f"{what} is infinite")
    return number


def _code(value):
    number = _real(value, "code")
    code = round(number)
    if abs(number - code) > CODE_TOLERANCE:
        raise SweepValueError(f"code {number!r} is not an integer")
    if not FIRST_CODE <= code <= LAST_CODE:
        raise CodeRangeError(f"code {code} is outside {FIRST_CODE}..{LAST_CODE}")
    return code


def voltages_by_code(pairs):
    """Check a sweep of (code, voltage) pairs and return voltages in code order."""
    voltages = {}
    for index, pair in enumerate(pairs):
        try:
            raw_code, raw_voltage = pair
        except (TypeError, ValueError):
            raise SweepValueError(f"entry {index} is not a (code, voltage) pair: {pair!r}")
        code = _code(raw_code)
        voltage = _real(raw_voltage, f"voltage at code {code}")
        if code in voltages:
            raise DuplicateCodeError(f"code {code} appears more than once")
        voltages[code] = voltage

    if not voltages:
        raise EmptySweepError("the sweep holds no codes")

    missing = [code for code in range(CODES) if code not in voltages]
    if missing:
        raise MissingCodeError(
            f"sweep is truncated: {len(missing)} of {CODES} codes missing "
            f"({_ranges(missing)})")

    return np.array([voltages[code] for code in range(CODES)])


def _ranges(codes):
    spans = []
    start = previous = codes[0]
    for code in codes[1:] + [None]:
        if code is not None and code == previous + 1:
            previous = code
            continue
        spans.append(str(start) if start == previous else f"{start}..{previous}")
        if code is not None:
            start = previous = code
    return ", ".join(spans)


# ----------------------------------------------------------------------------
# Bit order
# ----------------------------------------------------------------------------

def bit_weights(voltages, lsb):
    """Least-squares weight of every bit, in LSB, with the offset fitted too."""
    codes = np.arange(CODES)
    columns = [(codes >> bit) & 1 for bit in range(BITS)]
    design = np.column_stack(columns + [np.ones(CODES)]).astype(float)
    solution, *_ = np.linalg.lstsq(design, voltages, rcond=None)
    return solution[:BITS] / lsb


def check_bit_order(weights):
    # A reversed or swapped bit order puts a heavy weight under a light bit.
    # Each weight must exceed the one below it, and from bit 2 up must lie
    # within a factor of two of its binary value. Below bit 2 that factor is
    # a DNL beyond 0.5 LSB, which the DNL figure reports on its own.
    for bit in range(1, BITS):
        if weights[bit] <= weights[bit - 1]:
            raise BitOrderError(
                f"bit weights are not ascending: bit {bit} weighs "
                f"{weights[bit]:.3f} LSB against {weights[bit - 1]:.3f} LSB "
                f"for bit {bit - 1}, so the bit order looks reversed or swapped "
                f"(weights {_weight_list(weights)})")
    for bit in range(2, BITS):
        ratio = weights[bit] / 2**bit
        if not 0.5 <= ratio <= 2.0:
            raise BitOrderError(
                f"bit {bit} weighs {weights[bit]:.3f} LSB against a binary "
                f"{2**bit}, so the bits do not drive their own legs "
                f"(weights {_weight_list(weights)})")


def _weight_list(weights):
    return " ".join(f"{weight:.3f}" for weight in weights)


# ----------------------------------------------------------------------------
# DNL and INL
# ----------------------------------------------------------------------------

def _worst(name, codes, values, lsb):
    index = int(np.argmax(np.abs(values)))
    return Figure(name=name,
                  values={int(code): float(value) for code, value in zip(codes, values)},
                  lsb=float(lsb),
                  worst_code=int(codes[index]),
                  worst=float(values[index]))


def _span_lsb(voltages, first, last, figure):
    span = voltages[last] - voltages[first]
    if not span > 0:
        raise SpanError(
            f"{figure} span from code {first} to code {last} is {span:.6g} V, "
            f"the output must rise with the code")
    return span / (last - first)


def measure(pairs, inl_from=INL_FROM, inl_to=INL_TO):
    """DNL over every code and endpoint-fit INL over inl_from..inl_to."""
    if not (isinstance(inl_from, numbers.Integral) and isinstance(inl_to, numbers.Integral)):
        raise CodeRangeError(f"INL range {inl_from!r}..{inl_to!r} must be integer codes")
    if not FIRST_CODE <= inl_from < inl_to <= LAST_CODE:
        raise CodeRangeError(
            f"INL range {inl_from}..{inl_to} must rise within {FIRST_CODE}..{LAST_CODE}")

    voltages = voltages_by_code(pairs)

    dnl_lsb = _span_lsb(voltages, FIRST_CODE, LAST_CODE, "DNL")
    weights = bit_weights(voltages, dnl_lsb)
    check_bit_order(weights)

    step_codes = np.arange(FIRST_CODE + 1, CODES)
    steps = np.diff(voltages) / dnl_lsb - 1.0
    dnl = _worst("dnl", step_codes, steps, dnl_lsb)

    inl_lsb = _span_lsb(voltages, inl_from, inl_to, "INL")
    fit_codes = np.arange(inl_from, inl_to + 1)
    line = voltages[inl_from] + (fit_codes - inl_from) * inl_lsb
    errors = (voltages[inl_from:inl_to + 1] - line) / inl_lsb
    inl = _worst("inl", fit_codes, errors, inl_lsb)

    return Linearity(dnl=dnl, inl=inl, bit_weights=tuple(float(w) for w in weights))


# ----------------------------------------------------------------------------
# Sweep file
# ----------------------------------------------------------------------------

def parse_sweep(lines, source="sweep"):
    """Read 'code voltage' lines. Comment lines starting with '#' may lead."""
    pairs = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if text.startswith("#"):
            if pairs:
                raise SweepFormatError(
                    f"{source}:{number}: comment line after the data starts")
            continue
        fields = text.split()
        if len(fields) != 2:
            raise SweepFormatError(
                f"{source}:{number}: expected 2 columns (code voltage), "
                f"found {len(fields)}: {line.rstrip()!r}")
        for field in fields:
            if field.lower().lstrip("+-") in ("nan", "inf", "infinity"):
                raise SweepValueError(f"{source}:{number}: value {field!r} is not finite")
            if not NUMBER.fullmatch(field):
                raise SweepFormatError(
                    f"{source}:{number}: {field!r} is not a number: {line.rstrip()!r}")
        pairs.append((float(fields[0]), float(fields[1])))
    if not pairs:
        raise EmptySweepError(f"{source}: no data lines")
    return pairs


def read_sweep(path):
    with open(path, encoding="ascii", errors="strict") as handle:
        return parse_sweep(handle.read().splitlines(), source=str(path))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m gilrung.linearity",
        description="DNL and INL of a Gilrung code sweep (lines of 'code voltage').")
    parser.add_argument("sweep", metavar="FILE")
    parser.add_argument("--inl-from", type=int, default=INL_FROM)
    parser.add_argument("--inl-to", type=int, default=INL_TO)
    arguments = parser.parse_args(argv)

    try:
        result = measure(read_sweep(arguments.sweep),
                         inl_from=arguments.inl_from, inl_to=arguments.inl_to)
    except (LinearityError, OSError, UnicodeDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"dnl_lsb = {result.dnl.magnitude:.6f}")
    print(f"dnl_worst = {result.dnl.worst:+.6f}")
    print(f"dnl_worst_code = {result.dnl.worst_code}")
    print(f"inl_lsb = {result.inl.magnitude:.6f}")
    print(f"inl_worst = {result.inl.worst:+.6f}")
    print(f"inl_worst_code = {result.inl.worst_code}")
    print(f"lsb_mv = {result.dnl.lsb * 1e3:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
