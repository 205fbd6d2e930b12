# The project's review table

One row for each finding of the design reviews of 2026-12-20: the review of the plan (DR1 to
DR10, held before any work was filed), the review of the first landing (RV1 to RV8) and the review
of the plan's integrator budget (PR1 to PR5); and of the review of the landings of 2026-12-21 (RV9
to RV13) with the other items of its repair issue, and a later finding on the chopper's documents
(RV14). Each row names the test or run that shows it, or
"not built yet" and the step of the order of work (durloom design note, section 10) that will build
it. The second review's four cases are in `doc/design_review.rst`.

| id | finding (short) | shown by | state |
|---|---|---|---|
| DR1 | xhigh_po and iso_pw bodies have no thermal noise in ngspice (B-sources); xhigh_po has no TC | Repaired: `durloom.models.body_repair` writes xhigh_po's card TC into its body with `temper` about 25 °C and `noisy=1` on both bodies, in a copy of the kit's resistor file that replaces it (durloom design note, section 4). `tests/test_model_bodies.py`: TC1 and TC2 equal the card's at tt, hh and ll; R at 27 °C the card's; noise √(4kT/R) within 2 % for both bodies, against 0.068 (xhigh_po) and 0.0019 (iso_pw) of it as the kit reads. The resistor study runs on the repaired models; its one as-kit line keeps xhigh_po's flat TC (−0.002e-3 /K) and the 0.391 mK it gave (`reports/resistor_study.md`, run named there). | held. The noise bench's 4kT/R conversion is not built yet (durloom design note, section 10, item 7: the `noise` bench). |
| DR2 | a probe between the OTA's output and Cint sees no DC gain | not built yet | the `loop` bench and the `ota`/`cint` cells (durloom design note, section 10, item 6). The second review's case 3 adds that the OTA's output drives Cint directly, bypassing Rcom (`signoff/pending`, durloom:bench:loop). |
| DR3 | no DC path around Cint and no reset; benches rail | The `bridge` cell has `sump` and `sumn` as ports, labelled in its top cell; LVS of `bridge` passes in `signoff run signoff/frontend.toml` (ports vdd vss sump sumn). The sign-off's `bridge` bench holds the summing nodes at VDD/2 on the extracted bridge at every corner and reads their currents; `tests/test_bridge_extracted.py` runs its deck at tt, 27 °C, 1.8 V on the extracted and the schematic netlists: they agree with the schematic's netlist and with the study's unit values by hand. | ports built; `reset`, the bench DC paths and the swing checks are not built yet (durloom design note, section 10, items 6 and 7). |
| DR4 | the PMOS pair fits only as pfet_01v8_lvt; ss −55 °C at 1.6 V not among the corners | `reports/ota_sizing.md` (`durloom.study.ota_sizing` on the gm/ID tables of `make gmid`, run named there): the input pair is nfet_01v8 with pfet_01v8_lvt; VGS_n / VSG_p run from 0.584 / 0.340 V (ff 125 °C) to 0.723 / 0.758 V (ss −55 °C); the tails' VDS is at least 0.162 / 0.142 V over the ten corners, and 0.094 / 0.061 V at ss −55 °C, 1.6 V, **below their V\* there**. `tests/test_ota_sizing.py` holds the sized devices to direct `op`s within 5 % and a table point to a hand `op` within 1 %. | sized; the tails' headroom at ss −55 °C, 1.6 V is short (the OTA's design, not built yet: durloom:cell:ota). The project's stretch rows at ss_m55 with vdd 1.6 wait for the OTA's benches. |
| DR5 | vcm must not hold the summing nodes | The `bridge` cell has no `vcm` port (xschem/bridge.sch, LVS in the sign-off run). | the frontend schematic and the `idd` bench are not built yet (durloom design note, section 10, item 7). |
| DR6 | a planted fault judged on the unpatched build | `signoff run signoff/frontend.toml`, check faults: `bridge_unit_shorted` (build `make -B build/gds/bridge.gds`) fails lvs:bridge; `poly_spacing_cut` (build remakes the poly array and the bridge) fails drc:prim_res_array_2x4; `guard_ring_deleted` (build remakes the two pair test cells) makes `make check-rings` print "guard ring missing or open around pair". All three are caught in `signoff run` (faults 3 of 3, 2026-12-20, the closing note's run). | held for the three faults built so far. |
| DR7 | a quarter input-pair W may not pull UGF below 8 MHz | `reports/ota_sizing.md`: W ÷ 4 on both pairs at the same current loses 21.9 % of gm at ss_125 and takes the predicted UGF from 8.80 to 7.10 MHz (least over the corners 7.10 MHz), so the fault input_pair_quarter_w is predicted caught; direct `op`s of the faulted devices agree within 5 % (`tests/test_ota_sizing.py`). | predicted; the fault is planted with the OTA (durloom:fault:input_pair_quarter_w). |
| DR8 | the CI budget on 2 cores | `reports/timing.md`: one whole `signoff run` with `-j 2` and one with all 8 cores, and one whole `.ci/run` on a clean clone. | timed; the budget is mended there with measured figures. |
| DR9 | CACE's ss and ff sections carry nominal passives | not built yet | the datasheet issue (durloom design note, section 10, item 8). |
| DR10 | "iso_pw's supply current misreads" was marked not reproduced | **Reproduced.** The resistor study's screen (d) reads each candidate's current at the supply, at a sense resistor and at a terminal held at 0 V: with the kit's card as it is, iso_pw and generic_pd miss Kirchhoff's current law by microamperes at any terminal away from 0 V (`reports/resistor_study.md`). The review's probe compared the supply with a sense resistor in the same branch, which always agree. The cause is the kit's pw2dn and pd2nw diode cards (rs = 900e-12, which ngspice 45 divides by the unscaled area); a repair generated from the kit's own file (`durloom.models`) is shown by `tests/test_models.py`. | held. Repaired in the study's decks, in the tests' decks and in the sign-off's `bridge` bench, a command bench whose deck includes the repair before the sign-off's models (row RV1). Until that bench, the sign-off's own simulations did not carry it. |

## Review of the first landing (RV1 to RV8)

| id | finding (short) | shown by | state |
|---|---|---|---|
| RV1 | the sign-off simulated iso_pw with the kit's broken diode card | Bench `bridge` of `signoff/frontend.toml`: a command bench (`durloom.bench.repaired`, deck `benches/tb_bridge.spice`) whose deck includes the repair before the sign-off's header, at every corner; the project's row `bridge_kcl` holds the sources' KCL residual within ±1 nA (`signoff sim signoff/frontend.toml bridge`, 2026-12-20: −8.8e-9 to +7.3e-9 nA over the ten corners; tt_27: 19.08 µA, −1.13 µA, +1.37 µA). `tests/test_bench_repaired.py`: the same deck on the sign-off's header with the kit's card as is reads 3.24 µA and misses KCL by 20.2 µA (test: more than 1 µA); a plain deck or a command bench without the runner on a cell that holds iso_pw, xhigh_po or generic_pd is refused (`durloom.bench.repair_rule`, cases `tests/cases/rule_*`). | held |
| RV2 | the schematic-to-study test ignored the model name | `tests/test_dac_range.py`: `bridge_unit_problems` compares model, W, L, count and arm of every unit with the study's units, the models derived from the study; cases `bridge_rn_high_po.spice` (every Rn high_po_1p41: refused) and `bridge_rn_l_past.spice` (one unit 1 nm past the study's L: refused). | held |
| RV3 | the array's mirror test checked a string it built itself | `durloom/layout/resarray.py` refuses a pattern that does not read the same from both ends; `tests/test_resarray.py` reads the units of `res_array`'s own record; "ABBABAAB" and "BAABABBA" are refused. | held |
| RV4 | limits and kit values typed in the study | `durloom.study.limits` reads the resolution and supply_current rows from the specification and av, bv from the kit; `tests/test_tempco.py` with spec cases `tests/cases/study_spec_*` (a missing or garbled row fails; a supply row of 40 µA gives a 23.2 µA budget). | held |
| RV5 | machine paths in committed files | the README names the command `signoff` only; the study's report prints the kit as `$PDK_ROOT/…` (report regenerated from its generator). | held |
| RV6 | `make` with a bad kit path left netlists that later runs reused | the Makefile checks the kit first, treats a netlist with "IS MISSING" as an error and deletes a failed target (`.DELETE_ON_ERROR`); the netlist reader refuses such a netlist too. `tests/test_make.py` (PDK_ROOT=/nonexistent; a kit folder without symbols, `tests/cases/kit_without_symbols`; a changed kit path remakes the netlists) and `tests/test_netlist.py` (case `netlist_symbol_missing.spice`). | held |
| RV7 | the layout generator's number reading (`L=1e999` traceback, `L=10u` drawn as 10 µm) | one rule (durloom design note, section 5): W and L are plain finite numbers in µm, counts plain whole numbers. `tests/test_netlist.py` with cases `netlist_l_suffix`, `netlist_l_overflow`, `netlist_l_nan`, `netlist_l_zero`, `netlist_w_suffix`, `netlist_m_*`, `netlist_mult_nan`, `netlist_nf_overflow`; the layout command line exits 1 with the rule and no traceback, and writes no GDS. | held |
| RV8 | the set-up needed four commands | `make` sets up (venv, packages, `$HOME/.xschem`) and builds; `make test` tests. `.ci/run` calls both on a clean clone with an empty HOME (run named in the closing note of the repair issue). | held |

## Review of the plan's integrator budget (PR1 to PR5)

| id | finding (short) | shown by | state |
|---|---|---|---|
| PR1 | the budget was sized at tt 27 °C, the binding corners are elsewhere | `reports/frontend_budget.md` (`durloom.study.budget`, the resistor study's run): each figure at its own worst corner, named: the DAC step and Cint at ff_125 (cap low), the UGF at ss_125 (cap high, 125 °C), the resolution at ss_125; k from 1 to 5 under ±0.25, ±0.45 and ±0.6 V; provisional k = 3.2 under ±0.45 V, resolution the tightest margin (12.5 %). `tests/test_budget.py` (one committed row by hand, both orders of the worst picks, a margin just past 10 %). The bridge is redrawn at k = 3.2. | held; the window is an assumption until the OTA is sized (`signoff/pending`, durloom:cell:ota) |
| PR2 | the swing rule read as a 70 dB window | not built yet | the `toggle` bench and the OTA's gain plan (durloom design note, section 10, items 5 and 6) |
| PR3 | plain decks on cells that hold repaired devices | `durloom.bench.repair_rule`, run by `tests/test_bench_repaired.py` on `signoff/frontend.toml`: every bench on a cell holding iso_pw, xhigh_po or generic_pd must run `durloom.bench.repaired`. | held for the benches built so far |
| PR4 | a constant-gm bias claimed to save 18 % | not built yet | `ibias` is a constant bench source in every bench (durloom design note, section 10, item 6) |
| PR5 | the MIM check compared the extraction with its own card | Bench `mimcap` (plain deck, every corner) measures A and B of the extracted `prim_mimcap_array_4x4` by an AC run under the sign-off's header, and bench `mimcap_unit` the bare unit `prim_mimcap_unit_10x10`, whose post script reads the extraction's own 9.49 fF between the unit's plates (Magic's double count under the capacitor, durloom design note, section 4). `tests/test_mimcap_array.py` holds each capacitor within 5 % of units · (the card's area term + that coupling) at its cap corner: +1.3 % at tt, +1.2 % at ss (cap high), +1.5 % at ff (cap low); before the coupling was added it read +6.0, +5.3 and +6.9 % against the card alone. Probes of the bare unit (`durloom.bench.mimcap_probe`): 9.55 fF with the met4 over the plate erased and the contact kept, 0.24 fF with the contact cut to 0.6 µm. `make mimcap-report`, 2026-12-21 (`reports/mimcap_array.md`). | held; the listed miss durloom:miss:mimcap_c_vs_card is gone |

## Review of the landings of 2026-12-21 (RV9 to RV14)

| id | finding (short) | shown by | state |
|---|---|---|---|
| RV9 | a test compared fitted floats bit for bit, so `make test` failed with the system's `python3` (3.13.5, numpy 2.5.5, scipy 1.18.1) | `tests/test_study_split.py`: the summary is held to the frozen copy with every float within `RESULT_REL` = 1e-10 relative (`tests/conftest.py`; 28 floats moved between the two Pythons, at most 1.34e-13), and `test_one_figure_moved_by_1e_9_fails` moves each of five figures by ±1e-9 and must find exactly that one. `tests/test_result_tolerance.py` tests the comparison (just inside and just past in both orders, NaN, a recorded zero, missing and extra parts). The other exact float comparisons of computed results in `test_bench_repaired.py`, `test_resarray.py`, `test_tempco.py`, `test_budget.py` and `test_chopper_sizing.py` use the same tolerance. `constraints.txt` pins the 19 packages of the venv, `make` installs from it, and `PYTHON` chooses the interpreter (README, "Use"); `tests/test_constraints.py` holds the pins to pyproject.toml, the imports and the venv. `.ci/run` on clean clones with the usual PATH and with the system's PATH alone, whose `python3` is 3.13.5 (`reports/timing.md`). | held |
| RV10 | the extraction counts MIM capacitance twice | The bare unit `prim_mimcap_unit_10x10` (drc, lvs and pex pass in `signoff run`) and bench `mimcap_unit`, whose post script `durloom.bench.mimcap_coupling` reads 9.49 fF between the unit's plates from the run's own extracted netlist. The MIM check's hand figure is units · (the card's area term + that coupling): A reads +1.33 % at tt, +1.17 % at ss and +1.51 % at ff, within 5 % (`tests/test_mimcap_array.py`, `make mimcap-report`, `reports/mimcap_array.md`). Probes (`durloom.bench.mimcap_probe`): 9.55 fF with the met4 over the plate erased and the capacitor contact kept, 0.24 fF with the contact cut to a 0.6 µm square, so Magic reads the contact as met4 too and the issue's "met4 erased" probe did not reproduce as written. Every bench on an extracted Cint of 10 µm units reads about 4.6 % high (durloom design note, section 4). | held; durloom:miss:mimcap_c_vs_card is gone |
| RV11 | limits typed a second time | `durloom.study.limits` reads the offset row (`offset_limit`, the tighter bound), the corners of a row (`row_corners`) and the ugf row for the budget with no default; `OFFSET_LIMIT`, the template's `50e-6` and `f_ugf = 8e6` are gone. `tests/test_tempco.py` (`test_the_offset_limit_is_the_tighter_bound_in_either_order`, `test_a_garbled_offset_row_fails`, `test_the_budget_limits_have_no_default`), `tests/test_budget.py::test_the_ugf_has_no_default`, `tests/test_chopper_sizing.py::test_a_specification_without_the_offset_row_stops_the_run`. | held |
| RV12 | figures said to be at their worst corner were not | The budget's offset per fC takes Rs at its largest corner, named (41.4 µV/fC at k = 1 and 132 µV/fC at k = 3.2, ss_m55; `reports/frontend_budget.md`; `tests/test_budget.py::test_the_offset_corner_moves_just_past_the_largest_rs` in both orders). The chopper note reads nfet_01v8_lvt's `sw_mm_vth0` from the kit's global models (5.456 mV·µm per device, A_Vt = 7.72 mV·µm) and checks it against 400 devices of the kit's own Monte Carlo (ratio 1.022; `tests/test_chopper_sizing.py::test_the_kits_monte_carlo_gives_its_constant`). The OTA sizing takes 8.563 µA for bridge and DAC from the sign-off's `bridge_rdac` bench (`reports/bridge_rdac.json`, written by `make transfer-report` beside its table, its run named in `reports/ota_sizing.md`; `tests/test_ota_sizing.py::test_the_record_takes_the_signoffs_bridge_current_and_names_its_run`, `test_missing_or_garbled_bridge_figures_fail`). | held |
| RV13 | sizes without an upper bound | `durloom.layout.limits`: no bounding box above the specification's `area_drawn`, no length above 1 mm, no count above 1000, stated once with the reason (durloom design note, section 5). `tests/test_size_limits.py`; `tests/test_netlist.py::test_layout_command_line_refuses_the_case_without_a_traceback` (L = 1e300: one line, exit 1, no GDS); `tests/test_guard_ring.py::test_a_10_mm_box_is_refused_at_once`; `tests/test_fet.py::test_a_2000_um_finger_from_the_netlist_is_refused_per_finger`; a case just past each limit in the tests of every primitive. `tests/test_make.py::test_the_kit_is_checked_before_anything_is_installed` (`make study`, `gmid` and `setup` with a wrong PDK_ROOT, one and three jobs). | held |
| RV14 | Ron bound left out tt_27_1v6; clocks couple more to c than d | sign-off extraction at c5ba452: 0.42 nA, about 55 µV at ss −55 °C with a and b at summing nodes (durloom design note, section 6) | offset row open |

The repair issue's other items:

| item | shown by | state |
|---|---|---|
| documents that misled a new user | `tests/test_docs.py` finds a citation of the plan outside the repository in durloom/, the Makefile and the README (six planted forms in a copy fail, four near misses pass) besides machine paths. The README gives the chopper sizing's and the layout's command lines, `GMID_JOBS`, and the steps of "Your own primitive", each followed once in a copy of the tree (a new fet test cell through drc, lvs and pex). Design note section 1 lists what is built; section 4 says how the kit-card figures were made. `reports/timing.md` re-measured. | held |
| openings of source files | every module of durloom/ opens with a title; what a designer needs moved into the design note, sections 3 to 7. Every module imports, and the `bridge`, `bridge_rdac`, `rdac` and `mimcap` benches give the committed figures at tt_27 after their decks' openings changed (`signoff sim`, 2026-12-21). | held |
