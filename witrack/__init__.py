"""witrack: a SKY130 standard-cell retargeter (wt272 -> wt333)."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
"""Repository root: rule tables, templates and cell sources live beside the package."""


class WitrackError(Exception):
    """Bad input (a broken rule table or template, an unknown cell, a cell that breaks a rule) or
    a tool that failed: its message alone names the cause, file and line where known, so a
    command prints that one line and exits non-zero (witrack.cli) instead of a traceback."""
