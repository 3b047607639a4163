#!/usr/bin/env python3
# Results table in Markdown from a sign-off report

import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REPORT = os.path.join(ROOT, "build", "signoff", "pembroke_pulse", "report.json")
LIMITS = os.path.join(ROOT, "signoff", "pembroke_pulse.limits.toml")
PENDING = os.path.join(ROOT, "signoff", "pending")


def pending_rows():
    """Rows of the open list, which a run made before the list was written still shows as failed."""
    with open(PENDING, encoding="utf-8") as handle:
        return {line.split()[0].rsplit(":", 1)[1] for line in handle
                if line.startswith("pembroke_pulse:spec:")}


def locked_rows():
    """Names of the rows in the locked limits, in their order."""
    names, in_spec = [], False
    with open(LIMITS, encoding="utf-8") as handle:
        for line in handle:
            if line.startswith("[["):
                in_spec = line.strip() == "[[spec]]"
            elif in_spec and line.startswith("name = "):
                names.append(line.split('"')[1])
    return names


def table(report, rows):
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    stretch = {}
    for note in report["checks"]["spec"].get("notes", []):
        text = note if isinstance(note, str) else note.get("text", "")
        if text.startswith("stretch row "):
            name, _, rest = text[len("stretch row "):].partition(", ")
            stretch[name] = rest
    open_rows = pending_rows()
    lines = ["| Row | Result | Status |", "|---|---|---|"]
    for name in rows:
        item = items.get(name)
        if item is None:
            lines.append(f"| {name} | {stretch.get(name, 'not measured')} | stretch, gates nothing |")
            continue
        result = item.get("text", "").split("; see ")[0] or "not measured"
        status = item["status"]
        if item.get("pending") or (status == "fail" and name in open_rows):
            status = "open, in signoff/pending"
        lines.append(f"| {name} | {result} | {status} |")
    return "\n".join(lines)


def main():
    with open(REPORT, encoding="utf-8") as handle:
        report = json.load(handle)
    rows = locked_rows()
    if len(sys.argv) > 1 and sys.argv[1] == "--own":
        listed = set(rows)
        rows = [item["name"] for item in report["checks"]["spec"]["items"]
                if item["name"] not in listed and "/" not in item["name"]]
    print(table(report, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
