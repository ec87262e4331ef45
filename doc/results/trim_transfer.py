"""Trim transfer of the model, shift = step_mv * code, from its parameter file at tt."""

import math
import sys
from pathlib import Path

CODES = range(-32, 32)


class ParameterError(Exception):
    pass


def read_parameters(path):
    """Lines of 'name value'; blank lines and # comments are skipped."""
    if not path.is_file():
        raise ParameterError(f"{path} is missing; the model writes it with its parameters at tt")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ParameterError(f"{path}:{number}: expected 'name value', got '{line}'")
        name, value = fields
        if name in parameters:
            raise ParameterError(f"{path}:{number}: {name} given twice")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: {name} '{value}' is not a number") from None
    return parameters


def main(argv):
    if len(argv) != 3:
        print("usage: trim_transfer.py MODEL_PARAMS OUTPUT_CSV", file=sys.stderr)
        return 2
    source, output = Path(argv[1]), Path(argv[2])
    try:
        parameters = read_parameters(source)
        if "step_mv" not in parameters:
            raise ParameterError(f"{source} has no step_mv")
        step = parameters["step_mv"]
        if not math.isfinite(step) or not 0.3 < step < 0.5:
            raise ParameterError(f"step_mv {step} in {source} is outside 0.3 to 0.5 mV")
    except ParameterError as error:
        print(f"trim_transfer: {error}", file=sys.stderr)
        return 1

    lines = [f"# model line, step_mv = {step:g} from {source.name}", "code,shift_mv"]
    lines += [f"{code},{step * code:.4f}" for code in CODES]
    output.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
