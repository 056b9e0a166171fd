from .margins import Butterfly, CurveError, Lobes, lobes, read_curves, read_snm, write_margin

__all__ = ["Butterfly", "CurveError", "Lobes", "lobes", "read_curves", "read_snm", "write_margin"]
