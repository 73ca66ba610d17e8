import os
import subprocess
import time
from pathlib import Path

from afe.wave import RecordError


def run(folder, name, text, timeout):
    """Run one deck (text) as folder/name.sp with ngspice under signoff's init; its time in s.

    ngspice reads a .spiceinit in its working folder in place of signoff's (SPICE_USERINIT_DIR),
    which sets ngbehavior=hsa and the project's sourcepath, so none may be there. A non-zero
    exit, an error line or an aborted analysis fails the run.
    """
    init = os.environ.get("SPICE_USERINIT_DIR")
    if not init or not (Path(init) / ".spiceinit").is_file():
        raise RecordError("ngspice: signoff's init (SPICE_USERINIT_DIR) is not set; "
                          "run this as signoff's command bench")
    folder = Path(folder)
    if (folder / ".spiceinit").exists():
        raise RecordError(f"{folder / '.spiceinit'}: it would replace signoff's init")
    sp, log = folder / f"{name}.sp", folder / f"{name}.log"
    sp.write_text(text)
    start = time.monotonic()
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", sp.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, timeout=timeout)
    took = time.monotonic() - start
    bad = [x for x in log.read_text().splitlines()
           if "error" in x.lower() or "aborted" in x.lower()]
    if done.returncode != 0 or bad:
        raise RecordError(f"{sp}: ngspice exit {done.returncode}: {bad[:3]}; see {log}")
    return took
