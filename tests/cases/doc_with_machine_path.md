# A report case with a machine path (tests/test_docs.py must find line 3)

Models: `/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice`, and the kit as `$PDK_ROOT/sky130A`.
