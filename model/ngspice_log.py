"""Checks of an ngspice log"""
import re

# Messages of a run that stopped short of what its deck asked
ABORT_PATTERNS = [
    r"simulation\(s\) aborted",
    r"[Tt]imestep too small",
    r"doAnalyses",
    r"^\s*Error",
    r"[Ff]atal",
    r"no such vector",
]

# Messages of a stepping or a transient start that found the operating point
FINISHED = r"(gmin|source) stepping completed|transient op finished successfully"


def line_at(text, match):
    """The whole line of a match, stripped."""
    return text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())].strip()


def abort_line(text, patterns=ABORT_PATTERNS):
    """The first line that matches one of the patterns, in the patterns' order, or None."""
    for pattern in patterns:
        match = re.search(pattern, text, re.MULTILINE)
        if match:
            return line_at(text, match)
    return None


def lost_operating_point(text):
    """The line of a singular matrix after which no stepping or transient start finished, or None.

    ngspice prints a singular matrix while gmin or source stepping searches for the operating point, and a stepping
    or the transient start may still find it afterwards."""
    for match in re.finditer(r"singular matrix", text, re.IGNORECASE):
        if not re.search(FINISHED, text[match.end():], re.IGNORECASE):
            return line_at(text, match)
    return None
