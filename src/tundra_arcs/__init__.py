"""Standard-cell characterisation from transistor netlists, over temperature and supply."""

__version__ = "0.1.0"
