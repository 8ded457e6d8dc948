"""One ngspice batch run in a bench's own folder."""

import re
import subprocess


def run(folder, name, text):
    """Writes name.sp, runs it and returns ngspice's output; a failed run exits with an error."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error|timestep too small", output):
        raise SystemExit(f"error: ngspice failed in {name}; see {folder / (name + '.log')}")
    # the transient fallback can settle in a wrong state (a latch, an unsettled level shift)
    if "Transient op started" in output:
        raise SystemExit(f"error: in {name} an operating point converged only by ngspice's transient fallback; see {folder / (name + '.log')}")
    return output
