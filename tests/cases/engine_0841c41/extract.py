"""Cut the groups of some cells out of Liberty files into one, keeping the first file's header:
how the fixtures here were made (see README.md).

    python extract.py OUT.lib SOURCE.lib:CELL,CELL [SOURCE2.lib:CELL ...]
"""

import re
import sys


def groups(text: str) -> tuple[str, dict[str, str]]:
    """(header, {cell: its group}) of a Liberty text written by siloop's writer."""
    starts = [m.start() for m in re.finditer(r"^  cell \(", text, re.M)]
    ends = starts[1:] + [text.rstrip().rfind("}")]
    return text[:starts[0]], {re.match(r"  cell \((\w+)\)", text[a:b]).group(1): text[a:b]
                              for a, b in zip(starts, ends)}


if __name__ == "__main__":
    out, *specs = sys.argv[1:]
    head, picked = None, []
    for spec in specs:
        src, names = spec.rsplit(":", 1)
        with open(src) as f:
            h, g = groups(f.read())
        head = head or h
        for n in names.split(","):
            if n not in g:
                sys.exit(f"extract: {n} not in {src}")
            picked.append(g[n])
    with open(out, "w") as f:
        f.write(head + "".join(picked) + "}\n")
