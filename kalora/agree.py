"""Agreement bench: the behavioural model against the transistor blocks at 33 codes."""

import sys

from .blocks import block_outputs, build_model, conditions_from_environment, line_ohms
from .model_bench import FAILURES

CODES = (0, *range(32, 1024, 32), 1023)


def main():
    run = conditions_from_environment()
    try:
        high_ohms, low_ohms = line_ohms(run)
        model = build_model(run, high_ohms, low_ohms, tap=False)
        transistors = block_outputs(run, high_ohms, low_ohms, model.trim_code, CODES)
    except FAILURES as failure:
        print(f"agree: {failure}", file=sys.stderr)
        return 1

    errors = {code: (model.result.vout_v[code] - transistors[code]) * 1e3 for code in CODES}
    print(f"trim_code = {model.trim_code}")
    for code, error in errors.items():
        print(f"error_mv_{code} = {error:.4f}")
    print(f"max_error_mv = {max(abs(error) for error in errors.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
