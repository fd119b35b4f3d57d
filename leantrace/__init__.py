"""lean-trace: alpha-power device fits, ring and wire models for sky130."""

__version__ = "0.1.0"
