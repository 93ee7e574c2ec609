import math
import re
from pathlib import Path

from measure.waveform import read_text

BOLTZMANN = 1.380649e-23

# kT/C is taken at the top of the temperature range
KTC_TEMPERATURE = 105.0

_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
_TRANSISTOR = re.compile(r"^onoise_total\.m\.(\S+)\.msky130_fd_pr__[a-z0-9_]+$")
_RESISTOR = re.compile(r"^onoise_total_r\.(\S+)$")
_PARTS = ("_thermal", "_1overf")


def read_values(path):
    path = Path(path)
    text = read_text(path)

    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = _LINE.match(line)
        if not match:
            raise ValueError(f"{path}: line {number} is not 'name = value': {line.strip()!r}")
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise ValueError(f"{path}: line {number} has a non-numeric value {field!r}") from None
        if value < 0 or math.isinf(value):
            raise ValueError(f"{path}: line {number} has an invalid value {field!r}")
        # ngspice writes nan for the thermal part of some switches that are off;
        # block_noise refuses it wherever it would enter the figure
        values[name] = value
    if not values:
        raise ValueError(f"{path}: empty")
    return values


def _path(name):
    for head in ("onoise_total.m.", "onoise_total_r.", "inoise_total.m.", "inoise_total_r."):
        if name.startswith(head):
            return name[len(head):]
    return ""


def ignored_nan(values, prefix):
    return sorted(name for name, value in values.items()
                  if math.isnan(value) and not _path(name).startswith(prefix))


def device_totals(values):
    # each device's own total, not the parts that ngspice lists beside it
    devices = {}
    for name, value in values.items():
        match = _TRANSISTOR.match(name)
        if match:
            devices[match.group(1)] = value
            continue
        match = _RESISTOR.match(name)
        if match and not name.endswith(_PARTS):
            devices[match.group(1)] = value
    return devices


def block_noise(values, prefix):
    if "onoise_total" not in values:
        raise ValueError("no onoise_total in the noise summary")
    if math.isnan(values["onoise_total"]):
        raise ValueError("onoise_total is nan")
    unknown = sorted(name for name, value in values.items()
                     if math.isnan(value) and _path(name).startswith(prefix))
    if unknown:
        raise ValueError(f"nan in the noise of {unknown[0]}")
    devices = {name: value for name, value in device_totals(values).items()
               if name.startswith(prefix)}
    if not devices:
        raise ValueError(f"no device under {prefix!r} in the noise summary")
    power = sum(value ** 2 for value in devices.values())
    if power > values["onoise_total"] ** 2 * (1 + 1e-6):
        raise ValueError("the block's devices exceed the total output noise")
    return math.sqrt(power)


def ktc(capacitance, temperature=KTC_TEMPERATURE):
    if not capacitance > 0:
        raise ValueError(f"capacitance {capacitance!r} is not positive")
    return math.sqrt(BOLTZMANN * (temperature + 273.15) / capacitance)


def root_sum_square(*terms):
    return math.sqrt(sum(term ** 2 for term in terms))
