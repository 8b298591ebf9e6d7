"""One ngspice batch run in a folder of its own, as the runs outside signoff and the model bench make them."""
import shutil
import subprocess
from pathlib import Path


def run_deck(folder, deck_text, spiceinit, copies=()):
    """Write the deck as run.sp beside .spiceinit and the copied files, run it, and keep its output as run.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in copies:
        shutil.copy(path, folder / Path(path).name)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return result
