"""Import-circle case: a imports b."""
from . import b  # the circle: b imports a
