"""Repairs of the kit's model text that the project's decks load before the kit's models.

Two repairs, each generated at run time from the kit's own file under $PDK_ROOT and never
committed, each changing only named tokens of text cut strictly out of that file:

- the diode rs repair (durloom.models.diodes): pw2dn's and pd2nw's `rs = {900*1e-12}`, which
  ngspice 45 divides by an area in µm² and so breaks Kirchhoff's current law, set to 0
  (models_diodes.spice; `diode_rs_repair`, `diode_rs_repair.spice`). It redefines the two
  subcircuits: ngspice keeps the first definition, so it comes before the kit's models.
- the resistor body repair (durloom.models.bodies): xhigh_po's card TC, which ngspice 45 drops on
  its body `r = {expression of v()}`, written into that expression with temper about the card's
  tnom, and `noisy=1` on the bodies of xhigh_po and iso_pw, which ngspice otherwise reads as
  noiseless (models_resistors.spice; `body_repair`, `resistor_body_repair.spice`). It replaces
  the kit's whole models_resistors.spice: ngspice 45 cannot redefine a subcircuit that holds
  `.param` lines, so the deck must not load the kit's file as well.

`model_repairs` writes both into `model_repairs.spice`, the one file a deck includes before the
kit's models; the deck then loads the kit's section without models_resistors.spice (`model_lines`,
or the sign-off's header through `leave_out_kit_resistors`). `check_repairs_taken` checks a run
for all of it (ALL_REPAIRED_SUBCKTS), `check_repair_taken` for the diode repair alone.
A changed, missing or doubled kit text raises a ModelRepairError (DiodeRepairError is the same
class, the name the diode repair's callers use; BodyRepairError is the body repair's own).
The strict cut both share is durloom.models.cut; the deck side is durloom.models.deck.
"""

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
