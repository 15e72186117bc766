"""SKY130 rule and layer tables"""

from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

__all__ = [
    "GRID_UM",
    "KINDS",
    "LAYERS_CSV",
    "Layer",
    "Layers",
    "RULES_CSV",
    "Rule",
    "RuleError",
    "Rules",
    "load_layers",
    "load_rules",
    "load_template",
    "snap_up",
]

RULES_CSV = Path(__file__).with_name("sky130_rules.csv")
LAYERS_CSV = Path(__file__).with_name("sky130_layers.csv")
TEMPLATE_CSV = Path(__file__).with_name("sky130_fd_sc_hd_template.csv")

# Table columns; in an enclosure row the enclosed layer comes first
RULE_COLUMNS = ("name", "layers", "kind", "value_um", "section")
LAYER_COLUMNS = ("name", "purpose", "gds_layer", "gds_datatype", "section")

KINDS = frozenset(
    {"width", "position", "spacing", "enclosure", "extension", "area", "size", "overlap"}
)
# Kinds for which a value of zero is meaningful (e.g. ct.4: li1 covers mcon).
ZERO_ALLOWED = frozenset({"enclosure", "extension", "overlap"})

GRID_UM = 0.005  # SKY130 manufacturing grid (x.1b)


class RuleError(Exception):
    """A rule or layer table is unreadable, malformed, or lacks an entry."""


@dataclass(frozen=True)
class Rule:
    name: str
    layers: tuple[str, ...]
    kind: str
    value_um: float
    section: str
    line: int


@dataclass(frozen=True)
class Layer:
    name: str
    purpose: str
    gds_layer: int
    gds_datatype: int
    section: str
    line: int


class Rules:
    """Design rules read from one table; look them up by name."""

    def __init__(self, path: Path, rules: dict[str, Rule]):
        self.path = path
        self._rules = rules

    def value(self, name: str) -> float:
        """The rule's value in um (um2 for an area rule)."""
        return self.rule(name).value_um

    def rule(self, name: str) -> Rule:
        try:
            return self._rules[name]
        except KeyError:
            raise RuleError(
                f"rule {name!r} is not in the rule table {self.path}"
            ) from None

    def names(self) -> list[str]:
        """Rule names in table order."""
        return list(self._rules)

    def __contains__(self, name: object) -> bool:
        return name in self._rules

    def __len__(self) -> int:
        return len(self._rules)


class Layers:
    """GDS layer numbers read from one table."""

    def __init__(self, path: Path, layers: dict[tuple[str, str], Layer]):
        self.path = path
        self._layers = layers

    def layer(self, name: str, purpose: str = "drawing") -> tuple[int, int]:
        """``(gds_layer, gds_datatype)`` of ``name``/``purpose``."""
        try:
            entry = self._layers[(name, purpose)]
        except KeyError:
            raise RuleError(
                f"layer {name!r} purpose {purpose!r} is not in the layer "
                f"table {self.path}"
            ) from None
        return entry.gds_layer, entry.gds_datatype

    def entries(self) -> list[Layer]:
        return list(self._layers.values())

    def __contains__(self, key: object) -> bool:
        return key in self._layers

    def __len__(self) -> int:
        return len(self._layers)


def snap_up(x: float, grid: float = GRID_UM) -> float:
    """Round ``x`` (um) up to the next multiple of ``grid`` (um).

    A value already on the grid (within float noise) is returned unchanged,
    so ``snap_up(0.17) == 0.17`` and ``snap_up(0.171) == 0.175``.
    """
    if not (grid > 0 and math.isfinite(grid)):
        raise ValueError(f"grid must be a positive number, got {grid!r}")
    if not math.isfinite(x):
        raise ValueError(f"cannot snap {x!r} to the grid")
    steps = x / grid
    nearest = round(steps)
    if abs(steps - nearest) <= 1e-9 * max(1.0, abs(steps)):
        steps = nearest
    else:
        steps = math.ceil(steps)
    return round(steps * grid, 9)


# --------------------------------------------------------------------------
# reading


def _rows(path: Path, columns: tuple[str, ...], what: str):
    """Yield (line number, {column: stripped text}) for each data row."""
    try:
        handle = open(path, newline="", encoding="utf-8-sig")
    except FileNotFoundError:
        raise RuleError(f"{what} table {path} does not exist") from None
    except OSError as exc:
        raise RuleError(f"{what} table {path} cannot be read: {exc}") from None
    with handle:
        reader = csv.reader(handle, strict=True)
        try:
            header = next(reader, None)
            if header is None:
                raise RuleError(f"{path}, line 1: empty file, no header")
            header = [h.strip() for h in header]
            for col in set(header):
                if header.count(col) > 1:
                    raise RuleError(
                        f"{path}, line 1, column {col!r}: column appears twice"
                        " in the header"
                    )
            missing = [c for c in columns if c not in header]
            if missing:
                raise RuleError(
                    f"{path}, line 1: header lacks column(s) "
                    + ", ".join(repr(c) for c in missing)
                    + f"; expected {','.join(columns)}"
                )
            index = {c: header.index(c) for c in columns}
            for fields in reader:
                line = reader.line_num
                if not fields or all(not f.strip() for f in fields):
                    raise RuleError(f"{path}, line {line}: empty row")
                if len(fields) != len(header):
                    raise RuleError(
                        f"{path}, line {line}: {len(fields)} fields, the header"
                        f" has {len(header)}"
                    )
                row = {c: fields[i].strip() for c, i in index.items()}
                for c in columns:
                    if not row[c]:
                        raise RuleError(
                            f"{path}, line {line}, column {c!r}: empty value"
                        )
                yield line, row
        except csv.Error as exc:
            raise RuleError(
                f"{path}, line {reader.line_num}: malformed CSV: {exc}"
            ) from None
        except UnicodeDecodeError as exc:
            raise RuleError(f"{path}: not UTF-8 text: {exc}") from None


def _number(path: Path, line: int, column: str, text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise RuleError(
            f"{path}, line {line}, column {column!r}: {text!r} is not a number"
        ) from None
    if not math.isfinite(value):
        raise RuleError(
            f"{path}, line {line}, column {column!r}: {text!r} is not finite"
        )
    if value < 0:
        raise RuleError(
            f"{path}, line {line}, column {column!r}: {text!r} is negative"
        )
    return value


def _integer(path: Path, line: int, column: str, text: str) -> int:
    try:
        value = int(text)
    except ValueError:
        raise RuleError(
            f"{path}, line {line}, column {column!r}: {text!r} is not an"
            " integer"
        ) from None
    if value < 0:
        raise RuleError(
            f"{path}, line {line}, column {column!r}: {text!r} is negative"
        )
    if value > 65535:
        raise RuleError(
            f"{path}, line {line}, column {column!r}: {text!r} is outside"
            " 0..65535"
        )
    return value


def load_rules(path: str | Path | None = None) -> Rules:
    """Read a rule table (default: the packaged ``sky130_rules.csv``)."""
    path = Path(path) if path is not None else RULES_CSV
    rules: dict[str, Rule] = {}
    for line, row in _rows(path, RULE_COLUMNS, "rule"):
        name, kind = row["name"], row["kind"]
        if kind not in KINDS:
            raise RuleError(
                f"{path}, line {line}, column 'kind': unknown kind {kind!r};"
                f" expected one of {', '.join(sorted(KINDS))}"
            )
        value = _number(path, line, "value_um", row["value_um"])
        if value == 0 and kind not in ZERO_ALLOWED:
            raise RuleError(
                f"{path}, line {line}, column 'value_um': a {kind} rule cannot"
                " be 0"
            )
        if name in rules:
            raise RuleError(
                f"{path}, line {line}, column 'name': rule {name!r} is"
                f" duplicated (first on line {rules[name].line})"
            )
        rules[name] = Rule(
            name, tuple(row["layers"].split()), kind, value, row["section"], line
        )
    if not rules:
        raise RuleError(f"{path}: rule table has no rules")
    return Rules(path, rules)


def load_template(path=None):
    """Read the row-cell template (default: the packaged sky130_fd_sc_hd table)."""
    return load_rules(TEMPLATE_CSV if path is None else path)


def load_layers(path: str | Path | None = None) -> Layers:
    """Read a layer table (default: the packaged ``sky130_layers.csv``)."""
    path = Path(path) if path is not None else LAYERS_CSV
    layers: dict[tuple[str, str], Layer] = {}
    for line, row in _rows(path, LAYER_COLUMNS, "layer"):
        key = (row["name"], row["purpose"])
        gds_layer = _integer(path, line, "gds_layer", row["gds_layer"])
        gds_datatype = _integer(path, line, "gds_datatype", row["gds_datatype"])
        if key in layers:
            raise RuleError(
                f"{path}, line {line}, column 'name': layer {key[0]!r} purpose"
                f" {key[1]!r} is duplicated (first on line {layers[key].line})"
            )
        layers[key] = Layer(*key, gds_layer, gds_datatype, row["section"], line)
    if not layers:
        raise RuleError(f"{path}: layer table has no layers")
    return Layers(path, layers)
