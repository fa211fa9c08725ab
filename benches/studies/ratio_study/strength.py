# Strength model

import functools

from dimrail.ratio import RatioError, kit_stack as ratio_kit_stack
from dimrail.unit_currents import per_square, read_table

from . import COLD_POINTS, StudyError

TABLE = read_table()


def strength(model, w, l, point, gate, drain):
    return w / l * per_square(TABLE, model, point, gate, drain, l)


def series(*strengths):
    return 1 / sum(1 / value for value in strengths)


@functools.cache
def kit_stack(edge):
    try:
        return tuple((device.model, device.w, device.l) for device in ratio_kit_stack(edge))
    except RatioError as error:
        raise StudyError(str(error)) from error


def rule_ratio(sweep, value):
    """The ratio that the rule reports: the lowest of the cold points, with its point."""
    ratios = {}
    for point in COLD_POINTS:
        writer, holder = sweep.model(point, value)
        ratios[point] = writer / holder
    point = min(ratios, key=ratios.get)
    return ratios[point], point
