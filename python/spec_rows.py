import math
import re
import tomllib

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SECTIONS = ("spec", "corner", "bench", "fault", "cell")


class RowError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RowError(f"cannot read {path}: {error}") from None


def load_config(path):
    """The [[spec]], [[corner]], [[bench]], [[fault]] and [[cell]] entries of a configuration and
    of every file it includes, in order."""
    merged = {key: [] for key in SECTIONS}
    seen = set()

    def visit(name):
        if name in seen:
            return
        seen.add(name)
        table = read_toml(name)
        includes = table.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            visit(included)
        for key in merged:
            merged[key].extend(table.get(key, []))

    visit(path)
    if not merged["spec"]:
        raise RowError(f"{path} holds no [[spec]] rows")
    return merged


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RowError(f"{where}: unreadable number {text!r}") from None
    if not math.isfinite(value):
        raise RowError(f"{where}: {text!r} is not a finite number")
    return value


def margin(row, value):
    """Distance to the nearer bound, negative when the value misses the row."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    if not distances:
        raise RowError(f"row {row['name']} has no bound")
    return min(distances)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"
