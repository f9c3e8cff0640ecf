"""Copy signoff's results table into the README between its two markers."""

import argparse
import pathlib
import re

BEGIN = "<!-- results table: written by tools/readme_table.py from signoff's spec/table.md -->"
END = "<!-- end of results table -->"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=pathlib.Path, help="spec/table.md of a signoff run")
    parser.add_argument("--run", required=True, help="words that name the run, for the line above the table")
    parser.add_argument("--readme", type=pathlib.Path, default=pathlib.Path("README.md"))
    args = parser.parse_args()

    table = args.table.read_text().strip()
    if not table.startswith("| Row |"):
        raise SystemExit(f"{args.table}: not a signoff results table")
    text = args.readme.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.DOTALL)
    if not pattern.search(text):
        raise SystemExit(f"{args.readme}: markers not found")
    block = f"{BEGIN}\n{args.run}\n\n{table}\n{END}"
    args.readme.write_text(pattern.sub(lambda _: block, text))


if __name__ == "__main__":
    main()
