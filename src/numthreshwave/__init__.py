"""numthreshwave: standard-cell characterisation with multiple-voltage-threshold driver tables."""

__version__ = "0.1.0"
