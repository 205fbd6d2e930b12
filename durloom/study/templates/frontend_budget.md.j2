{% set a = b.assumptions %}
{% set c = b.choice %}
{% set r = c.row %}
# Front-end budget against the resistor scale

Run: `{{ b.command }}`; commit {{ b.state }}; {{ b.date }}. Written by durloom.study.budget_report from
the resistor study's run (reports/resistor_study.md, same run); every figure below is from that run and
from the hand formulas of durloom.study.budget (durloom design note, section 3). Table and choice in
machine-readable form: `reports/frontend_budget.json`; plot: `reports/frontend_budget.png`.

## Summary

- Provisional scale **k = {{ c.k | fmt('g') }}** under a usable window of ±{{ c.window | fmt('g') }} V per side:
  total {{ (r.i_total * 1e6) | fmt('.1f') }} µA at tt 27 °C, 1.8 V (bridge and DAC {{ (r.i_bridge_dac * 1e6) | fmt('.1f') }} µA,
  OTA {{ (r.i_ota * 1e6) | fmt('.1f') }} µA, CMFB and bias {{ (a.i_cmfb_bias * 1e6) | fmt('g') }} µA); Cint {{ (r.cint * 1e12) | fmt('.2f') }} pF;
  gm {{ (r.gm * 1e6) | fmt('.0f') }} µS per side at {{ a.gm_temp | fmt('g') }} °C; worst resolution {{ (r.resolution_paper * 1e3) | fmt('.3f') }} mK
  ({{ r.resolution_paper_corner }}, paper's allowance) and {{ (r.resolution_ota * 1e3) | fmt('.3f') }} mK (OTA noise from gm).
- Margins at k = {{ c.k | fmt('g') }}: {% for name, m in c.margins.items() %}{{ name }} {{ (m * 100) | fmt('.1f') }} %{{ "; " if not loop.last else "." }}{% endfor %}

  Tightest of the three that k moves: **{{ c.tightest }}**. {{ "Every margin reaches" if c.met else "NOT every margin reaches" }} {{ (c.asked * 100) | fmt('g') }} %.
- As drawn (units snapped to the grid, an even count per resistor): bridge and DAC
  {{ (b.chosen_current_tt27 * 1e6) | fmt('.2f') }} µA at tt 27 °C; the remainder of the supply_current row's
  {{ (b.limits.supply_current * 1e6) | fmt('g') }} µA for OTA, CMFB and bias at tt 27 °C is
  **{{ (data.chosen.remainder_tt27 * 1e6) | fmt('.2f') }} µA**; X {{ b.chosen_x[0] | fmt('+.2f') }} … {{ b.chosen_x[1] | fmt('+.2f') }};
  worst resolution {{ (b.chosen_resolution * 1e3) | fmt('.3f') }} mK ({{ b.chosen_resolution_corner }}, paper's factors).
- The window is an assumption until the OTA is sized: the OTA must hold the integrator's charge error
  per clock under 1 % of a step over ±{{ c.window | fmt('g') }} V per side at {{ r.cint_corner }}, and reach
  gm {{ (r.gm * 1e6) | fmt('.0f') }} µS per side from {{ (r.i_ota * 1e6) | fmt('.1f') }} µA at {{ a.gm_temp | fmt('g') }} °C
  (signoff/pending, durloom:cell:ota).

## Assumptions

| quantity | value | source |
|---|---|---|
| DAC steps held per clock | {{ a.steps | fmt('g') }} | codes n−1 and n+1 alternate (durloom design note, section 3) |
| clock | {{ (a.t_clk * 1e6) | fmt('g') }} µs | the chop bench's 500 kHz |
| UGF sized for | {{ (a.f_ugf * (1 + a.ugf_margin) / 1e6) | fmt('g') }} MHz | the ugf row's {{ (a.f_ugf / 1e6) | fmt('g') }} MHz with {{ (a.ugf_margin * 100) | fmt('g') }} % margin |
| (gm_n + gm_p)/I of the current-reuse pair | {{ a.gm_per_i | fmt('g') }} S/A at {{ a.gm_temp | fmt('g') }} °C | nfet_01v8 with pfet_01v8_lvt, 9 µA per side, simulated (the plan's figure; the operating-point tables come later) |
| CMFB and bias | {{ (a.i_cmfb_bias * 1e6) | fmt('g') }} µA | constant `ibias` from a neighbour |
| γ of the input devices | {{ a.gamma | fmt('g') }} | a bound: n/2 ≈ 0.65 in weak inversion, 2n/3 ≈ 0.87 in strong (n = 1.3) |
| OTA noise allowance | {{ (a.ota_noise_paper * 100) | fmt('g') }} % of the resistors' noise power | the paper, section III.B |
| decimation filter | {{ a.bandwidth | fmt('g') }} × sinc1's noise bandwidth | sinc2, the paper, section III.B |
| chopping frequency | {{ (a.f_chop / 1e3) | fmt('g') }} kHz | the chop bench |
| MIM density low, nom, high | {{ (b.densities.low * 1e15) | fmt('.2f') }}, {{ (b.densities.nom * 1e15) | fmt('.2f') }}, {{ (b.densities.high * 1e15) | fmt('.2f') }} fF/µm² | sw_cap_mim_ca of the kit's cap files, `$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_*.spice` |
| resistor area overhead | × {{ a.area_overhead | fmt('g') }} | rings, dummies, tracks over the units' footprints (estimate) |
| capacitor area overhead | × {{ a.cap_overhead | fmt('g') }} | dummies, spacing, routing of the MIM arrays (estimate) |

## Formulas

Each figure at its own worst corner of the specification's ten, named in the table.

- DAC step: I_step = VDD / (8 RDAC k).
- Cint (drawn at the nominal density): Cint = {{ a.steps | fmt('g') }} · {{ (a.t_clk * 1e6) | fmt('g') }} µs · max over corners (I_step · ca_nom / ca_corner) / window.
- gm per side = 2π · {{ (a.f_ugf * (1 + a.ugf_margin) / 1e6) | fmt('g') }} MHz · Cint · ca_corner / ca_nom at the hottest corner with the highest density; I_OTA = 2 gm / (gm/I).
- Total at tt 27 °C = bridge and DAC (base, with the ½-LSB unit) / k + I_OTA + CMFB and bias.
- Resolution: equation (7) of the paper for the resistors alone at k = 1 (the study's figure), × √k × √((1 + s) · {{ a.bandwidth | fmt('g') }}),
  s = {{ a.ota_noise_paper | fmt('g') }} (the paper's allowance) or s = γ / (gm · Rs), Rs = Rp‖Rn‖RDAC of one summing node at that corner:
  per side the resistors give 4kT/Rs of current noise and the input devices 4kTγ/gm of voltage noise; a differential voltage v at the
  virtual grounds drives a differential current v/Rs, so the ratio of noise powers is γ/(gm Rs).
- Area: each resistor's units at the base unit length, their count × k, each unit's footprint (w + spacing) × (drawn length with both heads)
  as res_array draws them, × {{ a.area_overhead | fmt('g') }}; two Rp, two Rn and per side 8 DAC units plus the ½-LSB unit (two DAC units);
  two Cint at the nominal density × {{ a.cap_overhead | fmt('g') }}. Against the area row's {{ (b.limits.area * 1e6) | fmt('g') }} mm² for the whole front end.
- Chopper offset by hand: a mismatch Δq of the charge injected per edge at the two summing nodes, demodulated, is a current 2 f_chop Δq
  into the integrator: an input offset V_os = 2 f_chop Δq Rs, with Rs = Rp‖Rn‖RDAC at the corner where it is largest. Rs grows as k,
  so the offset per fC of mismatch grows as k, and so does the temperature error it makes (the bridge's signal current per kelvin
  falls as 1/k).

## Base design (k = 1)

Rp {{ b.base_units.rp.count }} × {{ b.base_units.rp.device }} {{ b.base_units.rp.w | fmt('g') }} × {{ b.base_units.rp.l | fmt('g') }} µm,
Rn {{ b.base_units.rn.count }} × {{ b.base_units.rn.device }} {{ b.base_units.rn.w | fmt('g') }} × {{ b.base_units.rn.l | fmt('g') }} µm,
DAC unit {{ b.base_units.dac_unit.count }} × the same as Rn's unit; bridge and DAC {{ (b.current_tt27 * 1e6) | fmt('.2f') }} µA at tt 27 °C.

| corner | T (°C) | MIM | Rp | Rn | RDAC | step | resolution, resistors only (mK) |
|---|---|---|---|---|---|---|---|
{% for x in b.base %}
| {{ x.corner }} | {{ x.temp | fmt('g') }} | {{ x.cap }} | {{ x.rp | si('Ω') }} | {{ x.rn | si('Ω') }} | {{ x.rdac | si('Ω') }} | {{ (x.vdd / (8 * x.rdac)) | si('A', 3) }} | {{ (x.resolution_bridge * 1e3) | fmt('.3f') }} |
{% endfor %}

## Table

{% for w in windows %}
### Usable window ±{{ w | fmt('g') }} V per side

| k | step (corner) | Cint (corner) | gm/side | OTA | bridge + DAC | total | resolution, paper's allowance (corner) | resolution, OTA from gm (share) | resistor area | Cint area | V_os per fC (corner) |
|---|---|---|---|---|---|---|---|---|---|---|---|
{% for x in b.table if x.window == w %}
| {{ x.k | fmt('g') }} | {{ (x.step * 1e6) | fmt('.3f') }} µA ({{ x.step_corner }}) | {{ (x.cint * 1e12) | fmt('.2f') }} pF ({{ x.cint_corner }}) | {{ (x.gm * 1e6) | fmt('.0f') }} µS | {{ (x.i_ota * 1e6) | fmt('.1f') }} µA | {{ (x.i_bridge_dac * 1e6) | fmt('.2f') }} µA | {{ (x.i_total * 1e6) | fmt('.1f') }} µA | {{ (x.resolution_paper * 1e3) | fmt('.3f') }} mK ({{ x.resolution_paper_corner }}) | {{ (x.resolution_ota * 1e3) | fmt('.3f') }} mK ({{ (x.ota_share * 100) | fmt('.1f') }} %) | {{ x.area_res | fmt(',.0f') }} µm² | {{ x.area_cap | fmt(',.0f') }} µm² | {{ (x.offset_per_fc * 1e6) | fmt('.1f') }} µV ({{ x.rs_corner }}) |
{% endfor %}

{% endfor %}
The UGF's corner is {{ r.ugf_corner }} in every row (the hottest corner with the highest MIM density).

## Choice

On k from 1 to 5 in steps of 0.1, under ±{{ c.window | fmt('g') }} V, the k whose tightest margin of resolution (the worse of the two
figures, against the resolution row's {{ (b.limits.resolution * 1e3) | fmt('g') }} mK), total current (against the supply_current row's
{{ (b.limits.supply_current * 1e6) | fmt('g') }} µA) and area (against the area row's {{ (b.limits.area * 1e6) | fmt('g') }} mm²) is largest.
The UGF's margin is the sizing's own: the OTA is sized for {{ (a.f_ugf * (1 + a.ugf_margin) / 1e6) | fmt('g') }} MHz at every k.

k = {{ c.k | fmt('g') }}: {% for name, m in c.margins.items() %}{{ name }} {{ (m * 100) | fmt('.1f') }} %{{ ", " if not loop.last else "." }}{% endfor %}
 Tightest: {{ c.tightest }}.

Chopper offset at this k: {{ (r.offset_per_fc * 1e6) | fmt('.1f') }} µV per fC of charge mismatch at {{ r.rs_corner }}, where Rs is
largest ({{ r.rs | si('Ω') }}). The offset row's ±{{ (b.limits.offset * 1e6) | fmt('g') }} µV allows {{ (b.limits.offset / r.offset_per_fc) | fmt('.2f') }} fC of mismatch per edge there.
The chopper's sizing note compares this with the switches' charge.

## Not done here

- gm/I is the plan's simulated figure for one bias, not the operating-point tables; the usable window is assumed, not simulated
  (no OTA exists yet). Both come with the OTA's sizing.
- The areas are estimates from the units' footprints with stated overheads, not drawn cells; the RDAC's units are taken at Rn's
  unit geometry, as the study sizes them.
- The resolution is equation (7) with the study's simulated R and TC; the noise bench of the whole front end does not exist yet.
