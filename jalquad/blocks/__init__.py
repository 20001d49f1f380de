from .bias import BiasTree
from .multiplier import Multiplier4Q
from .squaring import SquaringLoop

__all__ = ["BiasTree", "Multiplier4Q", "SquaringLoop"]
