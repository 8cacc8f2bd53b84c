import os
import subprocess
from pathlib import Path


class MagicError(RuntimeError):
    pass


def export(gds_files, folder: Path):
    """Save each GDS cell as a .mag in folder, through Magic with the kit's start-up file."""
    folder.mkdir(parents=True, exist_ok=True)
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.exists():
        raise MagicError(f"no Magic start-up file at {rcfile}; set PDK_ROOT")
    absent = [str(path) for path in gds_files if not Path(path).is_file()]
    if absent:
        raise MagicError(f"missing GDS: {', '.join(absent)}")
    lines = []
    for path in gds_files:
        name = Path(path).stem
        lines += [f"gds read {Path(path).resolve()}", f"load {name}", f"save {name}.mag"]
    script = folder / "export.tcl"
    script.write_text("\n".join(lines + ["quit -noprompt"]) + "\n")
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script.name)],
                                cwd=folder, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MagicError("magic is not on PATH") from None
    (folder / "export.log").write_text(result.stdout + result.stderr)
    # Magic saves an empty cell when it reads nothing, so a .mag without layers is a failure too
    saved = [folder / f"{Path(path).stem}.mag" for path in gds_files]
    missing = [view.stem for view in saved if not view.exists() or "<< " not in view.read_text()]
    if result.returncode != 0 or missing:
        raise MagicError(f"Magic failed (exit {result.returncode}); missing {', '.join(missing) or 'nothing'}; see {folder / 'export.log'}")
