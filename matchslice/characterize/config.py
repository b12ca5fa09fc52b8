import tomllib
from dataclasses import dataclass
from pathlib import Path

from matchslice import ROOT, MatchsliceError

SETTINGS = ROOT / "specs" / "characterize.toml"
CORNERS = ROOT / "signoff" / "central.limits.toml"

SECTIONS = {
    "library": {"name": str},
    "tables": {"slews_ns": list, "loads_pf": list},
    "glitch": {"reference_resets": (int, float), "coarse_widths": int, "coarse_ratio": float, "confirm_within": (int, float),
               "refine_widths": list},
}
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def label(self):
        """The kit's way of naming a corner, tt_025C_1v80."""
        millivolts = round(self.vdd * 1000)
        return f"{self.process}_{round(self.temp):03d}C_{millivolts // 1000}v{millivolts % 1000 // 10:02d}"


@dataclass(frozen=True)
class Glitch:
    reference_resets: float
    coarse_widths: int
    coarse_ratio: float
    refine_widths: tuple
    confirm_within: float


@dataclass(frozen=True)
class Settings:
    library: str
    slews: tuple
    loads: tuple
    glitch: Glitch

    def library_name(self, corner):
        return f"{self.library}__{corner.label}"


def _toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise MatchsliceError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise MatchsliceError(f"{path}: garbled TOML ({error})") from None


def _rising(path, key, values, least):
    if not values or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
        raise MatchsliceError(f"{path}: key {key}: a list of numbers")
    if values[0] < least or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise MatchsliceError(f"{path}: key {key}: values must rise from at least {least}")
    return tuple(float(value) for value in values)


def read_settings(path=SETTINGS):
    data = _toml(path)
    for section, keys in data.items():
        if section not in SECTIONS or not isinstance(keys, dict):
            raise MatchsliceError(f"{path}: unknown section {section}")
        for key, value in keys.items():
            kind = SECTIONS[section].get(key)
            if kind is None:
                raise MatchsliceError(f"{path}: key {section}.{key}: unknown key")
            if isinstance(value, bool) or not isinstance(value, kind):
                raise MatchsliceError(f"{path}: key {section}.{key}: wrong type")
    for section, keys in SECTIONS.items():
        for key in keys:
            if key not in data.get(section, {}):
                raise MatchsliceError(f"{path}: key {section}.{key}: missing")
    tables, glitch = data["tables"], data["glitch"]
    slews = _rising(path, "tables.slews_ns", tables["slews_ns"], 1e-3)
    loads = _rising(path, "tables.loads_pf", tables["loads_pf"], 1e-4)
    if len(slews) < 2 or len(loads) < 2:
        raise MatchsliceError(f"{path}: a table needs at least two slews and two loads")
    refine = glitch["refine_widths"]
    if (not 0 < glitch["coarse_ratio"] < 1 or glitch["coarse_widths"] < 3 or glitch["reference_resets"] < 2
            or not all(isinstance(count, int) and not isinstance(count, bool) and count >= 2 for count in refine)):
        raise MatchsliceError(f"{path}: key glitch: coarse_ratio lies between 0 and 1, coarse_widths is at least 3, "
                              "each refinement has at least 2 widths and reference_resets is at least 2")
    if not 0 <= glitch["confirm_within"] < 1:
        raise MatchsliceError(f"{path}: key glitch.confirm_within: a share of the widest boundary, at least 0 and below 1")

    # the confirmation tries a step below the bracket, which a bracket of half its upper width puts at zero
    if not refine and glitch["coarse_ratio"] <= 0.5:
        raise MatchsliceError(f"{path}: key glitch: with no refinement, coarse_ratio is above 0.5, so that the narrowest "
                              "confirming pulse is wider than zero")
    return Settings(
        data["library"]["name"],
        tuple(slew * 1e-9 for slew in slews),
        tuple(load * 1e-12 for load in loads),
        Glitch(float(glitch["reference_resets"]), glitch["coarse_widths"], glitch["coarse_ratio"], tuple(refine),
               float(glitch["confirm_within"])),
    )


def read_corners(path=CORNERS):
    """The specification's corners, from its limits file."""
    entries = _toml(path).get("corner")
    if not entries:
        raise MatchsliceError(f"{path}: no [[corner]]")
    corners = []
    for entry in entries:
        unknown = set(entry) - CORNER_KEYS
        if unknown or not {"name", "process", "vdd", "temp"} <= set(entry):
            raise MatchsliceError(f"{path}: corner {entry.get('name', '?')}: needs name, process, vdd and temp, "
                                  f"and takes only {', '.join(sorted(CORNER_KEYS))}")
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                              entry.get("res", "typ"), entry.get("cap", "typ")))
    return corners
