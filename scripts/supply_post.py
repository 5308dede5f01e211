"""Post-processing of the supply bench: mean code shift of the disturbed lines."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import line_meas  # noqa: E402


def main(folder):
    with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as log:
        lines = line_meas.read_code_lines(log.read())
    if len(lines) != 4:
        raise line_meas.MeasurementError(f"expected four lines of codes, found {len(lines)}")
    first, plus, clean, minus = lines
    for name, line in (("first", first), ("plus", plus), ("clean", clean), ("minus", minus)):
        codes = " ".join(str(line[column][0]) for column in range(6))
        print(f"supply_post: {name} line codes {codes}")
    print(f"shift_plus_lsb = {line_meas.mean_shift(clean, [plus]):.4f}")
    print(f"shift_minus_lsb = {line_meas.mean_shift(clean, [minus]):.4f}")
    print(f"shift_lsb = {abs(line_meas.mean_shift(clean, [plus, minus])):.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except (OSError, line_meas.MeasurementError) as error:
        print(f"supply_post: {error}", file=sys.stderr)
        sys.exit(1)
