"""Tables of the crossing runs for doc/crossings.rst, from the table.md that each signoff sim leaves."""

import sys
from pathlib import Path

BENCHES = ("pulse", "linearity", "leakage", "startup", "injection", "por")


def read_table(path):
    """Rows of one signoff table: the row's words, its worst value with unit, and its status."""
    rows = []
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] == "Row" or set(cells[0]) <= {"-"}:
            continue
        about, limit, worst, unit, _, _, _, status = cells
        rows.append((about, limit, f"{worst} {unit}", status))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def bench_table(folder, bench):
    corners = sorted(path.stem for path in (folder / bench).glob("*.md"))
    if not corners:
        raise ValueError(f"{folder / bench}: no runs")
    tables = {corner: read_table(folder / bench / f"{corner}.md") for corner in corners}
    columns = [(about, limit) for about, limit, _, _ in tables[corners[0]]]
    lines = [bench, "~" * len(bench), "", ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - Corner")
    lines += [f"     - {about} ({limit})" for about, limit in columns]
    for corner in corners:
        found = {about: (value, status) for about, _, value, status in tables[corner]}
        lines.append(f"   * - {corner}")
        for about, _ in columns:
            value, status = found.get(about, ("no value", "not measured"))
            mark = "" if status.startswith("met") else f", {status}"
            lines.append(f"     - {value}{mark}")
    return "\n".join(lines) + "\n"


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path("build/crossings")
    try:
        text = "\n".join(bench_table(folder, bench) for bench in BENCHES)
    except ValueError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    (folder / "tables.rst").write_text(text)
    print(f"crossings: tables in {folder / 'tables.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
