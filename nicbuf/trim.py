"""Corner-trim codes from the -3 dB corner measured at mid-code.

Both biquad capacitors follow the code, so the ideal corner goes as 1 / C(code), with C the bank's
capacitance as drawn, off switches included. The amplifiers' excess phase lifts the measured corner
above the ideal one by a factor of 1 + f/F, where F is the range's lift frequency.
"""

import argparse
import dataclasses
import math
import sys

from nicbuf.sizing import trim_banks

RANGES = ("high", "low")
MID_CODE = 8
TARGET = 13e6
LAST_CODE = 15
# fitted to the channel's corner over the codes at tt, 1.2 V and 27 C (schematic)
LIFT_HZ = {"high": 190e6, "low": 150e6}


class TrimError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Bank:
    fixed: float
    on: tuple
    off: tuple
    lift_hz: float = math.inf

    def capacitance(self, code):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= LAST_CODE:
            raise TrimError(f"code {code!r} is outside 0 to {LAST_CODE}")
        return self.fixed + sum(on if code >> bit & 1 else off for bit, (on, off) in enumerate(zip(self.on, self.off)))

    def check(self):
        if not (isinstance(self.on, tuple) and isinstance(self.off, tuple) and len(self.on) == len(self.off) == 4):
            raise TrimError("the bank needs four bits, each with its capacitance when set and when clear")
        if not _positive(self.fixed) or not all(_positive(on) for on in self.on):
            raise TrimError("the bank's fixed and set capacitances must be positive")
        if not all(_number(off) and 0 <= off < on for on, off in zip(self.on, self.off)):
            raise TrimError("a clear bit must leave less capacitance than a set one, and not less than none")
        if not (self.lift_hz == math.inf or _positive(self.lift_hz)):
            raise TrimError(f"the lift frequency must be positive, not {self.lift_hz!r}")


@dataclasses.dataclass(frozen=True)
class Trim:
    range: str
    code: int
    corner_hz: float
    clamped: str = ""

    def __str__(self):
        text = f"{self.range}: code {self.code}, corner {self.corner_hz / 1e6:.3f} MHz"
        return text + (f" (clamped at {self.clamped}: the target is out of the bank's reach)" if self.clamped else "")


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _positive(value):
    return _number(value) and value > 0


def lifted(ideal_hz, lift_hz):
    return ideal_hz * (1 + ideal_hz / lift_hz)


def unlifted(corner_hz, lift_hz):
    if lift_hz == math.inf:
        return corner_hz
    return lift_hz / 2 * (math.sqrt(1 + 4 * corner_hz / lift_hz) - 1)


def banks_as_drawn():
    drawn = trim_banks()
    return {name: Bank(*drawn[name], LIFT_HZ[name]) for name in RANGES}


BANKS = banks_as_drawn()


def corner_at(code, measured_mid, bank):
    """The corner that a code gives, from the corner measured at mid-code."""
    ideal = unlifted(measured_mid, bank.lift_hz) * bank.capacitance(MID_CODE) / bank.capacitance(code)
    return lifted(ideal, bank.lift_hz)


def code_for(name, measured_mid, bank, target=TARGET):
    """The code whose corner lies nearest the target on a log scale, clamped to the bank's ends."""
    if not _positive(measured_mid):
        raise TrimError(f"the {name} range's corner must be a positive frequency in Hz, not {measured_mid!r}")
    corners = [corner_at(code, measured_mid, bank) for code in range(LAST_CODE + 1)]
    best = min(range(LAST_CODE + 1), key=lambda code: abs(math.log(corners[code] / target)))
    clamped = ""
    if best == 0 and corners[0] < target:
        clamped = "0"
    elif best == LAST_CODE and corners[LAST_CODE] > target:
        clamped = str(LAST_CODE)
    return Trim(name, best, corners[best], clamped)


def codes(measured, banks=None, target=TARGET):
    """{range: Trim} from {range: corner in Hz at mid-code}, for both ranges."""
    banks = BANKS if banks is None else banks
    if not isinstance(measured, dict):
        raise TrimError("the measured corners come as {range: Hz}")
    if not isinstance(banks, dict) or sorted(banks) != sorted(RANGES) or not all(isinstance(bank, Bank) for bank in banks.values()):
        raise TrimError("the banks come as {range: Bank} for the ranges high and low")
    for bank in banks.values():
        bank.check()
    if not _positive(target):
        raise TrimError(f"the target must be a positive frequency, not {target!r}")
    missing = [name for name in RANGES if name not in measured]
    unknown = [name for name in measured if name not in RANGES]
    if missing or unknown:
        raise TrimError("the corners need exactly the ranges high and low" + f"; missing {missing}" * bool(missing) + f"; unknown {unknown}" * bool(unknown))
    return {name: code_for(name, measured[name], banks[name], target) for name in RANGES}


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
