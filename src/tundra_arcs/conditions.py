"""Named conditions in the kit's form, tt_025C_1v80 or ff_n40C_1v95.

Grid refinement halves intervals, so a condition can also carry a fraction of a
degree (tt_n37p5C_1v20) or a thousandth of a volt (tt_n40C_1v225). Any finer
value has no name and is an error.
"""

from __future__ import annotations

import re
from dataclasses import dataclass

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
_NAME = re.compile(r"(tt|ss|ff|sf|fs)_(n?)(\d{2,3})(?:p(\d{1,2}))?C_(\d)v(\d{2,3})")


class ConditionError(ValueError):
    pass


def _temperature_name(degrees: float) -> str:
    hundredths = round(degrees * 100)
    if abs(degrees * 100 - hundredths) > 1e-6:
        raise ConditionError(f"{degrees} C is finer than a hundredth of a degree and has no name")
    whole, fraction = divmod(abs(hundredths), 100)
    text = f"{whole:02d}" if hundredths < 0 else f"{whole:03d}"
    if fraction:
        text += "p" + f"{fraction:02d}".rstrip("0")
    return ("n" if hundredths < 0 else "") + text


def _voltage_name(volts: float) -> str:
    thousandths = round(volts * 1000)
    if abs(volts * 1000 - thousandths) > 1e-6 or thousandths < 0:
        raise ConditionError(f"{volts} V is finer than a millivolt and has no name")
    whole, fraction = divmod(thousandths, 1000)
    digits = f"{fraction:03d}"
    return f"{whole}v{digits[:2] if digits.endswith('0') else digits}"


@dataclass(frozen=True, order=True)
class Condition:
    process: str
    temperature: float
    voltage: float

    @property
    def name(self) -> str:
        return f"{self.process}_{_temperature_name(self.temperature)}C_{_voltage_name(self.voltage)}"

    def __str__(self) -> str:
        return self.name


def parse(name: str) -> Condition:
    match = _NAME.fullmatch(name)
    if not match:
        raise ConditionError(f"not a condition name: {name!r} (expected e.g. tt_025C_1v80)")
    process, negative, whole, fraction, volts, decimals = match.groups()
    degrees = float(f"{whole}.{fraction or 0}") * (-1 if negative else 1)
    condition = Condition(process, degrees, round(int(volts) + int(decimals) / 10 ** len(decimals), 6))
    if condition.name != name:
        raise ConditionError(f"not a condition name in the kit's form: {name!r} (it reads as {condition.name})")
    return condition
