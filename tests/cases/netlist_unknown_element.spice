** A netlist with an element letter the reader does not know (test case)
.subckt cell_a p n vss
QX1 n p vss npn
.ends
