{#- reports/resistor_study.md, rendered by durloom.study.report.render_report from the Study record.
    A block in {% filter line %} is one line of the report: its lines joined by single spaces.
    Numbers go through the filters si, tc, tc2, mk, pct_per_v, limit_text and fmt (a Python format
    spec, as in an f-string); the figures the words need come from report._context. -#}
{% from "resistor_study_tables.md.j2" import corner_table %}
# Resistor temperature study

{% filter line %}
Run: `{{ study.command }}`; commit {{ study.state }}; {{ study.date }}; {{ study.ngspice }}; models
`{{ study.library }}`, sections tt, hh (high resistors) and ll (low). Machine-readable results:
`{{ json_path }}`. Figures below are from this run only.
{% endfilter %}

## Summary

{% filter line %}
- Positive: {{ pos['device'] }} w {{ pos['w']|fmt('g') }} µm, simulated TC1 {{ pos['tc1']|tc }} /K about
27 °C (card {{ row_p['cards']['tt'].tc1_27|tc }}). Negative: {{ neg['device'] }} w {{ neg['w']|fmt('g') }}
µm, simulated TC1 {{ neg['tc1']|tc }} /K — flat in ngspice — against {{ row_n['cards']['tt'].tc1_27|tc }}
/K by its card.
{% endfilter %}
{% filter line %}
- Proposed (tt, 27 °C): Rp {{ prop['rp']|si('Ω') }}, Rn {{ prop['rn']|si('Ω') }}, RDAC
{{ prop['rdac']|si('Ω') }} (DAC unit {{ (DAC_UNITS * prop['rdac'])|si('Ω') }}); bridge and DAC
{{ i_tt.current|si('A') }} at 1.8 V; worst resolution {{ worst.resolution|mk }} mK rms at
{{ worst.corner }} with the paper's factors (limit {{ study.limits['resolution']|limit_text }}, the
specification's resolution row); X {{ x_range['sim'][0]|fmt('+.2f') }} … {{ x_range['sim'][1]|fmt('+.2f') }}
with simulated TCs, {{ x_range['card'][0]|fmt('+.2f') }} … {{ x_range['card'][1]|fmt('+.2f') }} with the
card's TC for {{ neg['device'] }}, {{ x_range['split'][0]|fmt('+.2f') }} …
{{ x_range['split'][1]|fmt('+.2f') }} with the two types spread apart{{ ' (out of −4…4).' if split_out else '.' }}
{% endfilter %}
{% if noiseless %}
- Noiseless bodies in ngspice: {{ noiseless|join(', ') }}. The noise bench must add 4kT/R of each.
{% endif %}
{% if kit_bad %}
{% filter line %}
- Screen (d) with the kit's diode card as is: currents misread at a terminal away from 0 V for
{% for r in kit_bad %}
{{ r['device'] }} w {{ r['w']|fmt('g') }} µm up to {{ r['screens']['d_kit']['worst']|fmt('.1%') }}{{ ';' if not loop.last else '.' }}
{% endfor %}
With that card no bench may read a current through, or balance a node beside, such a terminal.
{% endfilter %}
{% else %}
- Screen (d) with the kit's diode card as is: every candidate agrees within 1 % in this run.
{% endif %}
{% if fixed_bad %}
{% filter line %}
- Screen (d) with the repaired diode card FAILS for
{% for r in fixed_bad %}
{{ r['device'] }} w {{ r['w']|fmt('g') }} µm ({{ r['screens']['d']['worst']|fmt('.2%') }}){{ ',' if not loop.last else ':' }}
{% endfor %}
the repair does not restore KCL there.
{% endfilter %}
{% else %}
{% filter line %}
- Screen (d) with the repaired diode card (`durloom.models`, rs = 0 on pw2dn and pd2nw): every candidate
agrees within 1 % (worst {{ worst_d|fmt('.3%') }}). The choice, the fits and the bridge below come from
these runs: each of their decks includes the repair, and each run's log shows it taken. In the sign-off
only a command bench that includes the repair before the sign-off's model header takes it (Choice,
below).
{% endfilter %}
{% endif %}
{% filter line %}
- Supply: iso_pw's voltage terms (av, bv) with the deep n-well at VDD move the proposed bridge's balance by
{{ b['bridge']['k_per_v']|fmt('+.2f') }} K/V (tt, 27 °C, 1.6 to 2.0 V; {{ bc['k_per_v']|fmt('+.2f') }} K/V
with the card's TC for {{ neg['device'] }}); the stretch row supply_sensitivity
({{ sup['limit']['min']|fmt('g') }} … {{ sup['limit']['max']|fmt('g') }} {{ sup['limit']['unit'] }}) is
plainly out of reach unless the design changes.
{% endfilter %}

## Bench

{% include "resistor_study_bench.md.j2" %}

## Candidates

{% filter line %}
R at 27 °C is the sweep interpolated (cubic spline), 0.1 V across. Simulated TCs are about 27 °C; the
card's as stated and re-expanded about 27 °C (tt section; xhigh_po's depends on the section).
{% endfilter %}

| device | w × l (µm) | R(27 °C) tt | hh | ll | sim TC1 tt (/K) | sim TC2 tt (/K²) | sim TC1 hh | sim TC1 ll | fit residual (max) | card TC1, TC2 as stated | card TC1 about 27 °C | card TC2 about 27 °C |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
{% for r in rows %}
{% set f, c = r['fits'], r['cards']['tt'] %}
{% filter line %}
| {{ r['device'] }} | {{ r['w']|fmt('g') }} × {{ r['l']|fmt('g') }} | {{ r['r27']['tt']|si('Ω') }} |
{{ r['r27']['hh']|si('Ω') }} | {{ r['r27']['ll']|si('Ω') }} | {{ f['tt'].tc1|tc }} | {{ f['tt'].tc2|tc2 }} |
{{ f['hh'].tc1|tc }} | {{ f['ll'].tc1|tc }} | {{ (f['tt'].max_residual * 1e6)|fmt('.1f') }} ppm |
{{ c.tc1|tc }}, {{ c.tc2|tc2 }}{{ ' at ' ~ c.tnom|fmt('g') ~ ' °C' if c.tnom is not none else ', no Tnom' }} |
{{ c.tc1_27|tc }} | {{ c.tc2_27|tc2 }} |
{% endfilter %}
{% endfor %}

Where each card states its TC (kit file `libs.tech/combined/continuous/models_resistors.spice`):

{% for r in card_rows %}
{% set c = r['cards']['tt'] %}
{% filter line %}
- {{ r['device'] }}: {{ c.source.split(', ', 1)[1] }}. {{ c.note|upper_first }}.
{% if r['device'] == 'xhigh_po' %}
Per section: tt {{ r['cards']['tt'].tc1|tc }}, hh {{ r['cards']['hh'].tc1|tc }}, ll
{{ r['cards']['ll'].tc1|tc }} /K as stated.
{% endif %}
{% endfilter %}
{% endfor %}

## Screens

Screens a to c and the repaired column of d: the repaired diode card. Currents in µA, tt, 27 °C.

| device | w (µm) | (a) TC against card | (b) noise at 1 kHz, 27 °C, tt | (c) `.op` | (d) currents, repaired diode card | (d) currents, kit's diode card as is |
|---|---|---|---|---|---|---|
{% for r in rows %}
{% set s = r['screens'] %}
{% filter line %}
| {{ r['device'] }} | {{ r['w']|fmt('g') }} | {{ s['a']['text'] }} | {{ s['b']['text'] }} | {{ s['c']['text'] }} |
{{ s['d']['text'] }} | {{ s['d_kit']['text'] }} |
{% endfilter %}
{% endfor %}

{% filter line %}
The sweep's R, read at its 0 V terminal, with the kit's card as is against the repaired card, all
{{ n_temps }} temperatures and sections:
{% if kit_r_shift == 0 %}
identical as written (13 significant digits) for every candidate.
{% else %}
within {{ (kit_r_shift * 1e6)|fmt('.2g') }} ppm over all candidates.
{% endif %}
R, TC and the bridge figures are all read at a 0 V terminal; the repair changes the readings at terminals
away from 0 V (screen d).
{% endfilter %}

{% filter line %}
Bias: R at the bridge's own bias against R in the sweep (tt, 27 °C, repaired diode card). Upper arm: VDD
to VDD/2; lower arm: VDD/2 to 0 V; wells at VDD, substrate terminals at 0 V; no sense resistor. The ratios
are at VDD = {{ V_HIGH|fmt('g') }} V; the slopes are ln(R(2.0 V)/R(1.6 V))/0.4 V, the supply step of the
specification's supply_sensitivity row.
{% endfilter %}

| device | w (µm) | upper arm / sweep | lower arm / sweep | upper / lower | upper arm, per V of VDD | lower arm, per V of VDD | body current at 27 °C (sweep) |
|---|---|---|---|---|---|---|---|
{% for r in rows %}
{% set sl = slopes[loop.index0] %}
{% filter line %}
| {{ r['device'] }} | {{ r['w']|fmt('g') }} | {{ r['bias_upper']|fmt('.4f') }} | {{ r['bias_lower']|fmt('.4f') }} |
{{ (r['bias_upper'] / r['bias_lower'])|fmt('.4f') }} | {{ sl['upper']|pct_per_v }} | {{ sl['lower']|pct_per_v }} |
{{ r['body_current']|si('A', 3) }} |
{% endfilter %}
{% endfor %}

## Choice

{% filter line %}
On the simulated TC1 at tt, from the runs with the repaired diode card (each of their decks includes the
repair, and each run's log shows it taken): positive **{{ pos['device'] }} w = {{ pos['w']|fmt('g') }}
µm** ({{ pos['tc1']|tc }} /K), negative **{{ neg['device'] }} w = {{ neg['w']|fmt('g') }} µm**
({{ neg['tc1']|tc }} /K). A tie within 1e-9 /K goes to the row listed first (the narrower width).
{% endfilter %}

{% filter line %}
The negative resistor's card states {{ row_n['cards']['tt'].tc1_27|tc }} /K about 27 °C; ngspice gives
{{ neg['tc1']|tc }} /K. The simulated bridge therefore senses temperature through {{ pos['device'] }}
alone, and the silicon's sensitivity would be larger than the simulation's.
{% endfilter %}

{% include "resistor_study_signoff.md.j2" %}
{% if study.alternative is not none %}
{% set alt = study.alternative %}

{% if 'error' in alt %}
{% filter line %}
{{ pos['device'] }} misreads its current in ngspice (screen d). The most positive candidate that reads
true, {{ alt['device'] }} w = {{ alt['w']|fmt('g') }} µm ({{ alt['tc1']|tc }} /K), gives no bridge within
the constraints: {{ alt['error'] }}.
{% endfilter %}
{% else %}
{% set a, wf = alt['proposal'], alt['worst'] %}
{% filter line %}
{{ pos['device'] }} misreads its current in ngspice (screen d). For comparison, the most positive
candidate that reads true, {{ alt['device'] }} w = {{ alt['w']|fmt('g') }} µm ({{ alt['tc1']|tc }} /K),
with {{ neg['device'] }} under the same search: Rp {{ a['rp']|si('Ω') }}, Rn {{ a['rn']|si('Ω') }}, RDAC
{{ a['rdac']|si('Ω') }}; worst resolution {{ wf['resolution']|mk }} mK rms with the factors
({{ wf['resolution_bridge']|mk }} mK bridge only) at {{ wf['corner'] }}, against the {{ res_limit }} row.
{% endfilter %}
{% endif %}
{% endif %}

## Proposed bridge and DAC

{% filter line %}
Search: Rn/Rp and RDAC/Rn on a grid, Rp set so that the bridge and DAC draw {{ budget['target']|si('A') }}
at 1.8 V, tt, 27 °C with the ½-LSB unit (budget {{ budget['budget']|si('A') }}: the {{ budget['source'] }};
the {{ BIAS_MARGIN_UA|fmt('g') }} µA left covers the bias effects above). Constraint: X within
±{{ (DAC_UNITS / 2 - prop['margin'])|fmt('g') }} at all ten corners with the simulated TCs (version i) and
with the card's TC for the negative resistor (version ii). Objective: the least worst-corner resolution
of version (i) with the paper's factors (OTA noise {{ OTA_NOISE|fmt('.0%') }} of the resistors' power,
sinc² {{ SINC2_BANDWIDTH|fmt('g') }}× bandwidth; the paper, section III.B), at
{{ (T_CONV * 1e3)|fmt('g') }} ms.
{% endfilter %}

{% filter line %}
- Continuous optimum (tt, 27 °C, sweep bias): Rp {{ prop['rp_target']|si('Ω') }}, Rn
{{ prop['rn_target']|si('Ω') }}, RDAC {{ prop['rdac_target']|si('Ω') }} (DAC unit
{{ (DAC_UNITS * prop['rdac_target'])|si('Ω') }}); worst resolution {{ prop['worst_resolution_target']|mk }}
mK rms.
{% endfilter %}
{% for key, name in (('rp', 'Rp'), ('rn', 'Rn')) %}
{% filter line %}
- {{ name }}: {{ u[key]['count'] }} × {{ u[key]['device'] }} w {{ u[key]['w']|fmt('.3f') }} µm, l
{{ u[key]['l']|fmt('.3f') }} µm ({{ u[key]['r_unit']|si('Ω') }} each, {{ u[key]['r_total']|si('Ω') }}).
{% endfilter %}
{% endfor %}
{% filter line %}
- DAC unit (proposal only): {{ u['dac_unit']['count'] }} × the Rn unit in series,
{{ u['dac_unit']['r_total']|si('Ω') }}; RDAC = unit / 8 = {{ prop['rdac']|si('Ω') }}. The ½-LSB unit is
two DAC units in series.
{% endfilter %}
{% filter line %}
- For the schematic, in steps of {{ (UNIT_STEP * 1e3)|fmt('g') }} nm (the array primitive centres each
unit on the kit's {{ (GRID * 1e3)|fmt('g') }} nm grid): Rp unit w = {{ u['rp']['w']|fmt('.3f') }} µm,
l = {{ u['rp']['l']|fmt('.3f') }} µm; Rn and DAC unit w = {{ u['rn']['w']|fmt('.3f') }} µm,
l = {{ u['rn']['l']|fmt('.3f') }} µm{{ ' (all four on that step).' if grid_ok else ' — **not all on that step**.' }}
{% endfilter %}
{% filter line %}
- Unit resistances are scaled from the swept geometry by effective length (the card's length offset;
heads and contacts ignored, under 1 %). They are a proposal for the schematic; the benches use the
extracted netlist.
{% endfilter %}
{% filter line %}
- Worst DAC error current of one step, VDD / (8 RDAC), over the ten corners and both versions:
{{ max_step|si('A') }} (half a step: {{ (max_step / 2)|si('A') }}).
{% endfilter %}
{% filter line %}
- Bridge and DAC current at 1.8 V, tt, 27 °C: {{ i_tt.current|si('A') }} against the budget
{{ budget['budget']|si('A') }}, {{ 'within it' if i_tt.current <= budget['budget'] else '**over it**' }};
the most at any corner: {{ i_max.current|si('A') }} at {{ i_max.corner }} (the specification's supply row
holds at tt_27 only).
{% endfilter %}
{% filter line %}
- Worst resolution, version (i): {{ worst.resolution|mk }} mK rms with the factors
({{ worst.resolution_bridge|mk }} mK bridge only) at {{ worst.corner }}; the resolution row's limit is
{{ res_limit }} (the specification):
{{ 'met.' if worst.resolution * 1e3 <= study.limits['resolution']['max'] else '**not met**.' }}
{% endfilter %}
{% filter line %}
- X: version (i) {{ x_range['sim'][0]|fmt('+.2f') }} … {{ x_range['sim'][1]|fmt('+.2f') }}; version (ii)
{{ x_range['card'][0]|fmt('+.2f') }} … {{ x_range['card'][1]|fmt('+.2f') }}; version (iii)
{{ x_range['split'][0]|fmt('+.2f') }} …
{{ x_range['split'][1]|fmt('+.2f') }}{{ ' — **version (iii) leaves −4…4**.' if split_out else ' — all within −4…4.' }}
{% endfilter %}
{% filter line %}
- Bias (tt, 27 °C): with R at the bridge's own bias (table above; RDAC left at the sweep's) X is
{{ x_sump|fmt('+.2f') }} on the arm with {{ pos['device'] }} on top and {{ x_sumn|fmt('+.2f') }} on the arm
with it below, against {{ x_sweep|fmt('+.2f') }} from the sweep: the two arms differ by
{{ (x_sump - x_sumn)|abs|fmt('.2f') }} units in simulation.
{% endfilter %}

{% include "resistor_study_supply.md.j2" %}

### Version (i): simulated TCs, the ten corners (values of the units above)

{{ corner_table(tables['sim']) }}
### Version (ii): the card's TC for {{ neg['device'] }} (Rn and RDAC), simulated for {{ pos['device'] }}

{{ corner_table(tables['card']) }}
### Version (iii): the two resistor types spread apart, 1.8 V

{% filter line %}
{{ pos['device'] }} in one section and {{ neg['device'] }} in the other; sim and card (the negative
resistor's TC by its card) alternate. Names: p<section>_n<section>_<T>.
{% endfilter %}

{{ corner_table(tables['split']) }}
The continuous optimum before rounding to units gives {{ worst_target.resolution|mk }} mK at {{ worst_target.corner }}.

## What disagrees, and what is not covered

{% for r in rows %}
{% set s, name = r['screens'], r['device'] ~ ' w ' ~ r['w']|fmt('g') ~ ' µm' %}
{% if not s['a']['pass'] %}
- {{ name }}: TC disagrees with its card: {{ s['a']['text'] }}.
{% endif %}
{% if not s['b']['pass'] %}
- {{ name }}: noise {{ s['b']['text'] }}. The noise bench must add 4kT/R of this body.
{% endif %}
{% if not s['c']['pass'] %}
- {{ name }}: `.op` {{ s['c']['text'] }}.
{% endif %}
{% if not s['d']['pass'] %}
- {{ name }}: current with the REPAIRED diode card {{ s['d']['text'] }}.
{% endif %}
{% if not s['d_kit']['pass'] %}
- {{ name }}: current with the kit's diode card as is {{ s['d_kit']['text'] }} (the kit's fault; the repaired card agrees).
{% endif %}
{% endfor %}
{% filter line %}
- Design review DR10 compared the supply branch with the sense resistor only. With the kit's card those
two agree for every device (one branch, no kit diode on its node); the resistor's own current, read at
its return or at a 0 V terminal, is what differs (screen d, kit card).
{% endfilter %}
{% filter line %}
- The repair is generated from the kit at run time and checked strictly (both subcircuits once each, the
rs line exactly once in each and exactly as expected, the include before the `.lib` line in every deck,
ngspice's redefinition warnings in every log). A kit whose diode text changes stops the study until the
repair is looked at again. ngspice's warning names the subcircuit, not the definition it kept: that the
first one is kept rests on ngspice's behaviour, which tests/test_models.py checks (included after the
`.lib` line the repair leaves the fault), and on screen (d) passing with the repaired card.
{% endfilter %}
{% filter line %}
- ngspice ignores `tref = 30` on the diffusion resistors' R models (it warns 'unrecognized parameter
(tref) - ignored') and applies their TCs about TNOM 27 °C; their R(27 °C) is therefore the card's
R(30 °C).
{% endfilter %}
{% filter line %}
- R, TC and the bridge figures come from the sweep bias (0.1 V across); the bias table above gives the
change at the bridge's own bias. Where upper and lower arm differ, the two bridge arms are not equal in
simulation.
{% endfilter %}
{% filter line %}
- The bridge figures use the paper's equations with R and TC from the swept units scaled by length;
interconnect, the DAC switches and mismatch are not in them.
{% endfilter %}
- Version (iii) is reported, not designed for: the specification's corners move both resistor types together.
