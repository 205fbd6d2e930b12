"""The project's own layout rules, run on the built GDS by make (durloom design note, section 6).

guard_ring: every device of a differential pair lies inside a closed tap ring of its kind
(`make check-rings`).
"""
