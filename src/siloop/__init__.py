"""siloop: an upset-tolerant standard-cell library for IHP SG13G2 and the tool that builds it."""

__version__ = "0.1.0"
