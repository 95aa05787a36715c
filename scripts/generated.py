# =============================================================================
# generated.py    write generated files, or check the committed ones
# =============================================================================
"""Shared by the project's generators: SPICE line wrapping, and writing each
file, or with check comparing the committed file with fresh output and naming
every one that differs."""

import sys
from pathlib import Path


def wrap(head, words, width=78):
    """A SPICE line broken into + continuation lines of at most width characters."""
    lines, line = [], head
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def write_or_check(files, check, tool):
    """files maps a path to its text. Returns 0, or 1 if check finds a stale file."""
    stale = []
    for path, text in files.items():
        path = Path(path)
        if check:
            if not path.exists() or path.read_text() != text:
                stale.append(str(path))
        else:
            path.write_text(text)
    if stale:
        print(f"{tool}: out of date: " + ", ".join(stale), file=sys.stderr)
        return 1
    return 0
