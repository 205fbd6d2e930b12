# MIM array: capacitance against the card

Written by `durloom.bench.mimcap_report` from `make mimcap-report` at commit 41de0e6, 2026-12-21.
You reproduce every figure here with `make mimcap-report`, which runs the sign-off's `mimcap` and
`mimcap_unit` benches at every corner (`signoff sim`), draws and extracts the probes of
`durloom.bench.mimcap_probe`, and writes this file again.

`prim_mimcap_array_4x4` holds capacitors A and B, each of 8 cap_mim_m3_1 units of 10 × 10 µm, placed
ABBA/BAAB/BAAB/ABBA inside a ring of dummy units. `prim_mimcap_unit_10x10` is one bare unit of the
same size, the generator's unit with its met4 over the top plate and no wiring. The sign-off
extracts both (Magic, coupling capacitance, no wire resistance), and each bench takes the
capacitance between two terminals from an AC run at 1 MHz.

## Capacitance at every corner

The hand figure is units · (ca · (w + dw)(l + dw) + c_unit). ca and dw are the card's, from the
corner's cap section (tt nom, ss high, ff low). c_unit is the capacitance that the extraction adds
between the plates of the bare unit, read from its extracted netlist in the same run. Each capacitor
must lie within 5 % of its hand figure.

| corner | cap | card (pF) | c_unit (fF) | hand C (pF) | C_A (pF) | C_B (pF) | A off hand | B off hand | within 5 % |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | nom | 1.6484 | 9.487 | 1.7243 | 1.7471 | 1.7477 | +1.33 % | +1.36 % | yes |
| tt_m55 | nom | 1.6484 | 9.487 | 1.7243 | 1.7471 | 1.7477 | +1.33 % | +1.36 % | yes |
| tt_125 | nom | 1.6484 | 9.487 | 1.7243 | 1.7471 | 1.7477 | +1.33 % | +1.36 % | yes |
| ss_m55 | high | 1.8725 | 9.487 | 1.9484 | 1.9712 | 1.9719 | +1.17 % | +1.21 % | yes |
| ss_27 | high | 1.8725 | 9.487 | 1.9484 | 1.9712 | 1.9719 | +1.17 % | +1.21 % | yes |
| ss_125 | high | 1.8725 | 9.487 | 1.9484 | 1.9712 | 1.9719 | +1.17 % | +1.21 % | yes |
| ff_m55 | low | 1.4397 | 9.487 | 1.5156 | 1.5385 | 1.5391 | +1.51 % | +1.55 % | yes |
| ff_27 | low | 1.4397 | 9.487 | 1.5156 | 1.5385 | 1.5391 | +1.51 % | +1.55 % | yes |
| ff_125 | low | 1.4397 | 9.487 | 1.5156 | 1.5385 | 1.5391 | +1.51 % | +1.55 % | yes |
| tt_27_1v6 | nom | 1.6484 | 9.487 | 1.7243 | 1.7471 | 1.7477 | +1.33 % | +1.36 % | yes |

Both capacitors hold within 5 % of the hand figure at every corner. What remains over the hand
figure, 22.9 fF for A at tt_27, is the array's own wiring between A's plates (met5 stubs and met4
tracks over the bottom plates).

## The extraction's double count

The bare unit's extracted netlist holds the device and, between the same two plates, 9.49 fF of wire
capacitance. Magic's technology file for the kit puts the MIM layers out of its plane order (its own
note says so), so its met4-to-met3 overlap rule applies under the capacitor, where the top plate
shields met3 in silicon. The card's area term already holds the capacitance between the plates, so
this part is counted twice. The probes below redraw the bare unit and extract it as the sign-off
does.

| probe | between the plates (fF) |
|---|---|
| the bare unit as drawn, met4 over the top plate | 9.487 |
| met4 over the top plate erased, the full capacitor contact kept | 9.550 |
| met4 over the top plate erased, the contact cut to a 0.6 µm square | 0.240 |

Magic reads the capacitor contact as met4 too, so the coupling stays when only the met4 is erased
and shrinks with the contact. Magic's own erase of met4 turns the contact into bare MIM, which then
has no connection, and the sign-off's extraction refuses such a cell. The bare unit's bench agrees
with its card term plus c_unit:

| cap | card, one unit (fF) | c_unit (fF) | sum (fF) | bench (fF) | c_unit of card |
|---|---|---|---|---|---|
| nom | 206.045 | 9.487 | 215.532 | 215.532 | 4.60 % |
| high | 234.061 | 9.487 | 243.548 | 243.548 | 4.05 % |
| low | 179.963 | 9.487 | 189.451 | 189.451 | 5.27 % |

Every bench on an extracted Cint of such units therefore reads Cint 4.6 % high at tt_27, and the UGF
that the `loop` bench reads (gm / 2π Cint) is low by 4.4 %, which is pessimistic. Should a row of
the specification fail by this double count alone, its row in signoff/pending starts its reason with
'tool:' and gives the figure without the double count. The design is not changed to hide it.

## Parasitics at tt_27

| figure | value | fraction of that capacitor |
|---|---|---|
| bottom plate A to vss | 36.1 fF | 2.07 % |
| bottom plate B to vss | 41.3 fF | 2.36 % |
| top plate A to vss | 16.3 fF | 0.93 % |
| top plate B to vss | 13.9 fF | 0.80 % |
| A (both plates) to B (both plates) | 107.3 fF | 6.14 % of C_A |
| C_A − C_B | -0.64 fF | -0.037 % |
