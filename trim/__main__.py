"""python3 -m trim pick READINGS CODE_USED | python3 -m trim fit READINGS CODE COEFFICIENTS"""

import sys

from .procedure import TrimError, fit_cells, inl_pct_fs, pick_code, read_readings, write_coefficients


def main(arguments):
    try:
        if len(arguments) == 3 and arguments[0] == "pick":
            print(f"gain_code = {pick_code(read_readings(arguments[1]), int(arguments[2]))}")
            return 0
        if len(arguments) == 4 and arguments[0] == "fit":
            cells = fit_cells(read_readings(arguments[1]))
            write_coefficients(cells, int(arguments[2]), arguments[3])
            inl, name = inl_pct_fs(cells)
            print(f"inl_pct_fs = {inl:.4f}")
            print(f"worst cell: {name}")
            return 0
    except (TrimError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(__doc__, file=sys.stderr)
    return 2


sys.exit(main(sys.argv[1:]))
