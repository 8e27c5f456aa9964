# ---------------------------------------------------------------------------
# __init__.py   Nyara SKY130 layout primitives
# ---------------------------------------------------------------------------

from nyara.cell import Cell, Port
from nyara.geometry import Rect

__all__ = ["Cell", "Port", "Rect"]
