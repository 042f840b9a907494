"""Markdown records made of titled sections, one for each run of a sweep."""

import os
import re
import subprocess


def write_section(path, header, title, lines):
    """Replace the section of this title, or append it, and keep every other section."""
    sections = []
    if os.path.exists(path):
        with open(path) as handle:
            parts = re.split(r"(?m)^(?=## )", handle.read())
        sections = [part.rstrip("\n").split("\n") for part in parts[1:]]
    sections = [s for s in sections if s[0] != f"## {title}"] + [list(lines)]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(header.rstrip("\n") + "\n\n")
        handle.write("\n".join("\n".join(s).rstrip("\n") + "\n" for s in sections))


def commit(root):
    """The checked-out commit, marked when the circuits, benches or layout differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        return "no commit"
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "ip", "benches", "layout"],
                           cwd=root, capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")
