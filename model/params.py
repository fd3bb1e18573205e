"""Model parameter file"""

import math
from pathlib import Path

# name: meaning, as the model bench writes them (SI units)
FIELDS = {
    "vdd": "supply of the corner (V)",
    "temp": "temperature of the corner (C)",
    "gm3": "differential branch current per volt of IF source, highest step, 10 MHz (A/V)",
    "gm2": "the same, step 2 (A/V)",
    "gm1": "the same, step 1 (A/V)",
    "gm0": "the same, lowest step (A/V)",
    "kp_re": "sideband current into outp per ampere of IF branch current, real part",
    "kp_im": "the same, imaginary part",
    "kn_re": "sideband current into outn per ampere of IF branch current, real part",
    "kn_im": "the same, imaginary part",
    "zp_re": "RFOUT per ampere into outp at 2.44 GHz, combiner and buffer, real part (ohm)",
    "zp_im": "the same, imaginary part (ohm)",
    "zn_re": "RFOUT per ampere into outn at 2.44 GHz, combiner and buffer, real part (ohm)",
    "zn_im": "the same, imaginary part (ohm)",
    "buffer_factor": "sideband gain of the combiner and buffer with the quad's lower sideband, "
                     "f_LO and 2 f_LO currents beside it, over their AC gain",
    "klo_re": "LO at RFOUT per ampere of branch offset, real part (V/A)",
    "klo_im": "the same, imaginary part (V/A)",
    "vd_re": "direct LO coupling at RFOUT, real part (V peak)",
    "vd_im": "the same, imaginary part (V peak)",
    "vd_sigma_re": "mismatch spread of the direct coupling, real part (V)",
    "vd_sigma_im": "the same, imaginary part (V)",
    "sid": "differential branch current noise at 10 MHz, highest step, quad static (A^2/Hz)",
    "sout": "output noise at RFOUT at 2.44 GHz with the quad static (V^2/Hz)",
    "offset_mean": "branch offset before the search, mid-scale code (A)",
    "offset_sigma": "its mismatch spread (A)",
    **{f"w{k}": f"trim bit {k}: change of the branch offset (A)" for k in range(8)},
    "trim_gain_sigma": "mismatch spread of the trim's common gain (relative)",
    **{f"w{k}_sigma": f"mismatch spread of trim bit {k} about the common gain (A)"
       for k in range(8)},
    "half": "half cell moved to b, as during the search: change of the branch offset (A)",
    "half_sigma": "its own spread about the common gain (A)",
}


class ParameterError(ValueError):
    """A parameter file that is missing, garbled or incomplete."""


def read(path):
    """Every field of a parameter file, as floats; anything else in it is an error."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or not name or not value:
            raise ParameterError(f"{path}:{number}: not 'name = value': {line!r}")
        if name not in FIELDS:
            raise ParameterError(f"{path}:{number}: unknown parameter {name!r}")
        if name in values:
            raise ParameterError(f"{path}:{number}: {name} given twice")
        try:
            number_value = float(value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(number_value):
            raise ParameterError(f"{path}:{number}: {name} is {value}")
        values[name] = number_value
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    for name in ("gm3", "gm2", "gm1", "gm0", "sid", "buffer_factor"):
        if values[name] <= 0:
            raise ParameterError(f"{path}: {name} must be positive, is {values[name]}")
    for name in [name for name in FIELDS if name.endswith("_sigma")] + ["sout"]:
        if values[name] < 0:
            raise ParameterError(f"{path}: {name} must not be negative, is {values[name]}")
    return values


def write(path, values):
    """Write every field, one a line, with its meaning."""
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise ParameterError(f"missing {', '.join(missing)}")
    lines = ["# dobgain model parameters, written by benches/model.py"]
    lines += [f"{name} = {values[name]!r}  # {FIELDS[name]}" for name in FIELDS]
    Path(path).write_text("\n".join(lines) + "\n")
