# The project's review table

One row for each finding of the design review of the plan (DR1 to DR10, held on 2026-12-20 before
any work was filed), naming the test or run that shows it, or "not built yet" and the part of the
plan that will build it. The second review's four cases are in `doc/design_review.rst`.

| id | finding (short) | shown by | state |
|---|---|---|---|
| DR1 | xhigh_po and iso_pw bodies have no thermal noise in ngspice (B-sources); xhigh_po has no TC | Resistor study, screens (a) and (b) (`reports/resistor_study.md`, run named there): xhigh_po 0.055 to 0.068 and iso_pw 0.001 of √(4kT/R) at 1 kHz, 27 °C, tt; xhigh_po's simulated TC1 −0.002e-3 /K against its card's −2.471e-3 /K. Tests: `tests/test_tempco.py` (screens on fixed sweeps and one kit deck). | screen built. The noise bench's 4kT/R conversion is not built yet (plan, section 14, item 5: the `noise` bench). |
| DR2 | a probe between the OTA's output and Cint sees no DC gain | not built yet | the `loop` bench and the `ota`/`cint` cells (plan, section 14, item 4). The second review's case 3 adds that the OTA's output drives Cint directly, bypassing Rcom (`signoff/pending`, durloom:bench:loop). |
| DR3 | no DC path around Cint and no reset; benches rail | The `bridge` cell has `sump` and `sumn` as ports, labelled in its top cell; LVS of `bridge` passes in `signoff run signoff/frontend.toml` (ports vdd vss sump sumn). `tests/test_bridge_extracted.py` holds the summing nodes at VDD/2 on the extracted bridge and reads their currents (tt, 27 °C, 1.8 V): they agree with the schematic's netlist and with the study's unit values by hand. | ports built; `reset`, the bench DC paths and the swing checks are not built yet (plan, section 14, items 4 and 5). |
| DR4 | the PMOS pair fits only as pfet_01v8_lvt; ss −55 °C at 1.6 V not among the corners | not built yet | gm/ID sizing report and the stretch rows (plan, section 14, items 3 and 5). |
| DR5 | vcm must not hold the summing nodes | The `bridge` cell has no `vcm` port (xschem/bridge.sch, LVS in the sign-off run). | the frontend schematic and the `idd` bench are not built yet (plan, section 14, item 5). |
| DR6 | a planted fault judged on the unpatched build | `signoff run signoff/frontend.toml`, check faults: `bridge_unit_shorted` (build `make -B build/gds/bridge.gds`) fails lvs:bridge; `poly_spacing_cut` (build remakes the poly array and the bridge) fails drc:prim_res_array_2x4. Both are caught in the runs named in `reports/timing.md`. | held for both faults built so far. |
| DR7 | a quarter input-pair W may not pull UGF below 8 MHz | not built yet | sizing report's prediction and the fault input_pair_quarter_w (plan, section 14, items 3 and 4). |
| DR8 | the CI budget on 2 cores | `reports/timing.md`: one whole `signoff run` with `-j 2` and one with all 8 cores, and one whole `.ci/run` on a clean clone. | timed; the budget is mended there with measured figures. |
| DR9 | CACE's ss and ff sections carry nominal passives | not built yet | the datasheet issue (plan, section 14, item 7). |
| DR10 | "iso_pw's supply current misreads" was marked not reproduced | **Reproduced.** The resistor study's screen (d) reads each candidate's current at the supply, at a sense resistor and at a terminal held at 0 V: with the kit's card as it is, iso_pw and generic_pd miss Kirchhoff's current law by microamperes at any terminal away from 0 V (`reports/resistor_study.md`). The review's probe compared the supply with a sense resistor in the same branch, which always agree. The cause is the kit's pw2dn and pd2nw diode cards (rs = 900e-12, which ngspice 45 divides by the unscaled area); the project's simulations include a repair generated from the kit's own file (`durloom/models.py`), shown by `tests/test_models.py`. | held; repaired in every simulation of the project. |
