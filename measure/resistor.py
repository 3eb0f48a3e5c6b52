"""Current-setting resistors against the kit card's temperature coefficients."""

import argparse
import os
import sys
from pathlib import Path

from measure.table import TableError, read_numbers

TABLE = "resistor_table.txt"
COLUMNS = ("resistor", "temp_c", "ohms")
TEMPERATURES = (-40, 27, 125)
REFERENCE_C = 27

# res_high_po body, sky130 card (libs.tech/combined/continuous/models_resistors.spice):
# tc1sky130_fd_pr__res_generic_pobody, tc2..., tnom = 30. The head has none.
TC1 = 0.514e-3
TC2 = 0.122e-5
TNOM_C = 30.0


def card_factor(temp_c, tc1=TC1, tc2=TC2, tnom_c=TNOM_C):
    """R(T) over R(tnom) as the card gives it."""
    delta = temp_c - tnom_c
    return 1 + tc1 * delta + tc2 * delta * delta


def card_ratio(temp_c):
    """R(T) over R(27 C) as the card gives it."""
    return card_factor(temp_c) / card_factor(REFERENCE_C)


def read_table(path):
    """{resistor: {temp_c: ohms}}, every resistor at every temperature once."""
    path = Path(path)
    table = {}
    for number, row in read_numbers(path, COLUMNS):
        resistor, temp = int(row["resistor"]), round(row["temp_c"])
        if resistor != row["resistor"] or resistor < 1 or temp != row["temp_c"] or temp not in TEMPERATURES:
            raise TableError(f"{path}:{number}: no resistor {row['resistor']:g} at {row['temp_c']:g} C")
        if not row["ohms"] > 0:
            raise TableError(f"{path}:{number}: resistor {resistor} reads {row['ohms']:g} Ohm")
        if temp in table.setdefault(resistor, {}):
            raise TableError(f"{path}:{number}: resistor {resistor} at {temp} C appears twice")
        table[resistor][temp] = row["ohms"]
    if not table:
        raise TableError(f"{path}: no resistor")
    for resistor, values in sorted(table.items()):
        missing = [str(temp) for temp in TEMPERATURES if temp not in values]
        if missing:
            raise TableError(f"{path}: resistor {resistor} has no value at {', '.join(missing)} C")
    return table


def errors(table):
    """[(resistor, temp_c, ratio to 27 C, card's ratio, error in %)] away from 27 C."""
    found = []
    for resistor, values in sorted(table.items()):
        for temp in TEMPERATURES:
            if temp == REFERENCE_C:
                continue
            ratio = values[temp] / values[REFERENCE_C]
            card = card_ratio(temp)
            found.append((resistor, temp, ratio, card, 100 * (ratio / card - 1)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.resistor")
    parser.add_argument("folder", nargs="?", help="run folder; $SIGNOFF_DIR by default")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("resistor: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        found = errors(read_table(Path(folder) / TABLE))
    except TableError as error:
        print(f"resistor: {error}", file=sys.stderr)
        return 1

    for resistor, temp, ratio, card, error in found:
        print(f"resistor: {resistor} at {temp} C, {ratio:.4f} of 27 C against the card's {card:.4f}")
    worst = max(found, key=lambda item: abs(item[4]))
    cold = [item[2] for item in found if item[1] == TEMPERATURES[0]]
    hot = [item[2] for item in found if item[1] == TEMPERATURES[-1]]
    print(f"ratio_cold = {min(cold):.4f}")
    print(f"ratio_hot = {max(hot):.4f}")
    print(f"tc_error_pct = {abs(worst[4]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
