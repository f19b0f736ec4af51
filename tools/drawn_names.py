import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import drawn_cells, drawn_text  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 tools/drawn_names.py INPUT.inc OUTPUT.inc")
    source, output = sys.argv[1], sys.argv[2]
    drawn = drawn_cells()
    with open(source) as handle:
        text = handle.read()
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    with open(output, "w") as handle:
        handle.write(f"* written by tools/drawn_names.py from {source} for the drawn cells: {', '.join(sorted(drawn)) or 'none'}\n")
        handle.write(drawn_text(text, drawn))


if __name__ == "__main__":
    main()
