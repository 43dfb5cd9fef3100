"""aucuba_cal's timer counts, read from the RTL's parameter defaults so that
every bench and test runs the product's timers."""

import os
import re

RTL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "rtl", "aucuba_cal.sv")
NAMES = ("SETTLE_CYCLES", "LOCK_CYCLES", "STEP_CYCLES", "RELEASE_CYCLES", "LOCK_TIMEOUT_CYCLES")


def cal_timers(path=RTL):
    with open(path) as handle:
        text = handle.read()
    timers = {}
    for name in NAMES:
        found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", text)
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} defaults for {name}")
        timers[name] = int(found[0])
    return timers


def fsk_high_tone_level(path=RTL):
    """The FSK pin's level while TXD is high in TX, 0 or 1."""
    with open(path) as handle:
        text = handle.read()
    found = re.findall(r"parameter\s+bit\s+FSK_HIGH_TONE_LEVEL\s*=\s*1'b([01])\s*[,)]", text)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} defaults for FSK_HIGH_TONE_LEVEL")
    return int(found[0])
