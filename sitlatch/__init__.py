"""sitlatch: sizes, draws and verifies comparators on SKY130 (sky130A under $PDK_ROOT)."""

__version__ = "0.1.0"


class SitlatchError(Exception):
    """A one-line error naming the file or step and the cause; the CLI exits non-zero on it."""
