import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SIGNOFF = ROOT / "signoff" / "ebb12.toml"


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_toml(path, error=ConfigError, what="signoff configuration"):
    """A TOML file as a dict; a missing or garbled file raises error."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"no {what} {path}") from None
    except tomllib.TOMLDecodeError as fault:
        raise error(f"{path}: {fault}") from None


def read(path=SIGNOFF, root=ROOT):
    """The configuration with its included files, as one dict. Included paths are relative to the project's root."""
    whole = read_toml(path)
    if "include" in whole:
        included = read(Path(root) / whole.pop("include"), root)
        for key, value in included.items():
            if key == "corner":
                added = {entry.get("name"): entry for entry in whole.get(key, [])}
                whole[key] = [entry | added.pop(entry.get("name"), {}) for entry in value] + list(added.values())
            elif isinstance(value, list) and isinstance(whole.get(key), list):
                whole[key] = value + whole[key]
            elif isinstance(value, dict) and isinstance(whole.get(key), dict):
                whole[key] = value | whole[key]
            else:
                whole.setdefault(key, value)
    return whole


def corners(path=SIGNOFF):
    found = []
    for entry in read(path).get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as error:
            raise ConfigError(f"{path}: a corner has no {error}") from None
    if not found:
        raise ConfigError(f"{path} has no [[corner]]")
    return found


def spice_options(path=SIGNOFF):
    """The [spice] options, which must set gmin."""
    options = read(path).get("spice", {}).get("options", "")
    gmin = re.search(r"(?i)\bgmin\s*=\s*(\S+)", options)
    if not gmin:
        raise ConfigError(f"{path}: [spice] options must set gmin")
    try:
        float(gmin[1])
    except ValueError:
        raise ConfigError(f"{path}: gmin = {gmin[1]} is not a number") from None
    return options


def gmin(path=SIGNOFF):
    return float(re.search(r"(?i)\bgmin\s*=\s*(\S+)", spice_options(path))[1])
