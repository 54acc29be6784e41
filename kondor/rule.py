# ============================================================================
# rule.py    calibration rule applied to a sweep map
# ============================================================================
"""The calibration rule, written apart from the state machine that applies it.

Bit k of a sweep map is set when code k passed both patterns. The rule keeps
the first passing code plus one guard step, saturating at 7, and flags a map
with no pass, a first pass at code 7, or a chosen code whose own bit is
clear. The state machine answers every flagged map with code 7 and
CAL_FAIL.

Usage: python3 -m kondor.rule MAP CODE CAL_FAIL
"""

import sys

import numpy as np

CODE_MAX = 7


class RuleError(ValueError):
    pass


def _integer(name, value, low, high):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise RuleError(f"{name} must be an integer, not {value!r}")
    if not low <= value <= high:
        raise RuleError(f"{name} must lie in {low}..{high}, not {value}")
    return int(value)


def choose_code(sweep_map):
    """(chosen code, flagged) for a sweep map."""
    sweep_map = _integer("sweep_map", sweep_map, 0, 255)
    if sweep_map == 0:
        return CODE_MAX, True
    first = (sweep_map & -sweep_map).bit_length() - 1
    chosen = min(first + 1, CODE_MAX)
    flagged = first == CODE_MAX or not (sweep_map >> chosen) & 1
    return chosen, flagged


def code_error(sweep_map, code, cal_fail):
    """Steps between the macro's code and the rule's, at least 1 when either flags a failure."""
    code = _integer("code", code, 0, CODE_MAX)
    if isinstance(cal_fail, (bool, np.bool_)):
        cal_fail = int(cal_fail)
    cal_fail = _integer("cal_fail", cal_fail, 0, 1)
    chosen, flagged = choose_code(sweep_map)
    error = abs(code - chosen)
    if flagged or cal_fail:
        error = max(error, 1)
    return error


def _argument(text):
    try:
        return int(text, 16) if text.lower().startswith("0x") else int(text, 10)
    except ValueError:
        raise RuleError(f"not an integer: {text!r}") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m kondor.rule MAP CODE CAL_FAIL", file=sys.stderr)
        return 2
    try:
        print(f"code_error = {code_error(*(_argument(text) for text in argv))}")
    except RuleError as error:
        print(f"kondor.rule: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
