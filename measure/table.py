"""Join the per-bench tables that signoff sim leaves into one."""

import sys


def join(paths):
    header = None
    rows = []
    for path in paths:
        try:
            with open(path) as handle:
                lines = [line.rstrip("\n") for line in handle if line.startswith("|")]
        except OSError as error:
            raise SystemExit(f"table: {error}")
        if len(lines) < 2:
            raise SystemExit(f"table: {path} holds no table")
        if header is None:
            header = lines[:2]
        elif lines[:2] != header:
            raise SystemExit(f"table: {path} has other columns")
        rows.extend(lines[2:])
    return header + rows


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: python3 -m measure.table TABLE.md ...")
    print("\n".join(join(sys.argv[1:])))
