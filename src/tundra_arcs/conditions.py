"""Named conditions in the kit's form, tt_025C_1v80 or ff_n40C_1v95."""

from __future__ import annotations

import re
from dataclasses import dataclass

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
_NAME = re.compile(r"(tt|ss|ff|sf|fs)_(n?)(\d{2,3})C_(\d)v(\d{2})")


class ConditionError(ValueError):
    pass


@dataclass(frozen=True, order=True)
class Condition:
    process: str
    temperature: float
    voltage: float

    @property
    def name(self) -> str:
        degrees = int(round(self.temperature))
        temperature = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
        whole = int(round(self.voltage * 100))
        return f"{self.process}_{temperature}C_{whole // 100}v{whole % 100:02d}"

    def __str__(self) -> str:
        return self.name


def parse(name: str) -> Condition:
    match = _NAME.fullmatch(name)
    if not match:
        raise ConditionError(f"not a condition name: {name!r} (expected e.g. tt_025C_1v80)")
    process, negative, temperature, volts, hundredths = match.groups()
    value = float(temperature) * (-1 if negative else 1)
    condition = Condition(process, value, int(volts) + int(hundredths) / 100)
    if condition.name != name:
        raise ConditionError(f"not a condition name in the kit's form: {name!r} (it reads as {condition.name})")
    return condition
