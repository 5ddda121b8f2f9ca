"""Runs a test deck of tests/cases/ in ngspice batch mode, for the tests of the benches'
control-language measurements. ngspice must be installed: a test that needs it fails,
not skips, without it."""
import shutil
import subprocess
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def run_ngspice(deck, cwd, timeout=60, **defines):
    """ngspice -b [-D name=value ...] tests/cases/DECK in cwd; the CompletedProcess."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not installed: this test cannot run, so it fails"
    args = [exe, "-b"]
    for name, value in defines.items():
        args += ["-D", f"{name}={value}"]
    return subprocess.run(args + [str(CASES / deck)], cwd=cwd, capture_output=True,
                          text=True, timeout=timeout)
