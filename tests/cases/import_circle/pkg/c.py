"""Import-circle case: c imports nothing of the package."""
import os
