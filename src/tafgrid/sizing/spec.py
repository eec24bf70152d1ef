"""The specification's rows that the sizing script reads (signoff/mixer.limits.toml)."""
import tomllib


class SpecError(ValueError):
    pass


def read(path):
    try:
        with open(path, "rb") as f:
            lim = tomllib.load(f)
    except OSError as exc:
        raise SpecError(f"{path}: not readable: {exc.strerror}") from exc
    except tomllib.TOMLDecodeError as exc:
        raise SpecError(f"{path}: not TOML: {exc}") from exc
    rows = {r.get("name"): r for r in lim.get("spec", [])}
    corners = {c.get("name"): c for c in lim.get("corner", [])}

    def bound(row, key):
        if row not in rows or key not in rows[row]:
            raise SpecError(f"{path}: row {row} has no {key}")
        return float(rows[row][key])

    if "typ" not in corners or "vdd" not in corners["typ"]:
        raise SpecError(f"{path}: no typ corner with vdd")
    return {
        "vdd": float(corners["typ"]["vdd"]),
        "corners": sorted(corners),
        "gain_min_db": bound("conv_gain", "min"),
        "nf_max_db": bound("nf_static", "max"),
        "p1db_min_dbm": bound("p1db_in", "min"),
        "loft_min_db": bound("loft_corners", "min"),
        "idd_max_ma": bound("supply_current", "max"),
        "vce_max_v": bound("vce_peak", "max"),
    }
