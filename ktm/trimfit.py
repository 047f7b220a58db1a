import cmath
import math
from dataclasses import dataclass

from ktm import MeasureError

CODE_MIN = -32
CODE_MAX = 31
FIT_CODES = (-16, 15)
REFIT_BEYOND = 20
REFIT_BELOW = 8
REFIT_ABOVE = 7

# Slope limits. At -30 dBm tones an IM2 of 10.9 uV reads +50 dBm, so 10 nV per code moves the IM2
# by 0.63 uV over all 63 steps, which is the bench's +75 dBm numerical floor and leaves no null to find.
SLOPE_RELATIVE = 1e-6
SLOPE_FLOOR = 1e-8  # V per code


class NoNullError(MeasureError):
    """The IM2 changes too little with the code for the trim to have a null."""


@dataclass(frozen=True)
class AffineFit:
    """IM2 phasor against code, p(c) = a + b c."""

    codes: tuple
    a: complex
    b: complex

    @property
    def null(self):
        return -(self.a * self.b.conjugate()).real / abs(self.b) ** 2

    @property
    def residual(self):
        """Out-of-phase part, the least |p| that any real code can reach."""
        return abs((self.a * self.b.conjugate()).imag) / abs(self.b)

    def at(self, code):
        return self.a + self.b * code


@dataclass(frozen=True)
class Choice:
    code: int
    clipped: bool


@dataclass(frozen=True)
class Search:
    first: AffineFit
    fit: AffineFit
    choice: Choice

    @property
    def refit(self):
        return self.fit is not self.first


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int):
        raise MeasureError(f"trim code {code!r} is not an integer")
    if not CODE_MIN <= code <= CODE_MAX:
        raise MeasureError(f"trim code {code} is outside {CODE_MIN}..{CODE_MAX}")
    return code


def round_code(value):
    """Nearest integer, halves rounded up."""
    return math.floor(value + 0.5)


def clip(code):
    return min(max(code, CODE_MIN), CODE_MAX)


def fit(code_a, phasor_a, code_b, phasor_b):
    """Affine fit through two runs, given in either order."""
    check_code(code_a)
    check_code(code_b)
    if code_a == code_b:
        raise MeasureError(f"both fit runs are at code {code_a}")
    for phasor in (phasor_a, phasor_b):
        if not cmath.isfinite(phasor):
            raise MeasureError(f"IM2 phasor {phasor} is not finite")
    if code_a > code_b:
        code_a, phasor_a, code_b, phasor_b = code_b, phasor_b, code_a, phasor_a

    slope = (phasor_b - phasor_a) / (code_b - code_a)
    offset = phasor_a - slope * code_a
    floor = max(SLOPE_FLOOR, SLOPE_RELATIVE * abs(offset))
    if abs(slope) < floor:
        raise NoNullError(
            f"IM2 slope {abs(slope):.3g} V per code is below {floor:.3g}, so the trim has no null to fit")
    return AffineFit(codes=(code_a, code_b), a=complex(offset), b=complex(slope))


def least_squares(codes, phasors):
    """Least-squares affine fit through runs at two or more codes, with the slope floor of fit()."""
    for code in codes:
        check_code(code)
    for phasor in phasors:
        if not cmath.isfinite(phasor):
            raise MeasureError(f"IM2 phasor {phasor} is not finite")
    if len(codes) != len(phasors) or len(set(codes)) < 2:
        raise MeasureError(f"a least-squares fit needs runs at two or more codes, not codes {list(codes)}")

    mean_code = sum(codes) / len(codes)
    mean_phasor = sum(phasors) / len(phasors)
    spread = sum((code - mean_code) ** 2 for code in codes)
    slope = sum((code - mean_code) * (phasor - mean_phasor) for code, phasor in zip(codes, phasors)) / spread
    offset = mean_phasor - slope * mean_code
    floor = max(SLOPE_FLOOR, SLOPE_RELATIVE * abs(offset))
    if abs(slope) < floor:
        raise NoNullError(
            f"IM2 slope {abs(slope):.3g} V per code is below {floor:.3g}, so the trim has no null to fit")
    return AffineFit(codes=tuple(codes), a=complex(offset), b=complex(slope))


def refit_codes(result):
    """Codes for the second fit when the null lies beyond the first fit's reach, else None."""
    if abs(result.null) <= REFIT_BEYOND:
        return None
    centre = round_code(result.null)
    low, high = clip(centre - REFIT_BELOW), clip(centre + REFIT_ABOVE)

    # A null far outside the span would clip both codes together, so the pair then keeps its width
    # at that end of the range.
    if high - low < REFIT_BELOW:
        width = REFIT_BELOW + REFIT_ABOVE
        low, high = (CODE_MAX - width, CODE_MAX) if centre > 0 else (CODE_MIN, CODE_MIN + width)
    return low, high


def choose(result):
    code = round_code(result.null)
    chosen = clip(code)
    return Choice(code=chosen, clipped=chosen != code)


def search(measure, codes=FIT_CODES):
    """Fit from two codes and refit once near a far null. measure(code) returns the IM2 phasor."""
    first = fit(codes[0], measure(codes[0]), codes[1], measure(codes[1]))
    result = first
    again = refit_codes(first)
    if again is not None:
        result = fit(again[0], measure(again[0]), again[1], measure(again[1]))
    return Search(first=first, fit=result, choice=choose(result))
