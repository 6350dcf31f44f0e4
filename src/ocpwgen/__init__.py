"""ocpwgen: capacitance-to-pulse-width front ends on IHP SG13G2 (reference 000)."""
from .spec import Interface, Variant, VARIANTS, SpecError, load_variant
from .analysis import DesignError

__all__ = ["Interface", "Variant", "VARIANTS", "SpecError", "DesignError", "load_variant"]
