"""One ngspice batch run of a hand-written deck, for the tests that compare a bench with a second simulation."""

import os
import subprocess

from char import spice


def ngspice(folder, text):
    """ngspice's printed output of the deck text, run in folder with the project's start-up file and one thread; a
    run that exits with an error fails the test."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.startup())
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout[-2000:]
    return done.stdout
