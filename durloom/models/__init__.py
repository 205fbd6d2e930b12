"""Repairs of the kit's model text."""

from durloom.models.bodies import (BODY_ELEMENT, BODY_KIT, BODY_REPAIR_FILE, ISO_PW, KIT_RESISTOR_FILE, NOISY,
                                   REPAIRED_BODIES, RESBODY_KIT, XHIGH_PO, BodyCut, BodyRepairError, body_repair,
                                   body_section, cut_body, kit_resistor_file, repaired_lines, tc_factor)
from durloom.models.cut import DiodeRepairError, ModelRepairError
from durloom.models.deck import (KIT_LIBRARY_LINE, KIT_MODEL_LINE, KIT_RESISTOR_LINE, check_position, check_redefined,
                                 kit_resistor_lines, leave_out_kit_resistors, repair_include)
from durloom.models.diodes import (KIT_DIODE_FILE, REPAIR_FILE, REPAIRED_SUBCKTS, RS_KIT, RS_REPAIRED, DiodeCut,
                                   check_repair_taken, cut_subckt, diode_rs_repair, diode_section, kit_diode_file)
from durloom.models.repairs import (ALL_REPAIRED_SUBCKTS, MODEL_REPAIRS_FILE, NEEDS_REPAIR, check_repairs_taken,
                                    model_lines, model_repairs)

__all__ = [
    # errors
    "ModelRepairError", "DiodeRepairError", "BodyRepairError",
    # the diode rs repair
    "KIT_DIODE_FILE", "REPAIRED_SUBCKTS", "RS_KIT", "RS_REPAIRED", "REPAIR_FILE",
    "DiodeCut", "kit_diode_file", "cut_subckt", "diode_section", "diode_rs_repair", "check_repair_taken",
    # the resistor body repair
    "KIT_RESISTOR_FILE", "XHIGH_PO", "ISO_PW", "REPAIRED_BODIES", "BODY_KIT", "BODY_ELEMENT", "RESBODY_KIT",
    "NOISY", "BODY_REPAIR_FILE", "BodyCut", "kit_resistor_file", "tc_factor", "cut_body", "repaired_lines",
    "body_section", "body_repair",
    # every repair, the kit's models beside it, the devices that need it
    "MODEL_REPAIRS_FILE", "ALL_REPAIRED_SUBCKTS", "NEEDS_REPAIR", "model_repairs", "model_lines",
    "check_repairs_taken",
    # decks
    "KIT_MODEL_LINE", "KIT_RESISTOR_LINE", "KIT_LIBRARY_LINE", "repair_include", "kit_resistor_lines",
    "leave_out_kit_resistors", "check_position", "check_redefined",
]
