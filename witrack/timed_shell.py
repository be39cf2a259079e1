"""The shell `make bench` gives make: runs one recipe line with /bin/sh and appends its wall and
CPU seconds, with the target it belongs to, to a log (one JSON line per recipe line).

make calls `$(SHELL) $(.SHELLFLAGS) '<line>'`; witrack.runtime sets SHELL to the Python it runs
and .SHELLFLAGS to `-I -S <this file> <log> target=$@ -ec`, so a line runs exactly as under
make's own /bin/sh -ec. CPU is the rusage of the shell and every process it waited for (the
tools a recipe starts). `target=` keeps the arguments in place where $@ is empty ($(shell ...)
calls, which go through SHELL too). Kept free of imports from witrack: it starts once per
recipe line, so it loads nothing it does not need.
"""
import json
import os
import sys
import time


def main() -> int:
    log, target, *args = sys.argv[1:]
    start = time.time()
    pid = os.fork()
    if pid == 0:
        os.execv("/bin/sh", ["/bin/sh", *args])
    _, status, use = os.wait4(pid, 0)
    end = time.time()
    rc = os.waitstatus_to_exitcode(status)
    line = json.dumps({"target": target.removeprefix("target="), "start": round(start, 3), "end": round(end, 3),
                       "cpu": round(use.ru_utime + use.ru_stime, 3), "rc": rc})
    fd = os.open(log, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
    try:
        os.write(fd, (line + "\n").encode())     # one write below PIPE_BUF: lines never interleave
    finally:
        os.close(fd)
    return rc


if __name__ == "__main__":
    sys.exit(main())
