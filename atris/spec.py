# Specification loader

import math
import os
import re
from decimal import Decimal, DecimalException
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_SPEC = ROOT / "specs" / "pdm_pixel.yaml"

PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0, "k": 3, "M": 6}
QUANTITY = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(\S*)\s*$")
REACH_RANGE = (Decimal("0.25"), Decimal("0.35"))

# key: unit of a quantity, "count" for a whole number or "kit"
FIELDS = {
    "kit": "kit",
    "full_scale_current": "A",
    "frame_time": "s",
    "full_scale_code": "count",
    "supply": "V",
    "supply_current_max": "A",
    "mismatch_sigma_max": "%",
    "mismatch_sigma_target": "%",
    "trim": {
        "codes": "count",
        "reach": "%",
        "nominal_code": "count",
        "margin_codes": "count",
    },
    "full_scale_range": {
        "low": "count",
        "high": "count",
    },
}

# counts that may be zero
ZERO_ALLOWED = {"trim.nominal_code", "trim.margin_codes"}

UNIT_NAMES = {"A": "a current in A", "s": "a time in s", "V": "a voltage in V", "%": "a percentage in %"}
TABLE_UNITS = {"A": "A", "s": "s", "V": "V", "%": "fraction", "count": "counts", "kit": ""}


class SpecError(Exception):
    pass


class UniqueKeyLoader(yaml.SafeLoader):
    """A safe loader that refuses a key given twice instead of keeping the last one."""


def construct_unique_mapping(loader, node, deep=False):
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        try:
            repeated = key in seen
        except TypeError:
            continue
        if repeated:
            raise yaml.constructor.ConstructorError(None, None, f"key {key!r} is given twice", key_node.start_mark)
        seen.add(key)
    return loader.construct_mapping(node, deep=deep)


UniqueKeyLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, construct_unique_mapping)


def parse_quantity(key, text, unit):
    """The value of `text` in SI units, as an exact Decimal, checked against the expected base unit."""
    if isinstance(text, bool) or not isinstance(text, (str, int, float)):
        raise SpecError(f"{key}: expected {UNIT_NAMES[unit]}, such as '10 n{unit}', got {text!r}")
    if not isinstance(text, str):
        raise SpecError(f"{key}: {text!r} has no unit, expected {UNIT_NAMES[unit]}")

    # split the number from the unit
    match = QUANTITY.match(text)
    if not match:
        raise SpecError(f"{key}: cannot read {text!r} as a number and a unit, expected {UNIT_NAMES[unit]}")
    number, written = match.groups()
    if not written:
        raise SpecError(f"{key}: {text!r} has no unit, expected {UNIT_NAMES[unit]}")

    # split the unit into prefix and base
    if written == "%":
        base, exponent = "%", -2
    elif written[-1] in "AsV" and written[:-1] in PREFIXES:
        base, exponent = written[-1], PREFIXES[written[:-1]]
    else:
        raise SpecError(f"{key}: unknown unit {written!r} in {text!r}, expected {UNIT_NAMES[unit]}"
                        + ("" if unit == "%" else " with an optional prefix f p n u m k M"))
    if base != unit:
        raise SpecError(f"{key}: unit {written!r} in {text!r} is wrong, expected {UNIT_NAMES[unit]}")

    # scale to the base unit
    try:
        value = Decimal(number).scaleb(exponent)
    except DecimalException:
        raise SpecError(f"{key}: cannot read {text!r} as a number") from None
    if value <= 0:
        raise SpecError(f"{key}: {text!r} must be above zero")
    if not 0 < float(value) < math.inf:
        raise SpecError(f"{key}: {text!r} is out of range for a float")
    return value


def parse_count(key, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SpecError(f"{key}: expected a whole number of counts, got {value!r}")
    if value < 0 or (value == 0 and key not in ZERO_ALLOWED):
        limit = "below zero" if value < 0 else "zero"
        raise SpecError(f"{key}: {value} is {limit}, expected a positive whole number")
    return value


def parse_kit(key, value):
    if not isinstance(value, str) or not value.strip():
        raise SpecError(f"{key}: expected the name of a kit folder under $PDK_ROOT, got {value!r}")
    if value in (".", "..") or "/" in value or os.sep in value:
        raise SpecError(f"{key}: {value!r} must be a bare kit name, not a path")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpecError(f"{key}: PDK_ROOT is not set, so kit {value!r} cannot be found")
    if not (Path(root) / value).is_dir():
        raise SpecError(f"{key}: kit {value!r} is not on this machine (no folder {Path(root) / value})")
    return value


def parse_group(prefix, fields, values):
    """Every field of one mapping, parsed, with the raw Decimals of quantities kept for the range checks."""
    if not isinstance(values, dict):
        name = prefix.rstrip(".") or "the file"
        raise SpecError(f"{name}: expected a mapping of keys to values, got {values!r}")

    # compare the keys with the fields
    unknown = [prefix + str(key) for key in values if key not in fields]
    if unknown:
        raise SpecError(f"unknown key {', '.join(unknown)}")
    missing = [prefix + key for key in fields if key not in values]
    if missing:
        raise SpecError(f"missing key {', '.join(missing)}")

    # parse each field by its kind
    parsed = {}
    for key, kind in fields.items():
        name = prefix + key
        if isinstance(kind, dict):
            parsed[key] = parse_group(name + ".", kind, values[key])
        elif kind == "kit":
            parsed[key] = parse_kit(name, values[key])
        elif kind == "count":
            parsed[key] = parse_count(name, values[key])
        else:
            parsed[key] = parse_quantity(name, values[key], kind)
    return parsed


def percent(fraction):
    return f"{(fraction * 100).normalize():f} %"


def check_limits(spec):
    trim, span = spec["trim"], spec["full_scale_range"]

    # check the trim
    if trim["codes"] < 2:
        raise SpecError(f"trim.codes: {trim['codes']} is too few, the trim needs at least 2 codes")
    if not trim["nominal_code"] < trim["codes"]:
        raise SpecError(f"trim.nominal_code: {trim['nominal_code']} is outside the codes 0 to {trim['codes'] - 1}")
    if not trim["margin_codes"] < trim["codes"]:
        raise SpecError(f"trim.margin_codes: {trim['margin_codes']} is not below trim.codes ({trim['codes']})")
    low, high = REACH_RANGE
    if not low <= trim["reach"] <= high:
        raise SpecError(f"trim.reach: {percent(trim['reach'])} is outside {percent(low)} to {percent(high)}")

    # check the full-scale range
    if span["low"] >= span["high"]:
        raise SpecError(f"full_scale_range.low: {span['low']} must be below full_scale_range.high ({span['high']})")
    if not span["low"] <= spec["full_scale_code"] <= span["high"]:
        raise SpecError(f"full_scale_code: {spec['full_scale_code']} is outside full_scale_range "
                        f"({span['low']} to {span['high']})")

    # check the mismatch pair
    if spec["mismatch_sigma_target"] > spec["mismatch_sigma_max"]:
        raise SpecError(f"mismatch_sigma_target: {percent(spec['mismatch_sigma_target'])} is above "
                        f"mismatch_sigma_max ({percent(spec['mismatch_sigma_max'])})")


def to_floats(values):
    converted = {}
    for key, value in values.items():
        if isinstance(value, dict):
            value = to_floats(value)
        elif isinstance(value, Decimal):
            value = float(value)
        converted[key] = value
    return converted


def load_spec(path=DEFAULT_SPEC):
    """The specification at `path` as a dict of SI floats and integer counts, or SpecError naming the bad key."""
    path = Path(path)

    # read the file
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpecError(f"{path}: no such specification file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: cannot read the file ({error})") from None

    # parse the YAML
    try:
        values = yaml.load(text, Loader=UniqueKeyLoader)
    except yaml.YAMLError as error:
        where = getattr(error, "problem_mark", None)
        line = f" at line {where.line + 1}" if where else ""
        problem = getattr(error, "problem", None) or str(error)
        raise SpecError(f"{path}: not valid YAML{line}: {problem}") from None

    # check every key and limit
    if values is None:
        raise SpecError(f"{path}: the file is empty")
    try:
        spec = parse_group("", FIELDS, values)
        check_limits(spec)
    except SpecError as error:
        raise SpecError(f"{path}: {error}") from None
    return to_floats(spec)


def table_rows(spec, fields=FIELDS, prefix=""):
    for key, kind in fields.items():
        if isinstance(kind, dict):
            yield from table_rows(spec[key], kind, prefix + key + ".")
        else:
            value = spec[key]
            yield prefix + key, value if isinstance(value, (str, int)) else f"{value:.6g}", TABLE_UNITS[kind]


def add_arguments(parser):
    parser.add_argument("path", nargs="?", default=str(DEFAULT_SPEC),
                        help="specification file (default: specs/pdm_pixel.yaml)")


def run(arguments):
    try:
        spec = load_spec(arguments.path)
    except SpecError as error:
        print(f"atris spec: {error}")
        return 1

    # print the table
    rows = list(table_rows(spec))
    width = max(len(key) for key, _, _ in rows)
    print(f"{'key':<{width}}  {'value':>10}  unit")
    for key, value, unit in rows:
        print(f"{key:<{width}}  {value!s:>10}  {unit}".rstrip())
    return 0
