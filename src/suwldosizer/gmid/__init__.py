"""gm/ID tables of the kit's MOS devices and their lookup."""

from .sweep import Grid, build
from .table import Point, Table, TableError, load

__all__ = ["Grid", "Point", "Table", "TableError", "build", "load"]
