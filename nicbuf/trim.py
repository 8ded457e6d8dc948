"""Corner-trim codes from the -3 dB corner measured at mid-code.

Both biquad capacitors scale with the code, so the corner goes as 1 / C(code). The same
ratio holds in the low range, where every capacitor is k times larger.
"""

import argparse
import dataclasses
import math
import sys

from nicbuf.sizing import C_FIXED, C_UNIT

RANGES = ("high", "low")
MID_CODE = 8
TARGET = 13e6
LAST_CODE = 15


class TrimError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Bank:
    fixed: float = C_FIXED
    bits: tuple = tuple(C_UNIT * 2 ** bit for bit in range(4))

    def capacitance(self, code):
        if not 0 <= code <= LAST_CODE:
            raise TrimError(f"code {code} is outside 0 to {LAST_CODE}")
        return self.fixed + sum(unit for bit, unit in enumerate(self.bits) if code >> bit & 1)

    def check(self):
        values = (self.fixed, *self.bits)
        if len(self.bits) != 4 or not all(_positive(value) for value in values):
            raise TrimError("the bank needs a positive fixed capacitance and four positive bit capacitances")


@dataclasses.dataclass(frozen=True)
class Trim:
    range: str
    code: int
    corner_hz: float
    clamped: str = ""

    def __str__(self):
        text = f"{self.range}: code {self.code}, corner {self.corner_hz / 1e6:.3f} MHz"
        return text + (f" (clamped at {self.clamped}: the target is out of the bank's reach)" if self.clamped else "")


def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def corner_at(code, measured_mid, bank=Bank()):
    """The corner that a code gives, from the corner measured at mid-code."""
    return measured_mid * bank.capacitance(MID_CODE) / bank.capacitance(code)


def code_for(name, measured_mid, bank=Bank(), target=TARGET):
    """The code whose corner lies nearest the target on a log scale, clamped to the bank's ends."""
    if not _positive(measured_mid):
        raise TrimError(f"the {name} range's corner must be a positive frequency in Hz, not {measured_mid!r}")
    ideal = bank.capacitance(MID_CODE) * measured_mid / target
    best = min(range(LAST_CODE + 1), key=lambda code: abs(math.log(bank.capacitance(code) / ideal)))
    clamped = ""
    if ideal < bank.capacitance(0) and best == 0:
        clamped = "0"
    elif ideal > bank.capacitance(LAST_CODE) and best == LAST_CODE:
        clamped = str(LAST_CODE)
    return Trim(name, best, corner_at(best, measured_mid, bank), clamped)


def codes(measured, bank=Bank(), target=TARGET):
    """{range: Trim} from {range: corner in Hz at mid-code}, for both ranges."""
    if not isinstance(measured, dict):
        raise TrimError("the measured corners come as {range: Hz}")
    bank.check()
    if not _positive(target):
        raise TrimError(f"the target must be a positive frequency, not {target!r}")
    missing = [name for name in RANGES if name not in measured]
    unknown = [name for name in measured if name not in RANGES]
    if missing or unknown:
        raise TrimError("the corners need exactly the ranges high and low" + f"; missing {missing}" * bool(missing) + f"; unknown {unknown}" * bool(unknown))
    return {name: code_for(name, measured[name], bank, target) for name in RANGES}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nicbuf.trim", description="trim codes from the corners measured at mid-code")
    parser.add_argument("--high", required=True, help="corner of the high range at mid-code, in Hz")
    parser.add_argument("--low", required=True, help="corner of the low range at mid-code, in Hz")
    args = parser.parse_args(argv)
    try:
        measured = {name: float(getattr(args, name)) for name in RANGES}
        found = codes(measured)
    except (TrimError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for trim in found.values():
        print(trim)
        if trim.clamped:
            print(f"warning: the {trim.range} range is clamped at code {trim.clamped}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
