# ---------------------------------------------------------------------------
# rows.py    locked rows judged by the project's own checks
# ---------------------------------------------------------------------------
import os
import tomllib

import pllbench

LIMITS = os.path.join(pllbench.ROOT, "signoff", "pll.limits.toml")


def bound(name, key, path=LIMITS):
    """The min or max of one row of the locked limits file."""
    if key not in ("min", "max"):
        pllbench.fail("a row bound is min or max, not %s" % key)
    try:
        with open(path, "rb") as f:
            rows = [row for row in tomllib.load(f).get("spec", []) if row.get("name") == name]
    except (OSError, tomllib.TOMLDecodeError) as error:
        pllbench.fail("cannot read %s: %s" % (path, error))
    if len(rows) != 1:
        pllbench.fail("%s holds %d rows named %s" % (path, len(rows), name))
    value = rows[0].get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        pllbench.fail("row %s of %s has no numeric %s" % (name, path, key))
    return float(value)


def judge(found, figure, name, key, path=LIMITS):
    """(value, bound, met) of one printed figure against one row's bound."""
    if figure not in found:
        pllbench.fail("no figure %s to judge row %s" % (figure, name))
    value = found[figure]
    limit = bound(name, key, path)
    met = value >= limit if key == "min" else value <= limit
    return value, limit, met
