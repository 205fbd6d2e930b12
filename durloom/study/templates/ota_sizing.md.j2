{% set b = r.budget %}
{% set pr = r.pair %}
{% set cu = r.currents %}
{% set plan = r.plans[r.plan] %}
{% set ff = by_name['ff_125'] %}
{% set w = r.worst_ugf %}
{% set q = r.quarter_w %}
{% set lim = r.limits.dc_gain_db %}
{% set plain_db = r.plans.plain.rows | map(attribute='gain_centre_db') | list %}
{% set plan_db = plan.rows | map(attribute='gain_centre_db') | list %}
{% set plain_miss = r.plans.plain.rows | selectattr('gain_centre_db', 'lt', lim) | map(attribute='corner') | list %}
{% set plan_miss = plan.rows | selectattr('gain_centre_db', 'lt', lim) | map(attribute='corner') | list %}
{% set ff_plan = plan.rows | selectattr('corner', 'equalto', 'ff_125') | first %}
# First sizing of the first integrator's current-reuse OTA

Run: `{{ r.command }}`; commit {{ r.state }}; {{ r.date }}. Written by durloom.study.ota_sizing from
the gm/ID tables and the front-end budget; do not edit. Record: `ota_sizing.json` beside this file (same run).
Tables: `{{ r.tables.command }}` (commit {{ r.tables.state }}, {{ r.tables.date }}, {{ r.tables.ngspice }},
{% set gr = r.tables.grid %}
{{ r.tables.wall_s | fmt('.0f') }} s with {{ r.tables.jobs }} workers, {{ r.tables.runs }} decks): nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt,
W {{ r.constants.w_finger | fmt('g') }} µm, one finger, L {{ gr.l | join(', ') }} µm (nfet_01v8's; the least L is each device's own), VSB {{ gr.vsb | join(', ') }} V,
VDS {{ gr.vds[0] | fmt('g') }} to {{ gr.vds[1] | fmt('g') }} V by {{ (gr.vds[2] * 1000) | fmt('g') }} mV, VGS {{ gr.vgs[0] | fmt('g') }} to {{ gr.vgs[1] | fmt('g') }} V by {{ (gr.vgs[2] * 1000) | fmt('g') }} mV,
sections tt, ss and ff at −55, 27 and 125 °C; the BSIM4 quantities of the transistor inside the kit's subcircuit
(durloom.study.gmid). Budget: reports/frontend_budget.json, {{ b.source }}. Bridge and DAC current:
{{ r.bridge_dac.run }}.
The OTA is not drawn here: this is its sizing. Nothing below is a simulation of the OTA. Units: V, A, S, F with
prefixes; temperatures in °C; corners as the specification names them (signoff/frontend.limits.toml).

## Summary

- Input pair per side: nfet_01v8 {{ pr.n.nf }} × {{ r.constants.w_finger | fmt('g') }} µm (W {{ pr.n.w | fmt('g') }} µm), L {{ pr.n.l | fmt('g') }} µm, and pfet_01v8_lvt
  {{ pr.p.nf }} × {{ r.constants.w_finger | fmt('g') }} µm (W {{ pr.p.w | fmt('g') }} µm), L {{ pr.p.l | fmt('g') }} µm (DR4: the lvt PMOS); gm/ID targets at ss 125 °C
  {{ r.choice.gm_id_n | fmt('g') }} and {{ r.choice.gm_id_p | fmt('g') }} S/A. **{{ (pr.i_side * 1e6) | fmt('.2f') }} µA per side, {{ (pr.i_ota * 1e6) | fmt('.2f') }} µA for the OTA**
  (the budget's figure: {{ (b.i_ota_budget * 1e6) | fmt('.1f') }} µA at {{ b.gm_per_i_budget | fmt('g') }} S/A).
- UGF with Cint as load, single-pole hand formula on table gm and Cgg: least {{ (w.ugf / 1e6) | fmt('.2f') }} MHz at {{ w.corner }}
  (sized for {{ (b.f_target / 1e6) | fmt('g') }} MHz, the ugf row's {{ (b.f_ugf / 1e6) | fmt('g') }} MHz with {{ (b.ugf_margin * 100) | fmt('g') }} % margin).
- Supply at tt 27 °C, 1.8 V: {{ (cu.total * 1e6) | fmt('.2f') }} µA with bridge and DAC ({{ (cu.bridge_dac * 1e6) | fmt('.3f') }} µA, the sign-off's) and the {{ (b.cmfb_bias * 1e6) | fmt('g') }} µA CMFB and bias allowance
  ({{ (cu.margin * 100) | fmt('.1f') }} % under the supply_current row's {{ (b.supply_max * 1e6) | fmt('g') }} µA).
{% set spec_tails_off = r.points | rejectattr('corner', 'equalto', 'ss_m55_1v6') | rejectattr('tails_saturated') | map(attribute='corner') | list %}
- Headroom (DR4): at ss −55 °C, 1.6 V the tails get {{ by_name['ss_m55_1v6'].vds_tail_n | fmt('.3f') }} V (NMOS) and
  {{ by_name['ss_m55_1v6'].vsd_tail_p | fmt('.3f') }} V (PMOS){{ ": **below their V* there**" if not by_name['ss_m55_1v6'].tails_saturated else ", at or above their V*" }} (the project's stretch corner).
  At the specification's ten corners {{ "both tails stay at or above their V*" if not spec_tails_off else "a tail falls below its V* at " ~ (spec_tails_off | join(', ')) }}.
- Gain (hand formula on table figures): plain cascodes give {{ plain_db | min | db }} to {{ plain_db | max | db }} dB at the window's centre,
  that is {% if plain_miss | length == r.plans.plain.rows | length %}**below the dc_gain row's {{ lim | fmt('g') }} dB at every corner**{% elif plain_miss %}**below the dc_gain row's {{ lim | fmt('g') }} dB at {{ plain_miss | join(', ') }}**{% else %}at or above the dc_gain row's {{ lim | fmt('g') }} dB{% endif %}.
  The proposed plan boosts the PMOS cascodes: {{ plan_db | min | db }} to {{ plan_db | max | db }} dB at the window's centre{% if plan_miss %} (**below {{ lim | fmt('g') }} dB at {{ plan_miss | join(', ') }}**){% endif %},
  with the CMFB holding the outputs there; at VDD/2 it gives {{ ff_plan.gain_vcm_db | db }} dB at ff 125 °C. Its boosters take
  {{ (plan.booster_current * 1e6) | fmt('.1f') }} µA (hand estimate): **{{ (plan.total * 1e6) | fmt('.2f') }} µA in all{% if plan.total > b.supply_max %}, over the {{ (b.supply_max * 1e6) | fmt('g') }} µA row{% endif %}**.
- Usable window per side (charge error per clock under {{ (r.constants.charge_error * 100) | fmt('g') }} % of a DAC step, hand criterion on table
  gains): at ff 125 °C ±{{ ff_plan.window_centre | fmt('.3f') }} V about the window's centre and
  ±{{ ff_plan.window_vcm | fmt('.3f') }} V about VDD/2, against the ±{{ b.window | fmt('g') }} V the budget assumed (k = {{ b.k | fmt('g') }},
  Cint {{ (b.cint * 1e12) | fmt('.2f') }} pF). Least over the specification's corners: ±{{ plan.rows | rejectattr('corner', 'equalto', 'ss_m55_1v6') | map(attribute='window_centre') | min | fmt('.3f') }} V.
  That is {% if (plan.rows | rejectattr('corner', 'equalto', 'ss_m55_1v6') | map(attribute='window_centre') | min) < b.window %}**short of the budget's window**{% else %}within the budget's window{% endif %}{{ "." }}
- Quarter-W fault (DR7): at {{ q.corner }} gm falls {{ (q.gm_drop * 100) | fmt('.1f') }} % and the UGF {{ (q.ugf_drop * 100) | fmt('.1f') }} % to
  {{ (q.ugf / 1e6) | fmt('.2f') }} MHz; the least faulted UGF is {{ (q.worst_ugf / 1e6) | fmt('.2f') }} MHz ({{ q.worst_corner }}):
  {{ "below the ugf row's limit, so the fault is predicted caught" if q.caught else "not below the ugf row's limit: the fault is predicted missed" }}.

## Inputs

| quantity | value | source |
|---|---|---|
| Cint, drawn | {{ (b.cint * 1e12) | fmt('.3f') }} pF | budget, k = {{ b.k | fmt('g') }}, window ±{{ b.window | fmt('g') }} V |
| Cint at the high MIM density | {{ (b.c_high * 1e12) | fmt('.3f') }} pF | × {{ (b.density.high * 1e15) | fmt('.2f') }} / {{ (b.density.nom * 1e15) | fmt('.2f') }} fF/µm² |
| UGF sized for | {{ (b.f_target / 1e6) | fmt('g') }} MHz | the ugf row with the budget's {{ (b.ugf_margin * 100) | fmt('g') }} % margin |
| the budget's gm per side at 125 °C | {{ (b.gm_budget * 1e6) | fmt('.0f') }} µS | 2π · {{ (b.f_target / 1e6) | fmt('g') }} MHz · Cint (high density) |
| the budget's OTA current | {{ (b.i_ota_budget * 1e6) | fmt('.2f') }} µA | 2 gm / {{ b.gm_per_i_budget | fmt('g') }} S/A |
| bridge and DAC at {{ r.bridge_dac.corner }} | {{ (b.bridge_dac * 1e6) | fmt('.3f') }} µA | the sign-off's `bridge_rdac` bench on the extracted bridge_rdac ({{ r.bridge_dac.source }}); the study's figure as drawn is {{ (b.bridge_dac_study * 1e6) | fmt('.3f') }} µA |
| left at tt 27 °C for OTA, CMFB and bias | {{ (b.remainder * 1e6) | fmt('.2f') }} µA | the row's {{ (b.supply_max * 1e6) | fmt('g') }} µA less bridge and DAC |
| CMFB and bias | {{ (b.cmfb_bias * 1e6) | fmt('g') }} µA | the budget's allowance |
| OTA current allowed here | {{ (b.i_ota_max * 1e6) | fmt('.2f') }} µA | keeps the row's {{ (r.constants.supply_margin * 100) | fmt('g') }} % margin, as the budget does |

## Method: what is a table figure and what is a hand estimate

- Table figures (ngspice, the kit's BSIM4 models): each device's VGS, gm, gds, gmbs, Cgg and fT at its current density, VDS,
  VSB, section and temperature, interpolated (never extrapolated) by durloom.study.gmid_lookup. The current per side is fixed
  (`ibias` is constant), so each corner is read at the sized density ID/W.
- Hand estimates: UGF = (gm_n + gm_p) / (2π (Cint · density + Cgg_n + Cgg_p)) (the output drives the input gates in unity
  feedback); tails' VDS by Kirchhoff's law from the inputs at VDD/2 (the summing nodes); each input's VDS held at
  V* + {{ (r.constants.vds_margin * 1000) | fmt('.0f') }} mV, V* = 2/(gm/ID) (the tracking cascode bias); R_out = r_in + r_c + (gm_c + gmbs_c) r_c r_in per branch and
  A = (gm_n + gm_p)(R_n ‖ R_p); the window's gain need A ≥ V_swing / ({{ r.constants.charge_error | fmt('g') }} · Rs · I_step) at each corner's Rs and
  DAC step (budget); the cascodes' fT rule (at least {{ r.constants.ft_factor | fmt('g') }} × the UGF, for the phase margin); the booster's gain
  (gm/gds)/2 and its current for a unity-gain frequency equal to the OTA's.
- Bodies: NMOS on the substrate (VSB = the node's voltage); the PMOS pair's n-well on VDD (its VSB is the PMOS tail's VSD:
  large where headroom is plentiful, near 0 at ss −55 °C, 1.6 V, so its body effect raises VSG where the output needs room);
  each PMOS cascode in its own n-well on its source.

## Input pair

Search: L {{ r.constants.search_l | join(', ') }} µm for each pair, gm/ID at ss 125 °C {{ r.constants.search_gm_id_n | map('int') | join(', ') }} S/A (NMOS)
and {{ r.constants.search_gm_id_p | map('int') | join(', ') }} S/A (PMOS); W from the targets at ss 125 °C (rounded up to a multiple of 4 fingers:
the common-centroid pattern, and W ÷ 4 stays whole fingers), then the current that puts the least UGF at {{ (b.f_target / 1e6) | fmt('g') }} MHz.
Of {{ r.choice.candidates }} candidates, {{ r.choice.within }} fit {{ (b.i_ota_max * 1e6) | fmt('.2f') }} µA{% if r.choice.failed %} ({{ r.choice.failed | length }} could not be read from the tables){% endif %}; the one chosen has the
most room at its worst corner of the specification, room being VGS_n + VSG_p less the V* of the inputs and cascodes and
four margins (the output window summed over both directions): {{ (r.choice.room * 1000) | fmt('.0f') }} mV.

| corner | VDD | VGS_n | VSG_p | gm/ID n | gm/ID p | (gm_n+gm_p)/I | gm per side | Cgg_n + Cgg_p | load | UGF | VDS tail n | VSD tail p |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
{% for p in r.points %}
| {{ p.corner }} | {{ p.vdd | fmt('.1f') }} V | {{ p.vgs_n | fmt('.3f') }} | {{ p.vsg_p | fmt('.3f') }} | {{ p.gm_id_n | fmt('.1f') }} | {{ p.gm_id_p | fmt('.1f') }} | {{ (p.gm / pr.i_side) | fmt('.1f') }} S/A | {{ (p.gm * 1e6) | fmt('.0f') }} µS | {{ (p.cgg * 1e15) | fmt('.0f') }} fF | {{ (p.c_load * 1e12) | fmt('.3f') }} pF | {{ (p.ugf / 1e6) | fmt('.2f') }} MHz | {{ p.vds_tail_n | fmt('.3f') }} | {{ p.vsd_tail_p | fmt('.3f') }} |
{% endfor %}

Voltages in V, magnitudes. ss_m55_1v6 is the project's stretch corner (DR4), not one of the specification's ten.
The inputs' VDS: {{ r.points | map(attribute='vds_n') | min | fmt('.3f') }} to {{ r.points | map(attribute='vds_n') | max | fmt('.3f') }} V (NMOS) and {{ r.points | map(attribute='vsd_p') | min | fmt('.3f') }} to {{ r.points | map(attribute='vsd_p') | max | fmt('.3f') }} V (PMOS).

## Tails (DR4)

NMOS tail {{ r.tails.n.device }} {{ r.tails.n.nf }} × {{ r.constants.w_finger | fmt('g') }} µm, L {{ r.tails.n.l | fmt('g') }} µm; PMOS tail {{ r.tails.p.device }} {{ r.tails.p.nf }} × {{ r.constants.w_finger | fmt('g') }} µm,
L {{ r.tails.p.l | fmt('g') }} µm; each carries {{ (r.tails.n.current * 1e6) | fmt('.2f') }} µA, sized at {{ r.constants.tail_gm_id | fmt('g') }} S/A at tt 27 °C. V* = 2/(gm/ID) at the tail's density
(table, read at VDS 0.3 V). A tail whose VDS is below its V* leaves saturation and its current falls.

| corner | VDS tail n | V* tail n | VSD tail p | V* tail p | both saturated |
|---|---|---|---|---|---|
{% for p in r.points %}
{% set tn = r.tails.n.corners[p.corner] %}
{% set tp = r.tails.p.corners[p.corner] %}
| {{ p.corner }} | {{ p.vds_tail_n | fmt('.3f') }} | {{ tn.vstar | fmt('.3f') }} | {{ p.vsd_tail_p | fmt('.3f') }} | {{ tp.vstar | fmt('.3f') }} | {{ "yes" if p.tails_saturated else "**no**" }} |
{% endfor %}

VGS_n + VSG_p falls from {{ (by_name['ss_m55_1v6'].vgs_n + by_name['ss_m55_1v6'].vsg_p) | fmt('.3f') }} V (ss −55 °C) to {{ (ff.vgs_n + ff.vsg_p) | fmt('.3f') }} V (ff 125 °C) at the sized densities.
The first less the inputs' and cascodes' V* is the output window at ff 125 °C; 1.6 V less the second is the tails' headroom at
ss −55 °C: the devices' spread over process and temperature fixes their sum, and the sizing only chooses where it goes.

## Gain plan

Cascodes: {{ r.cascodes.device_n }} at the NMOS pair's gm/ID and {{ r.cascodes.device_p }} at the PMOS pair's, at ss 125 °C, with gates that track the
input pair (each input's VDS held at V* + {{ (r.constants.vds_margin * 1000) | fmt('.0f') }} mV at every corner). Their length is the longest whose least fT over the
corners (table, output midway) reaches {{ r.constants.ft_factor | fmt('g') }} × {{ (b.f_target / 1e6) | fmt('g') }} MHz:

| L | NMOS cascode | least fT | PMOS cascode | least fT |
|---|---|---|---|---|
{% for o in r.cascodes.options %}
| {{ o.l | fmt('g') }} µm | {{ o.nf_n }} × {{ r.constants.w_finger | fmt('g') }} µm | {{ (o.ft_n / 1e6) | fmt('.1f') }} MHz | {{ o.nf_p }} × {{ r.constants.w_finger | fmt('g') }} µm | {{ (o.ft_p / 1e6) | fmt('.1f') }} MHz |
{% endfor %}

Chosen: NMOS cascode L {{ r.cascodes.l_n | fmt('g') }} µm, {{ r.cascodes.nf_n }} × {{ r.constants.w_finger | fmt('g') }} µm; PMOS cascode L {{ r.cascodes.l_p | fmt('g') }} µm, {{ r.cascodes.nf_p }} × {{ r.constants.w_finger | fmt('g') }} µm.
{% if r.r_branches_tt27 %}At tt 27 °C with the outputs at VDD/2 the NMOS branch's output resistance is {{ (r.r_branches_tt27[0] / 1e6) | fmt('.1f') }} MΩ and the PMOS
branch's {{ (r.r_branches_tt27[1] / 1e6) | fmt('.1f') }} MΩ{% if r.r_branches_tt27[1] < r.r_branches_tt27[0] %}: the PMOS side sets the gain, so it is the side to boost first{% endif %}.{% endif %}{{ "" }}

Gain and usable window per side for three plans. "centre" is the output level with the widest usable window (where the plan
asks the CMFB to hold the outputs, a replica level rather than `vcm`); "VDD/2" is where a CMFB on `vcm` holds them.
Gain in dB; "triode" where a cascode leaves the table's least VDS ({{ gr.vds[0] | fmt('g') }} V).

{% for name, title in [('plain', 'Plain cascodes'), ('boost_p', 'PMOS cascodes boosted (proposed)'), ('boost_both', 'Both cascodes boosted')] %}
{% set pl = r.plans[name] %}
### {{ title }}{% if pl.boosted %}: boosters {{ (pl.booster_current * 1e6) | fmt('.1f') }} µA, {{ (pl.total * 1e6) | fmt('.2f') }} µA in all ({{ (pl.margin * 100) | fmt('+.1f') }} % against {{ (b.supply_max * 1e6) | fmt('g') }} µA){% endif %}{{ "" }}

| corner | gain at VDD/2 | window at VDD/2 | centre | gain at centre | window at centre |
|---|---|---|---|---|---|
{% for g in pl.rows %}
| {{ g.corner }} | {{ g.gain_vcm_db | db }} | ±{{ g.window_vcm | fmt('.3f') }} V | {{ g.centre | fmt('.3f') }} V | {{ g.gain_centre_db | db }} | ±{{ g.window_centre | fmt('.3f') }} V |
{% endfor %}

{% endfor %}
Booster gain (hand, table gm/gds): {{ r.boost_db.values() | min | fmt('.1f') }} to {{ r.boost_db.values() | max | fmt('.1f') }} dB. Longer cascodes alone: at L {{ r.gain_longest.l | fmt('g') }} µm
({{ r.gain_longest.nf_n }} and {{ r.gain_longest.nf_p }} fingers) the gain at the centre is {% for g in r.gain_longest.rows %}{{ g.gain_centre_db | db }} dB at {{ g.corner }}{{ ", " if not loop.last else "" }}{% endfor %},
with fT down to {{ (r.gain_longest.rows | map(attribute='ft_p') | min / 1e6) | fmt('.1f') }} MHz: the phase margin rules them out.

The plan: NMOS cascode L {{ r.cascodes.l_n | fmt('g') }} µm, PMOS cascode L {{ r.cascodes.l_p | fmt('g') }} µm, cascode gates from a replica of the input pair, the PMOS
cascodes gain-boosted, the CMFB holding the outputs at the window's centre. By the hand formula it {{ "reaches " ~ (lim | fmt('g')) ~ " dB at the centre at every corner" if not plan_miss else "misses " ~ (lim | fmt('g')) ~ " dB at " ~ (plan_miss | join(', ')) }};
by its hand estimate it {{ "does not close" if plan.total > b.supply_max else "closes" }} the current budget ({{ (plan.total * 1e6) | fmt('.2f') }} µA against {{ (b.supply_max * 1e6) | fmt('g') }} µA). Its window is in the
summary; what follows from both is for the lead (below).

## Quarter-W fault (DR7)

W ÷ 4 on both pairs as nf ÷ 4 fingers of the same {{ r.constants.w_finger | fmt('g') }} µm ({{ q.n_nf }} and {{ q.p_nf }} fingers), the same current; gm and Cgg from
the tables at four times the density. At {{ q.corner }} (the sized design's least UGF): gm {{ (by_name[q.corner].gm * 1e6) | fmt('.0f') }} → {{ (q.gm * 1e6) | fmt('.0f') }} µS,
Cgg {{ (by_name[q.corner].cgg * 1e15) | fmt('.0f') }} → {{ (q.cgg * 1e15) | fmt('.0f') }} fF, UGF {{ (w.ugf / 1e6) | fmt('.2f') }} → {{ (q.ugf / 1e6) | fmt('.2f') }} MHz.

| corner | gm | Cgg | UGF |
|---|---|---|---|
{% for p in q.points %}
| {{ p.corner }} | {{ (p.gm * 1e6) | fmt('.0f') }} µS | {{ (p.cgg * 1e15) | fmt('.0f') }} fF | {{ (p.ugf / 1e6) | fmt('.2f') }} MHz |
{% endfor %}

Predicted: {{ "caught by spec:ugf at " ~ q.worst_corner ~ " (" ~ ((q.worst_ugf / 1e6) | fmt('.2f')) ~ " MHz < " ~ ((b.f_ugf / 1e6) | fmt('g')) ~ " MHz)" if q.caught else "not caught (least " ~ ((q.worst_ugf / 1e6) | fmt('.2f')) ~ " MHz)" }}.
A patch that keeps nf and cuts each finger to {{ (r.constants.w_finger / 4) | fmt('g') }} µm is outside these tables (their finger is {{ r.constants.w_finger | fmt('g') }} µm).

## For the lead

- The window: a current-reuse stage whose inputs sit at VDD/2 swings at most VGS_n + VSG_p less four V* in all; at ff 125 °C
  that is ±{{ ff_plan.window_centre | fmt('.3f') }} V per side at its centre, against the budget's ±{{ b.window | fmt('g') }} V. The budget's k, Cint and OTA current
  rest on that window (reports/frontend_budget.md: with a ±0.25 V window its table finds no k that meets both the
  current and the resolution rows with the paper's noise allowance).
- The gain: plain cascodes give at most {{ plain_db | max | db }} dB at the centre{% if plain_miss %}; {{ lim | fmt('g') }} dB needs gain enhancement{% endif %}, and boosters at the
  OTA's bandwidth cost {{ (r.plans.boost_p.booster_current * 1e6) | fmt('.1f') }} µA (PMOS side) or {{ (r.plans.boost_both.booster_current * 1e6) | fmt('.1f') }} µA (both). Boosters with a lower unity-gain
  frequency are cheaper but leave a slow doublet; the `toggle` bench would judge that.
- The CMFB on `vcm` puts the outputs at VDD/2, where the PMOS side has the least room at the hot corners; a replica level is
  part of the plan.

## Not done here

- No simulation of the OTA: every gain, window and UGF above is a hand formula on table figures. The loop, toggle and idd
  benches judge the drawn OTA.
- The CMFB, the bias generator (the cascodes' replica), the boosters and the choppers are not sized; their currents are the
  budget's {{ (b.cmfb_bias * 1e6) | fmt('g') }} µA allowance and the boosters' hand estimate.
- Mismatch, noise and phase margin are not computed; the phase margin is held only by the cascodes' fT rule. The UGF's
  load leaves out the output node's own junctions (the cascodes' drains).
- The tables hold one finger width ({{ r.constants.w_finger | fmt('g') }} µm); a device drawn with other fingers is read at its own density only.
