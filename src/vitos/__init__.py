"""SKY130 layout primitives and the offset-cancelled pixel comparator."""

__version__ = "0.1.0"
