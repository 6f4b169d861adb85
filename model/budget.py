"""Equalizer budgets chosen from the model study (doc/equalizer_budget.rst)."""

from model.adaptive import EqualizerSettings
from model.delay import DelaySection, bandwidth_for_settling
from model.lms import LmsSettings

# Weight DAC, dLev DAC and the update rate
# The logic's defaults (rtl/lms_logic.sv and LmsSettings) are these budgets
LOGIC = LmsSettings(bits=6, fraction=3, divider_log2=5, level_bits=6, level_fraction=2, level_start=0)

# Hold sections: the chosen form, each with at least this gain and its held steps settled to 1%
# within this time
HOLD_GAIN = 0.85
HOLD_SETTLE = 700e-12

# All-pass sections, for comparison: each within this share of one UI, and this bandwidth after two
DELAY_TOLERANCE = 0.15
DELAY_BANDWIDTH_HZ = 1.25e9

# Equalizer node: at most 200 fF a side, of which the main tap's output drains and its
# 490 ohm pair lie in the mirror's own extraction (about 45 fF); the rest stands as a capacitor
NODE_LOAD = 155e-15


def edge_settings(form="held", sign=1, **changes):
    """Settings with one form of section at the edge of its budget."""
    if form == "held":
        delay = DelaySection("held", 0.0, bandwidth_for_settling(HOLD_SETTLE), HOLD_GAIN)
    else:
        delay = DelaySection(form, sign * DELAY_TOLERANCE, DELAY_BANDWIDTH_HZ)
    return EqualizerSettings(lms=LOGIC, delay=delay, **changes)
