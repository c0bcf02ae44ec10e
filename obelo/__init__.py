"""SG13G2 layout primitives in which every transistor body is a net."""

from .kit import Kit, KitError, load_kit
from .shapes import Primitive, Terminal

__all__ = ["Kit", "KitError", "load_kit", "Primitive", "Terminal"]
