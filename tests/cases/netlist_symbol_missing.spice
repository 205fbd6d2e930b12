** A netlist as xschem writes it when the kit's symbols are not found (PDK_ROOT pointing nowhere);
** written here from the shape of such a run.
.subckt prim_res_array_2x4

*  p1 -  iopin  IS MISSING !!!!
*  RA1 -  res_xhigh_po_1p41  IS MISSING !!!!
.ends
