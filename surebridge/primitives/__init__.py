"""Primitive generators"""

from .base import ParameterError, Primitive, Device  # noqa: F401
