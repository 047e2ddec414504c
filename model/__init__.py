"""Phase-domain model of the sub-sampling loop."""

from model.params import LoopParams, from_blocks, nominal

__all__ = ["LoopParams", "from_blocks", "nominal"]
