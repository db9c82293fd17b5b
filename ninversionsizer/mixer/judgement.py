"""Judged figures of our own checks and their report tables."""

import math
from dataclasses import dataclass, field

from .bench_runs import CheckError


# judgements
def finite(*values):
    return all(isinstance(value, (int, float)) and math.isfinite(value) for value in values)


def share_error(value, reference):
    """Error of value against reference as a share of the reference, NaN when undefined."""
    if not finite(value, reference) or reference == 0:
        return math.nan
    return value / reference - 1


def within_share(value, reference, share):
    error = share_error(value, reference)
    return math.isfinite(error) and abs(error) <= share


def within(value, reference, limit):
    return finite(value, reference) and abs(value - reference) <= limit


def worst(differences):
    """Key and value of the largest difference by magnitude; a value that is not finite wins."""
    if not differences:
        raise CheckError("no differences to judge")
    for key, value in differences.items():
        if not finite(value):
            return key, value
    key = max(differences, key=lambda name: abs(differences[name]))
    return key, differences[key]


def interval_within(low, high, measured, share):
    """A measurement against a prediction that a bound turns into an interval."""
    return finite(low, high, measured) and low * (1 - share) <= measured <= high * (1 + share)


# evaluation helpers
@dataclass
class Judged:
    check: str
    figure: str
    value: str
    reference: str
    limit: str
    passed: bool


@dataclass
class Section:
    title: str
    body: list = field(default_factory=list)
    judged: list = field(default_factory=list)


def failed(check, error):
    return Judged(check, "run or read", "error", "-", "-", False), f"{error}"


def relation(error):
    if not math.isfinite(error):
        return "not comparable with"
    return f"{100 * abs(error):.1f} % {'above' if error >= 0 else 'below'}"


def percent(error):
    return f"{100 * error:+.1f} %" if math.isfinite(error) else "-"


# report
def markdown_table(rows):
    lines = ["| " + " | ".join(rows[0]) + " |", "|" + "|".join("---" for _ in rows[0]) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows[1:]]
    return "\n".join(lines)


def section_lines(sections):
    """Each section under its heading, text as paragraphs and row lists as tables."""
    lines = []
    for section in sections:
        lines += [f"## {section.title}", ""]
        for part in section.body:
            lines += [part if isinstance(part, str) else markdown_table(part), ""]
    return lines


def summary_rows(sections):
    rows = [("check", "figure", "value", "reference", "limit", "result")]
    for section in sections:
        for judged in section.judged:
            rows.append((judged.check, judged.figure, judged.value, judged.reference,
                         judged.limit, "pass" if judged.passed else "miss"))
    return rows


def console_table(rows):
    widths = [max(len(str(row[column])) for row in rows) for column in range(len(rows[0]))]
    return "\n".join("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
                     for row in rows)
