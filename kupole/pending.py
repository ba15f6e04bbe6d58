"""The pending list, signoff/pending: one row a line, a key, spaces, then the reason.

An own check judges its items against the rows under its prefix: a failing item passes CI only
when its row stands and states the reason it fails for, and a row whose item passes, or that names
no item, is itself a failure.
"""

from dataclasses import dataclass
from pathlib import Path

from kupole.spice import ROOT

PENDING = ROOT / "signoff" / "pending"


class PendingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Miss:
    """A failure that a row may excuse: `text` is what was measured, and `reason` the words its row
    must hold. A failure given as plain text is of a kind that no row excuses."""

    text: str
    reason: str

    def __str__(self):
        return self.text


def rows(path=PENDING):
    path = Path(path)
    if not path.exists():
        raise PendingError(f"missing pending list {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip() or ":" not in key:
            raise PendingError(f"{path}:{number}: expected a KEY:ITEM and its reason: {line}")
        if key in found:
            raise PendingError(f"{path}:{number}: {key} stands twice")
        found[key] = reason.strip()
    return found


def judge(prefix, items, failures, path=PENDING, gates=(), figures=None):
    """(status, lines): each item passed, a listed miss or failed; 0 only if nothing failed.

    A failure is excused only when it is a Miss and the item's row states its reason; a listed item
    that fails for another reason fails. A gate's item never stands on the list: it fails when it
    misses, and its row fails. `figures` gives the measured figures of a passing item, printed beside it.
    """
    figures = figures or {}
    listed = {key[len(prefix):]: reason for key, reason in rows(path).items() if key.startswith(prefix)}
    lines, status = [], 0
    for item in items:
        failure = failures.get(item)
        if item in gates and item in listed:
            lines.append(f"FAIL {item}: a gate, yet {prefix}{item} stands on the pending list")
            status = 1
        elif failure is not None and item in listed:
            if isinstance(failure, Miss) and failure.reason in listed[item]:
                lines.append(f"listed miss {item}: {failure}")
            else:
                lines.append(f"FAIL {item}: {failure}; {prefix}{item} stands on the pending list for "
                             "another reason")
                status = 1
        elif failure is not None:
            lines.append(f"FAIL {item}: {failure}")
            status = 1
        elif item in listed:
            lines.append(f"FAIL {item}: passes, but {prefix}{item} stands on the pending list")
            status = 1
        else:
            lines.append(f"pass {item}: {figures[item]}" if item in figures else f"pass {item}")
    for item in sorted(set(listed) - set(items)):
        lines.append(f"FAIL {prefix}{item} stands on the pending list but names no item")
        status = 1
    return status, lines
