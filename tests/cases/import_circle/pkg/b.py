"""Import-circle case: b imports a."""
from .a import x
