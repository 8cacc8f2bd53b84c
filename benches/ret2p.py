import math
import os
import re
import sys
from pathlib import Path

# Each spec figure is the worse of the two saved values
WORSE = {"vddb_sleep_pa": (max, "sleep0_pa", "sleep1_pa"), "bal_hold_frac": (min, "hold0_frac", "hold1_frac")}

# Q just before RESTORE holds the complement of the saved value, or the run proves nothing
COMPLEMENT = {"before0_frac": (0.9, None), "before1_frac": (None, 0.1)}
NAMES = [name for _, *pair in WORSE.values() for name in pair] + list(COMPLEMENT)


def read(text):
    found = {}
    for line in text.splitlines():
        if not re.match(rf"\s*({'|'.join(NAMES)})\b", line):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        try:
            name, value = match[1], float(match[2])
        except (TypeError, ValueError):
            raise ValueError(f"garbled line {line.strip()!r}") from None
        if not math.isfinite(value) or name in found:
            raise ValueError(f"{name} is printed twice or is not a number: {line.strip()!r}")
        found[name] = value
    if missing := [name for name in NAMES if name not in found]:
        raise ValueError(f"the deck printed no {', '.join(missing)}")
    for name, (least, most) in COMPLEMENT.items():
        if least is not None and found[name] < least or most is not None and found[name] > most:
            raise ValueError(f"Q before RESTORE is {found[name]:.3g} of VDD ({name}), so the complement never reached it")
    return {figure: pick(found[first], found[second]) for figure, (pick, first, second) in WORSE.items()}


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("ret2p: SIGNOFF_DIR is not set")
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        figures = read(log.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"ret2p: {log}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
