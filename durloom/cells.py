"""Registry of cells."""

from __future__ import annotations

from .blocks.bridge import bridge_layout
from .blocks.bridge_rdac import bridge_rdac_layout
from .layout.testcells import (prim_diffpair_cc, prim_fet, prim_guard_ring, prim_mimcap_array,
                              prim_mimcap_unit, prim_mirror_cascode,
                              prim_chopper4,
                              prim_res_array, prim_res_array_rdac)

__all__ = ["GENERATORS"]

GENERATORS = {
    "prim_res_array_2x4": lambda cell, sub: prim_res_array(cell, sub, "ABBA"),
    "prim_res_array_2x8": lambda cell, sub: prim_res_array(cell, sub, "ABBAABBA"),
    "prim_res_array_rdac_4x4": lambda cell, sub: prim_res_array_rdac(cell, sub, "AABBCCEEEECCBBAA"),
    "prim_fet_n_w4_l0p5_nf2": lambda cell, sub: prim_fet(cell, sub, gate="top", drain="top",
                                                         source="bottom", dummies=0),
    "prim_fet_p_lvt_w16_l1_nf4": lambda cell, sub: prim_fet(cell, sub, gate="bottom", drain="top",
                                                            source="bottom", dummies=1),
    "prim_guard_ring_p_5x5": lambda cell, sub: prim_guard_ring(cell, sub, "ptap", (5.0, 5.0),
                                                               width=0.3, pitch=0.5),
    "prim_guard_ring_n_12x8": lambda cell, sub: prim_guard_ring(cell, sub, "ntap", (12.0, 8.0),
                                                                width=0.5, pitch=0.6),
    "prim_diffpair_cc_n_w8_l1": lambda cell, sub: prim_diffpair_cc(cell, sub, "ABBA"),
    "prim_diffpair_cc_p_lvt_2d_w8_l0p5": lambda cell, sub: prim_diffpair_cc(cell, sub, "ABBA/BAAB"),
    "prim_mirror_cascode_n_1x1": prim_mirror_cascode,
    "prim_mirror_cascode_n_1x4": prim_mirror_cascode,
    "prim_mimcap_array_2x2": lambda cell, sub: prim_mimcap_array(cell, sub, "AB/BA"),
    "prim_mimcap_array_4x4": lambda cell, sub: prim_mimcap_array(cell, sub, "ABBA/BAAB/BAAB/ABBA"),
    "prim_mimcap_unit_10x10": prim_mimcap_unit,
    "prim_chopper4_n_w1_l0p15": prim_chopper4,
    "prim_chopper4_n_lvt_w4_l0p15": prim_chopper4,
    "bridge": bridge_layout,
    "bridge_rdac": bridge_rdac_layout,
}
