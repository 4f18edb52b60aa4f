# ---------------------------------------------------------------------------
# polynomial_check.py  model against transient on the polynomial device
# ---------------------------------------------------------------------------
#
# Run as a script by the fault test, on a copy of the package, so that a
# patched copy is judged by the same comparison as the clean one. It exits 1
# when the model misses the transient by more than the tolerance.

import sys

import polynomial
from mbark.volterra import check, transient

CASES = {"gmo11": polynomial.GMO11_DOMINANT, "go2": polynomial.GO2_DOMINANT}
TOLERANCE_DB = 0.5


def bench(**changes):
    settings = dict(vgs=0.6, vdd=1.2, ripple=60e6, settle=20e-9)
    settings.update(changes)
    return transient.Bench(**settings)


def main(case):
    _, _, levels = check.compare(polynomial.device("poly", CASES[case]), bench(),
                                 levels=(-30.0,))
    error = check.worst(levels).error_db
    print(f"{case}_error_db = {error:.4f}")
    return 0 if error <= TOLERANCE_DB else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
