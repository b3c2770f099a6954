"""What the bench modules share; each bench module builds its deck's values and reads its figures."""


class BenchError(ValueError):
    pass


def nanoseconds(value):
    return f"{round(value * 1e9, 4):g}n"


def clock_pulse(period, edge):
    """Times of a PULSE source for CK that rises half a period into every cycle."""
    return {"period": nanoseconds(period), "half": nanoseconds(period / 2), "edge": nanoseconds(edge),
            "high": nanoseconds(period / 2 - edge)}
