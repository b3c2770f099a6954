"""Print the processor time of the ngspice process that called this script."""

import os
import sys


def stat(pid):
    text = open(f"/proc/{pid}/stat").read()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), int(fields[11]) + int(fields[12])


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
