import numpy as np

from .error import MeasureError

# the constants ngspice itself uses, so that the port resistor noise cancels exactly
BOLTZMANN = 1.38064852e-23
ZERO_CELSIUS = 273.15
T0 = 290.0


def input_noise_v2(plot):
    """inoise_spectrum of a noise plot in V^2/Hz, whichever way ngspice wrote it."""
    values = plot["inoise_spectrum"]
    kind = plot.types["inoise_spectrum"]
    if kind == "voltage-density":
        return values ** 2
    if kind == "voltage^2-density":
        return values
    raise MeasureError(f"inoise_spectrum is {kind}; a voltage source must drive the input port")


def noise_figure_db(inoise_v2_per_hz, r_source, temp_c):
    """Noise figure in dB, with the port resistor referred to 290 K."""
    inoise = np.asarray(inoise_v2_per_hz, dtype=float)
    if not np.all(np.isfinite(inoise)):
        raise MeasureError("input noise is not finite")
    if r_source <= 0:
        raise MeasureError(f"source resistance {r_source} must be positive")
    kelvin = temp_c + ZERO_CELSIUS
    if kelvin <= 0:
        raise MeasureError(f"temperature {temp_c} C is below absolute zero")
    source = 4 * BOLTZMANN * kelvin * r_source

    # inoise holds the port resistor noise, so less than that means wrong units, resistor or temperature
    if np.any(inoise < source * (1 - 1e-6)):
        raise MeasureError(f"input noise {np.min(inoise):.4g} V^2/Hz is below the {r_source:g} ohm port "
                           f"resistor noise {source:.4g} V^2/Hz at {temp_c:g} C")
    factor = 1 + (inoise - source) / (4 * BOLTZMANN * T0 * r_source)
    figure = 10 * np.log10(factor)
    return float(figure) if figure.ndim == 0 else figure
