import math
from pathlib import Path

MOS_PARAMETERS = ("ids", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdd", "cdg", "cds", "css", "csg", "csd",
                  "cgsol", "cgdol", "cjd", "cjs")
PARAMETERS = {"sg13_hv_nmos": MOS_PARAMETERS, "sg13_hv_pmos": MOS_PARAMETERS,
              "rsil": ("r_ac",), "cap_cmim": ("capacitance",)}


class OperatingPointError(Exception):
    pass


def value(text, what):
    """A finite number, or the error that names what it was."""
    try:
        figure = float(text)
    except ValueError:
        raise OperatingPointError(f"{what} is not a number: {text}") from None
    if not math.isfinite(figure):
        raise OperatingPointError(f"{what} is {text}")
    return figure


def write(path, temperature_c, values):
    """values: {device name: {parameter: number}}. One line a figure: device, parameter, value."""
    lines = [f"circuit temp_c {temperature_c!r}"]
    for device, parameters in values.items():
        for parameter, number in parameters.items():
            lines.append(f"{device} {parameter} {number!r}")
    Path(path).write_text("\n".join(lines) + "\n")


class OperatingPoint:
    """Figures of one operating point, read from the file that the model bench writes."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise OperatingPointError(f"no operating-point file at {path}")
        self.values = {}
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if not line.strip():
                continue
            words = line.split()
            if len(words) != 3:
                raise OperatingPointError(f"{path.name} line {number}: expected device, parameter and value")
            device, parameter, text = words
            figure = value(text, f"{path.name} line {number}: {device} {parameter}")
            if parameter in self.values.setdefault(device, {}):
                raise OperatingPointError(f"{path.name} line {number}: {device} {parameter} given twice")
            self.values[device][parameter] = figure
        self.temperature_k = self.get("circuit", "temp_c") + 273.15

    def get(self, device, parameter):
        try:
            return self.values[device][parameter]
        except KeyError:
            raise OperatingPointError(f"the operating point has no {parameter} of {device}") from None

    def of(self, element, parameter):
        return self.get(element.name, parameter)

    def total(self, elements, parameter):
        return sum(self.of(element, parameter) for element in elements)
