# ---------------------------------------------------------------------------
# rst.py  reStructuredText pieces of the reports
# ---------------------------------------------------------------------------

import textwrap


def paragraph(text, width=79):
    return textwrap.wrap(text, width=width, break_long_words=False, break_on_hyphens=False) + [""]


def list_table(caption, header, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]
