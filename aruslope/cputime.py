"""Print the processor time of the ngspice process that called this script."""

import math
import os
import re
import sys


def stat(pid):
    text = open(f"/proc/{pid}/stat").read()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), int(fields[11]) + int(fields[12])


def seconds(line, bench):
    """The processor seconds of a line that main printed for bench; a line of another form raises ValueError."""
    match = re.fullmatch(rf"{re.escape(bench)}_cpu seconds=(\S+)", line.strip())
    value = float(match[1]) if match else math.nan
    if not math.isfinite(value):
        raise ValueError(f"not a processor time of {bench}: {line!r}")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    bench = argv[0] if argv else "packet"
    pid = os.getppid()
    for _ in range(3):
        name, parent, ticks = stat(pid)
        if name == "ngspice":
            print(f"{bench}_cpu seconds={ticks / os.sysconf('SC_CLK_TCK'):.2f}")
            return 0
        pid = parent
    print(f"{bench}_cpu seconds=unknown (no ngspice among the parents)")
    return 1


if __name__ == "__main__":
    sys.exit(main())
