"""The project's own layout rules."""
