from .squaring import SquaringLoop

__all__ = ["SquaringLoop"]
