"""lean_bias: sizing tool for RF bias on the IHP SG13G2 kit."""

__version__ = "0.1.0"
