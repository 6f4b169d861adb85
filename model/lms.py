"""Sign-sign LMS update of the equalizer.

The logic captures a data decision d and an error sign e each bit (1 for +1, 0 for -1), where
e_n = sign(y_n - dLev) comes from the error slicer at +dLev. Update j uses the bits around
n_j = divider j + divider / 2 - 3, counted from the first bit after reset. Only a bit with d_n = +1 updates, because the one error slicer compares
against +dLev alone:

    s      = +1 if e_n else -1
    pre   -= s d_(n+1)         post -= s d_(n-1)         dlev += s

Each accumulator loads its start code at reset, holds fraction bits under its DAC code and
saturates at its ends, and the
code is its top bits (an arithmetic shift, so the floor). The signed codes have symmetric
ends, +/-(2^(bits-1) - 1), and dLev's code is unsigned.
"""

import re
from dataclasses import dataclass

from model import ModelError

FORMAT = "lms-vectors 2"


@dataclass(frozen=True)
class LmsSettings:
    bits: int = 6              # signed DAC code of the pre and post taps
    fraction: int = 3          # accumulator bits under the tap code, mu = 2^-fraction LSB
    divider_log2: int = 5      # updates run at the bit rate over 2^divider_log2
    level_bits: int = 6        # unsigned dLev code
    level_fraction: int = 2    # accumulator bits under the dLev code
    level_start: int = 0       # dLev code at reset
    pre_start: int = 0         # pre tap code at reset
    post_start: int = 0        # post tap code at reset

    def __post_init__(self):
        if not 3 <= self.bits <= 10 or not 3 <= self.level_bits <= 10:
            raise ModelError("the DAC codes must have 3 to 10 bits")
        if not 0 <= self.fraction <= 8 or not 0 <= self.level_fraction <= 8:
            raise ModelError("the accumulators can hold 0 to 8 fraction bits")
        if not 3 <= self.divider_log2 <= 10:
            raise ModelError("the update divider must be 2^3 to 2^10")
        if not 0 <= self.level_start < 2**self.level_bits:
            raise ModelError(f"a dLev start code of {self.level_start} lies outside its {self.level_bits} bits")
        for name, code in (("pre", self.pre_start), ("post", self.post_start)):
            if abs(code) > self.code_max:
                raise ModelError(f"a {name} start code of {code} lies outside +/-{self.code_max}")

    @property
    def divider(self):
        return 2**self.divider_log2

    @property
    def code_max(self):
        return 2 ** (self.bits - 1) - 1

    @property
    def level_max(self):
        return 2**self.level_bits - 1

    def update_bit(self, update):
        """Index n_j of the bit whose decision and error update j uses."""
        return self.divider * update + self.divider // 2 - 3


class LmsState:
    """Accumulators of the pre tap, the post tap and dLev."""

    def __init__(self, settings):
        self.settings = settings
        self.pre = settings.pre_start << settings.fraction
        self.post = settings.post_start << settings.fraction
        self.level = settings.level_start << settings.level_fraction

        # Saturation ends: the codes stop at +/-code_max and 0 to level_max
        scale = 1 << settings.fraction
        self.tap_low = -settings.code_max * scale
        self.tap_high = settings.code_max * scale + scale - 1
        self.level_high = ((settings.level_max + 1) << settings.level_fraction) - 1

    @property
    def codes(self):
        """Pre, post and dLev codes, the accumulators' top bits."""
        shift = self.settings.fraction
        return self.pre >> shift, self.post >> shift, self.level >> self.settings.level_fraction

    def update(self, later, current, earlier, error):
        """One update from d_(n+1), d_n, d_(n-1) and e_n, each 0 or 1; False where d_n is -1."""
        if current not in (0, 1) or later not in (0, 1) or earlier not in (0, 1) or error not in (0, 1):
            raise ModelError("decisions and errors must be 0 or 1")
        if not current:
            return False
        sign = 1 if error else -1
        self.pre = min(max(self.pre - sign * (2 * later - 1), self.tap_low), self.tap_high)
        self.post = min(max(self.post - sign * (2 * earlier - 1), self.tap_low), self.tap_high)
        self.level = min(max(self.level + sign, 0), self.level_high)
        return True


def run_updates(settings, decisions, errors):
    """Codes after each update that the bit sequence holds, from reset."""
    state = LmsState(settings)
    codes = []
    update = 0
    while settings.update_bit(update) + 1 < len(decisions):
        bit = settings.update_bit(update)
        state.update(int(decisions[bit + 1]), int(decisions[bit]), int(decisions[bit - 1]), int(errors[bit]))
        codes.append(state.codes)
        update += 1
    return codes


def write_vectors(path, settings, decisions, errors):
    """Decisions, errors and the expected codes after each update, for the logic's testbench.

    The file starts with the format and the settings, then one line a bit, "d e", then one line
    an update, "pre post dlev" in decimal, and ends with a line that counts both.
    """
    if len(decisions) != len(errors):
        raise ModelError("the decisions and errors differ in length")
    codes = run_updates(settings, decisions, errors)
    lines = [FORMAT,
             f"settings {settings.bits} {settings.fraction} {settings.divider_log2} "
             f"{settings.level_bits} {settings.level_fraction} {settings.level_start} "
             f"{settings.pre_start} {settings.post_start}",
             f"bits {len(decisions)}"]
    lines += [f"{int(d)} {int(e)}" for d, e in zip(decisions, errors)]
    lines.append(f"updates {len(codes)}")
    lines += [f"{pre} {post} {level}" for pre, post, level in codes]
    lines.append(f"end {len(decisions)} {len(codes)}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return codes


def read_vectors(path):
    """Settings, decisions, errors and codes of a vectors file; a short or garbled file fails."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read the vectors ({error})") from None

    # Read one line of integers, after its keyword where it has one
    def numbers(index, count, keyword=None):
        if index >= len(lines):
            raise ModelError(f"{path}: the file ends at line {index + 1}, before its {keyword or 'vectors'} ended")
        parts = lines[index].split()
        if keyword is not None:
            if not parts or parts[0] != keyword:
                raise ModelError(f"{path}: line {index + 1} is not the {keyword} line ('{lines[index]}')")
            parts = parts[1:]
        # Take plain decimals alone, because int() also reads forms such as 1_0 and +1
        if not all(re.fullmatch(r"-?[0-9]+", part) for part in parts):
            raise ModelError(f"{path}: line {index + 1} is garbled ('{lines[index]}')")
        values = [int(part) for part in parts]
        if len(values) != count:
            raise ModelError(f"{path}: line {index + 1} holds {len(values)} numbers, not {count}")
        return values

    if not lines or lines[0] != FORMAT:
        raise ModelError(f"{path}: the first line is not '{FORMAT}'")
    settings = LmsSettings(*numbers(1, 8, "settings"))
    (bits,) = numbers(2, 1, "bits")
    if bits < 0:
        raise ModelError(f"{path}: line 3 counts {bits} bits")
    rows = [numbers(3 + index, 2) for index in range(bits)]
    (updates,) = numbers(3 + bits, 1, "updates")
    if updates < 0:
        raise ModelError(f"{path}: line {4 + bits} counts {updates} updates")
    codes = [tuple(numbers(4 + bits + index, 3)) for index in range(updates)]
    if numbers(4 + bits + updates, 2, "end") != [bits, updates] or len(lines) != 5 + bits + updates:
        raise ModelError(f"{path}: the end line does not close {bits} bits and {updates} updates")
    if any(value not in (0, 1) for row in rows for value in row):
        raise ModelError(f"{path}: a decision or an error is not 0 or 1")
    return settings, [row[0] for row in rows], [row[1] for row in rows], codes
