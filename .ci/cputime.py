# ------------------------------------------------------------------------------
# cputime.py  run a command and log its CPU time
# ------------------------------------------------------------------------------
"""usage: python3 .ci/cputime.py LOG LABEL COMMAND [ARGUMENT ...]

Runs the command, appends 'LABEL cpu_s wall_s' to LOG and exits with the
command's status. The CPU time is that of every process the command waited for.
"""

import resource
import subprocess
import sys
import time


def main(arguments):
    if len(arguments) < 3:
        sys.exit(__doc__.strip().splitlines()[0])
    log, label, command = arguments[0], arguments[1], arguments[2:]
    start = time.monotonic()
    status = subprocess.call(command)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "a") as stream:
        stream.write("%s %.1f %.1f\n" % (label, usage.ru_utime + usage.ru_stime, wall))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
