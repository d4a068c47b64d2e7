"""Measurements and simulation helpers of the liplcsynth PLL."""
