"""Marked blocks of generated text inside a document."""
import re
import sys


def read_marked(path, begin, end, program):
    """Read a document and stop unless it holds both markers."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        sys.exit(f"{program}: cannot read {path}: {error.strerror}")
    if begin not in text or end not in text:
        sys.exit(f"{program}: {path} has no {begin!r} and {end!r} markers")
    return text


def write_marked(path, text, begin, end, body):
    """Replace what lies between the markers, the markers kept."""
    block = f"{begin}\n{body}\n{end}"
    text = re.sub(re.escape(begin) + ".*?" + re.escape(end), lambda _: block, text, flags=re.S)
    with open(path, "w") as handle:
        handle.write(text)
