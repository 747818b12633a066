# ----------------------------------------------------------------------------
# merge_fingers.py    Parallel MOS fingers of a flat extraction merged
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from collections import OrderedDict
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("ad", "pd", "as", "ps")
SIZES = ("w", "l", "ng")

#           suffix   scale
SCALES = {
    "t":    Decimal("1e12"),
    "g":    Decimal("1e9"),
    "meg":  Decimal("1e6"),
    "k":    Decimal("1e3"),
    "m":    Decimal("1e-3"),
    "mil":  Decimal("25.4e-6"),
    "u":    Decimal("1e-6"),
    "n":    Decimal("1e-9"),
    "p":    Decimal("1e-12"),
    "f":    Decimal("1e-15"),
}

#           exponent  suffix
PRINTED = {
    12:     "t",
    9:      "g",
    6:      "meg",
    3:      "k",
    0:      "",
    -3:     "m",
    -6:     "u",
    -9:     "n",
    -12:    "p",
    -15:    "f",
}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?$", re.IGNORECASE)
PARAMETER = re.compile(r"^([a-z_][a-z0-9_]*)=(\S+)$", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"(\s\$|;).*$")
EQUALS = re.compile(r"\s*=\s*")
UNSAFE = re.compile(r"[^a-z0-9_]", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

class MergeError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

def parse_number(text):
    """Exact value of a SPICE number such as 1.9p or 0.18m, or None."""
    match = NUMBER.match(text)
    if not match:
        return None
    try:
        value = Decimal(match.group(1))
    except InvalidOperation:
        return None
    suffix = match.group(2)
    if suffix:
        value *= SCALES[suffix.lower()]
    return value


def format_number(value):
    if value == 0:
        return "0"
    exponent = (value.adjusted() // 3) * 3
    exponent = max(-15, min(12, exponent))
    mantissa = value.scaleb(-exponent).normalize()
    return format(mantissa, "f") + PRINTED[exponent]


# ----------------------------------------------------------------------------
# Netlist lines
# ----------------------------------------------------------------------------

@dataclass
class Entry:
    number: int
    raw: list
    text: str = ""
    kind: str = "other"
    finger: object = None
    end: int = 0

    @property
    def where(self):
        if self.end == self.number:
            return f"line {self.number}"
        return f"lines {self.number} to {self.end}"


@dataclass
class Finger:
    where: str
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: Decimal
    length: Decimal
    count: int
    junction: dict
    others: "OrderedDict"
    scope: object = None


def logical_lines(text):
    """Entries in file order, with + continuations joined to the line above."""
    entries = []
    last = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if last is None:
                raise MergeError(f"line {number}: continuation with no line above it")
            last.raw.append(line)
            last.end = number
            last.text += " " + stripped[1:]
            continue
        entry = Entry(number, [line], stripped, end=number)
        if not stripped:
            entry.kind = "blank"
        elif stripped.startswith("*"):
            entry.kind = "comment"
        else:
            last = entry
        entries.append(entry)
    return entries


def words_of(entry):
    text = INLINE_COMMENT.sub("", entry.text)
    return EQUALS.sub("=", text).split()


def split_instance(entry, words):
    """Nets, subcircuit name and parameters of an X line."""
    positional, parameters = [], OrderedDict()
    for word in words[1:]:
        if "=" in word or parameters:
            match = PARAMETER.match(word)
            if not match:
                raise MergeError(f"{entry.where}: parameter {word!r} is not name=value")
            name = match.group(1).lower()
            if name in parameters:
                raise MergeError(f"{entry.where}: parameter {name} is given twice")
            parameters[name] = match.group(2)
        else:
            positional.append(word)
    if len(positional) < 2:
        raise MergeError(f"{entry.where}: too few fields for an instance: {entry.text!r}")
    return positional[:-1], positional[-1], parameters


def number_of(entry, name, text):
    value = parse_number(text)
    if value is None:
        raise MergeError(f"{entry.where}: {name}={text} is not a number")
    return value


def read_finger(entry, name, nets, model, parameters):
    if len(nets) != 4:
        raise MergeError(
            f"{entry.where}: {model} takes four nets (d g s b), {name} has {len(nets)}")
    for size in ("w", "l"):
        if size not in parameters:
            raise MergeError(f"{entry.where}: {model} {name} has no {size}")
    width = number_of(entry, "w", parameters["w"])
    length = number_of(entry, "l", parameters["l"])
    if width <= 0 or length <= 0:
        raise MergeError(f"{entry.where}: {name} has a width or length that is not positive")

    count = 1
    if "ng" in parameters:
        fingers = number_of(entry, "ng", parameters["ng"])
        if fingers != fingers.to_integral_value() or fingers < 1:
            raise MergeError(f"{entry.where}: ng={parameters['ng']} is not a whole number of fingers")
        count = int(fingers)

    given = [key for key in JUNCTION if key in parameters]
    if given and len(given) != len(JUNCTION):
        raise MergeError(
            f"{entry.where}: {name} gives {' '.join(given)} but not all of ad pd as ps")
    junction = {key: number_of(entry, key, parameters[key]) for key in given}

    others = OrderedDict((key, value) for key, value in parameters.items()
                         if key not in SIZES and key not in JUNCTION)
    drain, gate, source, bulk = nets
    return Finger(entry.where, name, drain, gate, source, bulk, model,
                  width, length, count, junction, others)


def check_element(entry, words):
    """Fields and value of an element line that passes unchanged."""
    letter = words[0][0].lower()
    if letter in "rcl":
        if len(words) < 4:
            raise MergeError(f"{entry.where}: too few fields for {words[0]}: {entry.text!r}")
        value = words[3]
        if "=" not in value and value[0] in "0123456789.+-" and parse_number(value) is None:
            raise MergeError(f"{entry.where}: value {value!r} of {words[0]} is not a number")
        for word in words[4:]:
            if "=" in word and not PARAMETER.match(word):
                raise MergeError(f"{entry.where}: parameter {word!r} is not name=value")
    elif len(words) < 3:
        raise MergeError(f"{entry.where}: too few fields for {words[0]}: {entry.text!r}")


def classify(entries):
    scope = None
    control = False
    for entry in entries:
        if entry.kind in ("blank", "comment"):
            continue
        words = words_of(entry)
        if not words:
            entry.kind = "comment"
            continue
        head = words[0].lower()
        if control or head == ".control":
            control = head != ".endc"
            entry.kind = "control"
        elif head == ".subckt":
            if len(words) < 2:
                raise MergeError(f"{entry.where}: .subckt with no name")
            scope = entry.number
            entry.kind = "subckt"
        elif head == ".ends":
            scope = None
            entry.kind = "ends"
        elif head.startswith("."):
            entry.kind = "control"
        elif head.startswith("x"):
            nets, model, parameters = split_instance(entry, words)
            if model.lower() in MOS_MODELS:
                entry.kind = "mos"
                entry.finger = read_finger(entry, words[0], nets, model.lower(), parameters)
                entry.finger.scope = scope
        else:
            check_element(entry, words)


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

@dataclass
class Device:
    key: tuple
    model: str
    gate: str
    bulk: str
    length: Decimal
    finger_width: Decimal
    drain: str
    source: str
    fingers: list = field(default_factory=list)
    name: str = ""

    @property
    def count(self):
        return sum(finger.count for finger in self.fingers)

    @property
    def width(self):
        return sum((finger.width for finger in self.fingers), Decimal(0))

    # The kit's subcircuits pass as, ad, ps and pd to the model unchanged when
    # they are given, as the totals of all ng fingers. Each finger's side is
    # therefore added to the merged terminal on the same net.
    def junction(self):
        """Drain and source area and perimeter, each finger's sides put on their nets."""
        given = [bool(finger.junction) for finger in self.fingers]
        if not any(given):
            return None
        if not all(given):
            first = self.fingers[given.index(True)]
            bare = self.fingers[given.index(False)]
            raise MergeError(
                f"{bare.where}: {bare.name} has no ad pd as ps, "
                f"which {first.name} on {first.where} has, in {self.describe()}")
        total = {key: Decimal(0) for key in JUNCTION}
        for finger in self.fingers:
            area = finger.junction
            if finger.drain.lower() == self.drain.lower():
                total["ad"] += area["ad"]
                total["pd"] += area["pd"]
                total["as"] += area["as"]
                total["ps"] += area["ps"]
            else:
                total["ad"] += area["as"]
                total["pd"] += area["ps"]
                total["as"] += area["ad"]
                total["ps"] += area["pd"]
        return total

    def shared(self):
        first = self.fingers[0]
        for finger in self.fingers[1:]:
            for key in set(first.others) | set(finger.others):
                mine, theirs = first.others.get(key), finger.others.get(key)
                if not same_value(mine, theirs):
                    raise MergeError(
                        f"{finger.where}: {key}={theirs} on {finger.name} differs from "
                        f"{key}={mine} on {first.where}, in {self.describe()}")
        return first.others

    def describe(self):
        return (f"{self.model} {self.drain} {self.gate} {self.source} {self.bulk} "
                f"l={format_number(self.length)} finger w={format_number(self.finger_width)}")

    def line(self):
        words = [self.name, self.drain, self.gate, self.source, self.bulk, self.model,
                 f"w={format_number(self.width)}", f"l={format_number(self.length)}",
                 f"ng={self.count}"]
        junction = self.junction()
        if junction:
            words += [f"{key}={format_number(junction[key])}" for key in JUNCTION]
        words += [f"{key}={value}" for key, value in self.shared().items()]
        return " ".join(words)


def same_value(first, second):
    if first is None or second is None:
        return first is second
    one, other = parse_number(first), parse_number(second)
    if one is not None and other is not None:
        return one == other
    return first.lower() == second.lower()


# The merged drain is the net that sorts first, so that neither the name nor
# the line depends on the order in which Magic wrote the fingers.
def group(fingers):
    devices = OrderedDict()
    for finger in fingers:
        finger_width = finger.width / finger.count
        sides = sorted([finger.drain, finger.source], key=lambda net: (net.lower(), net))
        key = (finger.scope, finger.model, finger.gate.lower(), finger.bulk.lower(),
               finger.length, finger_width, sides[0].lower(), sides[1].lower())
        if key not in devices:
            devices[key] = Device(key, finger.model, finger.gate, finger.bulk,
                                  finger.length, finger_width, sides[0], sides[1])
        devices[key].fingers.append(finger)
    return list(devices.values())


def safe(net):
    return UNSAFE.sub("_", net)


def name_devices(devices, taken):
    """X, the model without its kit prefix, then the d g s b nets."""
    bases = {}
    for device in devices:
        model = device.model[len("sg13_"):]
        nets = "_".join(safe(net) for net in (device.drain, device.gate, device.source, device.bulk))
        bases.setdefault(f"X{model}_{nets}", []).append(device)
    used = {name.lower() for name in taken}
    for base in sorted(bases):
        sharing = sorted(bases[base], key=lambda device: (device.length, device.finger_width))
        for position, device in enumerate(sharing, 1):
            name = base if len(sharing) == 1 else f"{base}_{position}"
            candidate, suffix = name, 1
            while candidate.lower() in used:
                suffix += 1
                candidate = f"{name}_{suffix}"
            device.name = candidate
            used.add(candidate.lower())


# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------

@dataclass
class Result:
    text: str
    fingers: int
    devices: int


def merge_text(text):
    """The netlist with every group of parallel fingers written as one device."""
    entries = logical_lines(text)
    classify(entries)

    fingers = [entry.finger for entry in entries if entry.kind == "mos"]
    devices = group(fingers)
    taken = [words_of(entry)[0] for entry in entries
             if entry.kind not in ("blank", "comment", "mos", "subckt", "ends", "control")]
    name_devices(devices, taken)

    by_scope = OrderedDict()
    for device in devices:
        by_scope.setdefault(device.key[0], []).append(device)

    count = sum(finger.count for finger in fingers)
    lines = [f"* parallel MOS fingers merged by gilrung.merge_fingers: {count} fingers into {len(devices)} devices"]
    written = set()
    for entry in entries:
        if entry.kind != "mos":
            lines += entry.raw
            continue
        scope = entry.finger.scope
        if scope in written:
            continue
        written.add(scope)
        for device in sorted(by_scope[scope], key=lambda device: device.name.lower()):
            lines.append(device.line())
    return Result("\n".join(lines) + "\n", count, len(devices))


def merge_file(flat, merged):
    flat, merged = Path(flat), Path(merged)
    if not flat.is_file():
        raise MergeError(f"no flat netlist at {flat}")
    result = merge_text(flat.read_text())
    merged.parent.mkdir(parents=True, exist_ok=True)
    merged.write_text(result.text)
    return result


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gilrung.merge_fingers",
                                     description="Merge the parallel MOS fingers of a flat extracted netlist")
    parser.add_argument("flat")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        result = merge_file(args.flat, args.output)
    except (MergeError, OSError, UnicodeDecodeError) as error:
        # Remove an older output, so that no bench simulates a netlist from
        # an earlier layout after the merge has failed.
        Path(args.output).unlink(missing_ok=True)
        print(f"merge_fingers: {args.flat}: {error}", file=sys.stderr)
        return 1
    print(f"merge_fingers: {result.fingers} fingers into {result.devices} devices -> {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
