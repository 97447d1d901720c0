#!/usr/bin/env python3
"""Largest noise contributors of the RF path, as shares of F - 1 at a 290 K source."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

T0_KELVIN = 290.0
SOURCE = "rs"
PATTERNS = (
    re.compile(r"^onoise\.m\.(?P<device>.+)\.(?P<part>msky130_fd_pr__\w+?)(\.\w+)?$"),
    re.compile(r"^onoise_r\.(?P<device>.+)\.x0\.(?P<part>r(body|head))(_thermal|_1overf)?$"),
    re.compile(r"^onoise_r\.(?P<device>.+)\.(?P<part>r0)(_thermal|_1overf)?$"),
    re.compile(r"^onoise_d\.(?P<device>.+)\.(?P<part>xd\d+\.d\w+?)(_id|_rs|_1overf)?$"),
    re.compile(r"^onoise_d\.(?P<device>.+)\.(?P<part>dsky130_fd_pr__\w+?)(_id|_rs|_1overf)?$"),
    re.compile(r"^onoise_r\.(?P<device>.+?)(?P<part>)(_thermal|_1overf)?$"),
    re.compile(r"^onoise_(?P<device>[^.]+?)(?P<part>)(_thermal|_1overf)?$"),
)


def device_of(name):
    """Device, and part of a kit device, that a generator of ngspice's noise plot belongs to."""
    for pattern in PATTERNS:
        match = pattern.match(name)
        if match:
            return match.group("device"), match.group("part")
    raise measure.MeasureError(f"unknown noise generator {name}")


def shares(text, temp_celsius):
    """Each device's noise power at the output over the source's at 290 K, largest first."""
    power = {}
    for line in text.splitlines():
        match = re.match(r"\s*(onoise[._]\S+)\s*=\s*(\S+)", line)
        if not match or match.group(1) == "onoise_spectrum":
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise measure.MeasureError(f"garbled value in '{line.strip()}'") from error
        device, part = device_of(match.group(1))
        # a part's total and its generators share one key, and the total is the largest of them
        parts = power.setdefault(device, {})
        parts[part] = max(parts.get(part, 0.0), value ** 2)
    power = {device: sum(parts.values()) for device, parts in power.items()}
    if SOURCE not in power:
        raise measure.MeasureError("no noise of the source resistor in the noise plot")
    source = power.pop(SOURCE) * T0_KELVIN / (temp_celsius + 273.15)
    if source <= 0 or not power:
        raise measure.MeasureError("no device noise in the noise plot")
    return sorted(((name, value / source) for name, value in power.items()), key=lambda item: -item[1])


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        text = (directory / "noise_code16.txt").read_text()
        ranked = shares(text, temp)
    except (KeyError, ValueError, OSError, measure.MeasureError) as error:
        sys.exit(f"noise contributors: {error}")
    print(f"noise_factor_less_one = {sum(value for _, value in ranked):.4g}")
    for name, value in ranked[:5]:
        print(f"noise_share_{re.sub(r'[^A-Za-z0-9]+', '_', name)} = {value:.4g}")


if __name__ == "__main__":
    main()
