"""OpenSTA runs of the tests"""

import re
import shutil
import subprocess


def run_script(script, environment=None):
    """Run a Tcl script in OpenSTA and return its output, failing on a warning, an error or a bad status."""
    sta = shutil.which("sta")
    assert sta, "OpenSTA's sta is not on PATH, so the script can't run"
    print(f"opensta: running {script}")
    result = subprocess.run(
        [sta, "-no_init", "-no_splash", "-exit", str(script)],
        capture_output=True,
        text=True,
        env=environment,
    )
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode == 0, output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output
    return output
