import importlib.util
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
SLICE_TOML = ROOT / "tech" / "slice.toml"
TECH_FILE = ROOT / "tech" / "lclayout_sky130_g5v0.py"

REQUIRED = {
    "track_pitch_um": (int, float),
    "height_um": (int, float),
    "rail_width_um": (int, float),
    "nwell_edge_um": (int, float),
    "hvi_margin_um": (int, float),
    "bus_tracks_um": list,
    "hvntm_band_um": list,
    "edge_keepout_um": dict,
    "tap": dict,
    "pitch_tracks": dict,
    "pin_tracks": dict,
    "generator": dict,
    "lclayout": dict,
}
GENERATORS = ("lclayout", "fallback")
PLACERS = ("meta", "flat", "hierarchical", "smt")  # lclayout's --placer choices
LCLAYOUT_KEYS = ("placer", "route_max_iter", "placement")


class TemplateError(Exception):
    pass


def load_template(path=SLICE_TOML):
    path = pathlib.Path(path)
    try:
        with open(path, "rb") as handle:
            template = tomllib.load(handle)
    except FileNotFoundError:
        raise TemplateError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from None

    for key, kind in REQUIRED.items():
        if key not in template:
            raise TemplateError(f"{path}: no field {key}")
        if not isinstance(template[key], kind):
            raise TemplateError(f"{path}: field {key} has the wrong type")
    for side in ("substrate", "well"):
        tap = template["tap"].get(side)
        if not isinstance(tap, dict) or not {"x_um", "y_um"} <= tap.keys():
            raise TemplateError(f"{path}: tap.{side} needs x_um and y_um")
    pitch = template["tap"].get("pitch_um")
    if type(pitch) not in (int, float) or pitch <= 0:
        raise TemplateError(f"{path}: tap.pitch_um must be a positive number")
    for cell, entry in template["generator"].items():
        generator_of(template, cell, path)
    for cell, settings in template["lclayout"].items():
        if isinstance(settings, dict):
            lclayout_settings(template, cell, path)
    return template


def generator_of(template, cell, path=SLICE_TOML):
    entry = template["generator"].get(cell)
    if entry is None:
        raise TemplateError(f"{path}: no generator for {cell}")
    if isinstance(entry, str):
        entry = {"path": entry}
    if entry.get("path") not in GENERATORS:
        raise TemplateError(f"{path}: generator.{cell} is neither lclayout nor fallback")
    if entry["path"] == "fallback" and not str(entry.get("reason", "")).strip():
        raise TemplateError(f"{path}: generator.{cell} is a fallback without a reason")
    return entry


def lclayout_settings(template, cell, path=SLICE_TOML):
    settings = template["lclayout"].get(cell)
    if not isinstance(settings, dict):
        raise TemplateError(f"{path}: no table lclayout.{cell}")
    unknown = sorted(set(settings) - set(LCLAYOUT_KEYS))
    if unknown:
        raise TemplateError(f"{path}: lclayout.{cell} has unknown keys {', '.join(unknown)}")
    if settings.get("placer") not in PLACERS:
        raise TemplateError(f"{path}: lclayout.{cell}.placer must be one of {', '.join(PLACERS)}")
    limit = settings.get("route_max_iter")
    if type(limit) is not int or limit < 1:
        raise TemplateError(f"{path}: lclayout.{cell}.route_max_iter must be a whole count of at least 1")

    # The placement file is committed, so it must sit in tech/ next to the
    # template and never in build/, which a clean build removes.
    if "placement" in settings:
        placement = settings["placement"]
        relative = pathlib.PurePosixPath(placement if isinstance(placement, str) else "")
        parts = relative.parts
        if len(parts) < 2 or parts[0] != "tech" or ".." in parts or relative.suffix != ".json":
            raise TemplateError(f"{path}: lclayout.{cell}.placement must be a .json path under tech/")
    return settings


def cell_geometry(template, cell, path=SLICE_TOML):
    if cell not in template["pitch_tracks"]:
        raise TemplateError(f"{path}: no pitch_tracks for {cell}")
    if cell not in template["pin_tracks"]:
        raise TemplateError(f"{path}: no pin_tracks for {cell}")
    tracks = template["pitch_tracks"][cell]
    pitch = template["track_pitch_um"]
    width = tracks * pitch
    height = template["height_um"] + template["rail_width_um"]
    for pin, track in template["pin_tracks"][cell].items():
        if not 0 < track < tracks:
            raise TemplateError(f"{path}: pin {pin} of {cell} is on track {track}, outside 1 to {tracks - 1}")
    return width, height


def load_tech(path=TECH_FILE):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TemplateError(f"{path}: missing")
    spec = importlib.util.spec_from_file_location("chox_lclayout_tech", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
