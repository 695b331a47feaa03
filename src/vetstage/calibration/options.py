"""The converter and estimator parameters: from the specification and the sizes, then a TOML file, then options."""

import math
from pathlib import Path
import tomllib

from vetstage.calibration import converter as model
from vetstage.calibration import run, spectrum

# name: type, and what it sets
PARAMETERS = {
    "comparators": (int, "first-stage comparators L"),
    "gain": (float, "nominal stage gain gA"),
    "gain_error_pct": (float, "stage gain error in percent"),
    "backend_bits": (int, "bits of the ideal backend"),
    "offset_sigma_mv": (float, "comparator offset sigma in mV"),
    "noise_uvrms": (float, "input-referred noise in uVrms"),
    "unit_sigma_pct": (float, "unit capacitor mismatch sigma in percent, for drawn weights"),
    "track": (bool, "the input switch's track error of the sizing"),
    "mu": (list, "sign update steps, one per step of the schedule"),
    "conversions": (list, "conversions at each step of the schedule"),
    "block_length": (int, "conversions per selection number, M"),
    "dither": (bool, "digital dither on the comparison levels"),
    "input_level_dbfs": (float, "level of the random calibration input"),
    "test_level_dbfs": (float, "level of the test sine"),
    "test_frequency_hz": (float, "coherent test frequency"),
    "checkpoints": (int, "checkpoints of the convergence record"),
    "converged_db": (float, "distance below the SNDR plateau that still counts as converged"),
    "seed": (int, "seed of the first sample"),
    "samples": (int, "samples, with seeds counting up from seed"),
}


def defaults(stage, sizes=None):
    """Parameters of the specified converter, with the sizing's figures where sizes are given."""
    converter, calibration = stage["converter"], stage["calibration"]
    comparators = stage["stage"]["comparators"]
    gain = stage["stage"]["ideal_output_range"] * (comparators + 1) / 2
    values = {
        "comparators": comparators,
        "gain": gain,
        "gain_error_pct": 0.0,
        "backend_bits": converter["resolution_bits"] - round(math.log2(gain)),
        "offset_sigma_mv": stage.limits["comparator_offset"],
        "noise_uvrms": stage.limits["noise"],
        "track": sizes is not None,
        "mu": list(calibration["mu"]),
        "conversions": list(calibration["conversions"]),
        "block_length": calibration["block_length"],
        "dither": calibration["dither"],
        "input_level_dbfs": calibration["input_level_dbfs"],
        "test_level_dbfs": calibration["test_level_dbfs"],
        "test_frequency_hz": spectrum.nearest_coherent(converter["input_band_hz"], converter["sample_rate_hz"],
                                                       converter["fft_points"]),
        "checkpoints": calibration["checkpoints"],
        "converged_db": calibration["converged_db"],
        "seed": 1,
        "samples": 1,
    }
    if sizes is not None:
        values["gain_error_pct"] = sizes["amplifier"]["gain_error_pct"]
        values["unit_sigma_pct"] = sizes["capacitors"]["unit_sigma_pct"]
    return values


def read_config(path):
    """A TOML file of parameters; an unknown name or a wrong type fails."""
    path = Path(path)
    if not path.is_file():
        raise model.ConverterError(f"parameter file {path} not found")
    try:
        values = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise model.ConverterError(f"parameter file {path} is not valid TOML: {error}") from None
    return checked(values, str(path))


def checked(values, where):
    result = {}
    for name, value in values.items():
        if name not in PARAMETERS:
            raise model.ConverterError(f"{where}: unknown parameter {name!r}; known: {', '.join(PARAMETERS)}")
        kind = PARAMETERS[name][0]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if kind is list and isinstance(value, (int, float)) and not isinstance(value, bool):
            value = [value]
        if not isinstance(value, kind) or (kind is int and isinstance(value, bool)):
            raise model.ConverterError(f"{where}: {name} must be {kind.__name__}, not {value!r}")
        result[name] = value
    return result


def build(stage, values, sizes=None):
    """The Converter and Settings that the parameters describe."""
    if values["samples"] < 1:
        raise model.ConverterError(f"samples must be at least 1, not {values['samples']}")
    converter = model.Converter(
        comparators=values["comparators"], gain=values["gain"], gain_error=values["gain_error_pct"] / 100,
        backend_bits=values["backend_bits"], offset_sigma=values["offset_sigma_mv"] * 1e-3 / reference(stage),
        noise_sigma=values["noise_uvrms"] * 1e-6 / reference(stage), sample_rate=stage["converter"]["sample_rate_hz"])
    if values["track"]:
        if sizes is None:
            raise model.ConverterError("the track error comes from the sizes; give --sizes or turn it off")
        converter = model.with_track(converter, sizes["switches"]["input"]["track_delay"], reference(stage))
    settings = run.Settings(
        block=values["block_length"], mu=tuple(values["mu"]), conversions=tuple(values["conversions"]),
        dither=values["dither"], input_level_dbfs=values["input_level_dbfs"], test_level_dbfs=values["test_level_dbfs"],
        test_frequency=values["test_frequency_hz"], points=stage["converter"]["fft_points"],
        checkpoints=values["checkpoints"], converged_db=values["converged_db"])
    spectrum.coherent_bin(settings.test_frequency, converter.sample_rate, settings.points)
    return converter, settings


def reference(stage):
    """Vr, the differential reference that signals are normalised to."""
    converter = stage["converter"]
    return converter["reference_high_v"] - converter["reference_low_v"]
