# ----------------------------------------------------------------------------
# conftest.py          Shared helpers of the measurement tests
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_post(script, folder, *arguments):
    """Run a bench's post script on a data folder, as signoff does."""
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments],
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
