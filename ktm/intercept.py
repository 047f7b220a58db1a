import math

from ktm import MeasureError
from ktm import trimfit


def voc_peak(power_dbm, resistance):
    """Peak open-circuit voltage of a source whose available power is power_dbm, P = Voc^2 / (8 R)."""
    if not (math.isfinite(power_dbm) and math.isfinite(resistance) and resistance > 0):
        raise MeasureError(f"no source voltage for {power_dbm} dBm from {resistance} ohm")
    return math.sqrt(8.0 * resistance * 10.0 ** ((power_dbm - 30.0) / 10.0))


def available_power_dbm(voc, resistance):
    return 10.0 * math.log10(voc * voc / (8.0 * resistance)) + 30.0


def db(magnitude, what="phasor"):
    """20 log10 of a voltage magnitude."""
    if not (math.isfinite(magnitude) and magnitude > 0):
        raise MeasureError(f"{what} magnitude is {magnitude}, which has no level in dB")
    return 20.0 * math.log10(magnitude)


def fundamental_db(if1, if2):
    """Mean level of the two blocker IF tones, each in dB."""
    return 0.5 * (db(abs(if1), "first IF tone") + db(abs(if2), "second IF tone"))


def intercept_dbm(power_in_dbm, fund_db, product_db, order):
    """Input intercept in available power, P_in + (P_fund - P_IM) / (n - 1)."""
    if order < 2:
        raise MeasureError(f"intercept order {order} is below 2")
    return power_in_dbm + (fund_db - product_db) / (order - 1)


def iip2_dbm(power_in_dbm, fund_db, im2):
    return intercept_dbm(power_in_dbm, fund_db, db(abs(im2), "IM2"), 2)


def iip3_dbm(power_in_dbm, fund_db, im3_low, im3_high):
    """IIP3 from the larger of the two IM3 products."""
    worse = max(abs(im3_low), abs(im3_high))
    return intercept_dbm(power_in_dbm, fund_db, db(worse, "IM3"), 3)


def gain_db(output, power_in_dbm, resistance):
    """Voltage gain from the source's open-circuit voltage to the output phasor."""
    return db(abs(output), "IF tone") - db(voc_peak(power_in_dbm, resistance), "source voltage")


def trim_line(codes, runs):
    """The trim's IM2 line p(c) = a + b c through two-tone runs at these codes (least squares, which
    is exact for two), with its null and its out-of-phase residual as an IIP2 in dBm. The runs carry
    im2, fund_db and power_in_dbm and must share one tone power."""
    line = trimfit.least_squares(list(codes), [run.im2 for run in runs])
    powers = {run.power_in_dbm for run in runs}
    if len(powers) != 1:
        raise MeasureError(f"the runs were made at tone powers {sorted(powers)} dBm, not one")
    fund = sum(run.fund_db for run in runs) / len(runs)
    return line, line.null, intercept_dbm(powers.pop(), fund, db(line.residual, "residual"), 2)
