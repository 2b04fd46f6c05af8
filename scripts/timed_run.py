# ---------------------------------------------------------------------------
# timed_run.py
# Logged signoff run with its CPU time
# ---------------------------------------------------------------------------

import os
import subprocess


def timed_run(line, log, cwd):
    """Run a command with its output in log. Returns the exit code, the
    output and the CPU time of the command and of every process it waited
    for (the ngspice runs and post scripts under signoff)."""
    os.makedirs(os.path.dirname(log), exist_ok=True)
    with open(log, "w") as handle:
        process = subprocess.Popen(line, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    with open(log) as handle:
        output = handle.read()
    return os.waitstatus_to_exitcode(status), output, usage.ru_utime + usage.ru_stime
