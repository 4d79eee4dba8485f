"""Geometry check of the mirror's GDS against its floorplan (doc/geometry.rst)."""

from scadiv.geometry.command import check, main
from scadiv.geometry.plan import Finding, Plan, classify, compare_centroids, compare_moments, moments
from scadiv.geometry.reading import Drawn, GeometryError, feed_points
from scadiv.geometry.returns import estimate_returns, return_error, sensitivity

__all__ = ["Drawn", "Finding", "GeometryError", "Plan", "check", "classify", "compare_centroids", "compare_moments",
           "estimate_returns", "feed_points", "main", "moments", "return_error", "sensitivity"]
