"""Layout primitives for the IHP SG13G2 3.3 V devices."""

from rotip.primitive import Primitive, Port

__all__ = ["Primitive", "Port"]
