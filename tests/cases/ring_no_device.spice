** A ring cell with no device, which the sign-off's LVS refuses (test case)
.subckt prim_guard_ring_p_5x5 b
.ends
