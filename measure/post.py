# ----------------------------------------------------------------------------------------------
# post.py: shared failure and report of the post scripts
# ----------------------------------------------------------------------------------------------
import argparse
import math
import os
import sys


class Fail(ValueError):
    """An input the script cannot measure."""


class Parser(argparse.ArgumentParser):
    """argparse with a one-line error and exit status 1."""

    def error(self, message):
        raise Fail(message)


def number(token):
    """The finite float a token spells, or None."""
    try:
        v = float(token)
    except ValueError:
        return None
    return v if math.isfinite(v) else None


def text_rows(path):
    """The non-blank lines of a text file as (line number, line, tokens, numbers or None)."""
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as e:
        raise Fail(f"cannot read {path}: {e.strerror}")
    out = []
    for n, line in enumerate(lines, 1):
        tokens = line.split()
        if tokens:
            out.append((n, line, tokens, [number(t) for t in tokens]))
    return out


def header_blocks(path, header, width):
    """Blocks of a wrdata file, each a list of rows; header(tokens) names a bad header."""
    blocks = []
    for n, line, tokens, values in text_rows(path):
        if all(v is None for v in values):
            bad = header(tokens)
            if bad:
                raise Fail(f"{path}:{n}: {bad}: {line.strip()[:60]}")
            blocks.append([])
            continue
        if not blocks:
            raise Fail(f"{path}:{n}: data before the first header")
        if None in values or len(values) != width:
            raise Fail(f"{path}:{n}: garbled row, need {width} finite numbers: {line.strip()[:60]}")
        blocks[-1].append(values)
    if not blocks:
        raise Fail(f"{path}: no header")
    return blocks


def report(script, measure):
    """Print measure()'s figures and return 0, or fail in one line and return 1."""
    try:
        figures = measure()
        for name, value in figures:
            if not math.isfinite(value):
                raise Fail(f"{name} is not a finite number")
    except Fail as e:
        print(f"{script}: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def folder_main(script, description, measure, argv=None):
    """Main of a post script that reads --dir or $SIGNOFF_DIR."""
    parser = Parser(description=description)
    parser.add_argument("--dir", help="folder of the bench's files (default: $SIGNOFF_DIR)")

    def run():
        args = parser.parse_args(argv)
        directory = args.dir or os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise Fail("SIGNOFF_DIR is not set and no --dir given")
        return measure(directory)

    return report(script, run)
