"""Equalizer budgets chosen from the model study (doc/equalizer_budget.rst)."""

from model.adaptive import EqualizerSettings
from model.delay import DelaySection
from model.lms import LmsSettings

# Weight DAC, dLev DAC and the update rate
# The logic's defaults (rtl/lms_logic.sv and LmsSettings) are these budgets
LOGIC = LmsSettings(bits=6, fraction=3, divider_log2=5, level_bits=6, level_fraction=2, level_start=0)

# Delay sections: each within this share of one UI, and this bandwidth after two sections
DELAY_TOLERANCE = 0.15
DELAY_BANDWIDTH_HZ = 1.25e9

# Equalizer node: at most 200 fF a side, of which the main tap's output drains and its
# 490 ohm pair lie in the mirror's own extraction (about 45 fF); the rest stands as a capacitor
NODE_LOAD = 155e-15


def edge_settings(form, sign=1, **changes):
    """Settings with one form of delay section at the edge of its budget."""
    delay = DelaySection(form, sign * DELAY_TOLERANCE, DELAY_BANDWIDTH_HZ)
    return EqualizerSettings(lms=LOGIC, delay=delay, **changes)
