# ---------------------------------------------------------------------------
# __init__.py  Liberty output of the characterised cells
# ---------------------------------------------------------------------------

from egret.liberty.writer import library_name, read_tables, write_from_file, write_liberty

__all__ = ["library_name", "read_tables", "write_from_file", "write_liberty"]
