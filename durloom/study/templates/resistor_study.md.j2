{#- reports/resistor_study.md, rendered by durloom.study.report.render_report from the Study record.
    A block in {% filter line %} is one line of the report: its lines joined by single spaces.
    Numbers go through the filters si, tc, tc2, mk, pct_per_v, limit_text and fmt (a Python format
    spec, as in an f-string); the figures the words need come from report._context. -#}
{% from "resistor_study_tables.md.j2" import corner_table, units_lines, x_line, resolution_line %}
{% set kit_note = "the card's TC for xhigh_po was fitted on 1.4 kΩ/sq silicon: the kit's own comment above the
subcircuit in models_resistors.spice says its data come from a lot with 1.4 kΩ/sq and that the model is to be
updated with 2 kΩ/sq silicon" %}
# Resistor temperature study

{% filter line %}
Run: `{{ study.command }}`; commit {{ study.state }}; {{ study.date }}; {{ study.ngspice }}; models
`{{ study.library }}`, sections tt, hh (high resistors) and ll (low). Machine-readable results:
`{{ json_path }}`. Figures below are from this run only.
{% endfilter %}

## Summary

{% filter line %}
{% if all_repairs %}
- Simulated: every repair of `durloom.models` in force (`{{ repair_file }}` in every deck, each run's log
checked for it): the diode rs = 0, xhigh_po's body with its card's TC, noisy bodies (Bench). The rows,
screens, choice and designs below come from these runs.
{% else %}
- Simulated: the diode repair only (`{{ repair_file }}`); this run predates the resistor body repair, so
ngspice reads the resistor bodies as the kit writes them in every figure below.
{% endif %}
{% endfilter %}
{% filter line %}
- Positive: {{ pos['device'] }} w {{ pos['w']|fmt('g') }} µm, simulated TC1 {{ pos['tc1']|tc }} /K about
27 °C (card {{ row_p['cards']['tt'].tc1_27|tc }}). Negative: {{ neg['device'] }} w {{ neg['w']|fmt('g') }}
µm, simulated TC1 {{ neg['tc1']|tc }} /K against {{ row_n['cards']['tt'].tc1_27|tc }} /K by its card
({{ 'screen a agrees' if row_n['screens']['a']['pass'] else '**screen a: ngspice does not follow the card**' }}).
{% if neg['device'] == 'xhigh_po' %}
Its card's TC was fitted on 1.4 kΩ/sq silicon, to be updated with 2 kΩ/sq silicon (the kit's comment,
Candidates).
{% endif %}
{% endfilter %}
{% filter line %}
{% if as_kit is none %}
- As the kit writes the resistor bodies: this run holds no as-kit figure (it has no runs with the diode
repair only).
{% else %}
- As the kit writes the resistor bodies (the diode repair only; the one figure of those runs):
{% for d in as_kit['list'] %}
{{ d['device'] }} w {{ d['w']|fmt('g') }} µm TC1 {{ d['tc1']|tc }} /K{{ ' (flat; card ' ~ d['card_tc1']|tc ~ ')' if d['flat'] else '' }},
noise {{ d['noise_ratio']|fmt('.3f') if d['noise_ratio'] is not none else '—' }} of √(4kT/R){{ '; ' if not loop.last else '.' }}
{% endfor %}
{% if as_kit['worst_resolution'] is not none %}
The base design searched with those curves: worst resolution {{ as_kit['worst_resolution']|mk }} mK rms at
{{ as_kit['corner'] }}, {{ as_kit['current']|si('A') }} at tt 27 °C.
{% else %}
No base design keeps the constraints with those curves: {{ as_kit['error'] }}.
{% endif %}
{% endif %}
{% endfilter %}
{% filter line %}
- Base design (k = 1, the least worst-corner resolution at {{ budget['target']|si('A') }}): Rp
{{ base['rp']|si('Ω') }}, Rn {{ base['rn']|si('Ω') }}, RDAC {{ base['rdac']|si('Ω') }};
{{ base['i_tt'].current|si('A') }} at 1.8 V, tt, 27 °C; worst resolution {{ base['worst'].resolution|mk }} mK
rms at {{ base['worst'].corner }} with the paper's factors (limit {{ res_limit }}, the specification's
resolution row); X {{ base['x_range']['sim'][0]|fmt('+.2f') }} … {{ base['x_range']['sim'][1]|fmt('+.2f') }}.
{% endfilter %}
{% filter line %}
{% if drawn %}
- As drawn at the provisional k = {{ k|fmt('g') }} (durloom.study.budget; table in
`reports/frontend_budget.md`): Rp {{ drawn['u']['rp']['count'] }} × {{ drawn['u']['rp']['device'] }},
Rn {{ drawn['u']['rn']['count'] }} × {{ drawn['u']['rn']['device'] }}, DAC unit
{{ drawn['u']['dac_unit']['count'] }} × {{ drawn['u']['dac_unit']['device'] }} {{ drawn['u']['dac_unit']['w']|fmt('g') }} × {{ drawn['u']['dac_unit']['l']|fmt('g') }} µm (Rp {{ drawn['rp']|si('Ω') }}, Rn {{ drawn['rn']|si('Ω') }},
RDAC {{ drawn['rdac']|si('Ω') }}); bridge and DAC {{ drawn['i_tt'].current|si('A') }} at 1.8 V, tt, 27 °C,
leaving {{ remainder|si('A') }} of the supply_current row's {{ budget['supply_max']|si('A') }} for OTA, CMFB
and bias; worst resolution {{ drawn['worst'].resolution|mk }} mK rms at {{ drawn['worst'].corner }} with the
paper's factors; X
{{ drawn['x_range']['sim'][0]|fmt('+.2f') }} … {{ drawn['x_range']['sim'][1]|fmt('+.2f') }} with simulated TCs,
{{ drawn['x_range']['card'][0]|fmt('+.2f') }} … {{ drawn['x_range']['card'][1]|fmt('+.2f') }} with the card's
TC for {{ neg['device'] }}, {{ drawn['x_range']['split'][0]|fmt('+.2f') }} …
{{ drawn['x_range']['split'][1]|fmt('+.2f') }} with the two types spread apart{{ ' (out of −4…4).' if drawn['split_out'] else '.' }}
{% else %}
- This run holds no design at a scale k: the front end's budget (durloom.study.budget) did not run in it.
{% endif %}
{% endfilter %}
{% filter line %}
{% if noise_bad %}
- Noise (screen b): {% for r in noise_bad %}{{ r['device'] }} w {{ r['w']|fmt('g') }} µm
{{ r['screens']['b']['ratio']|fmt('.3f') }}{{ ', ' if not loop.last else '' }}{% endfor %} of √(4kT/R).
The noise bench must add 4kT/R of each.
{% else %}
- Noise (screen b): every body's noise is √(4kT/R) within {{ ([noise_worst * 100, 0.001]|max)|fmt('.3f') }} %{{ ', xhigh_po\'s and
iso_pw\'s through the repair\'s noisy=1' if all_repairs else '' }}{{ '; as the kit writes them their ratios are
the as-kit line\'s.' if as_kit is not none else '.' }}
{% endif %}
{% endfilter %}
{% if kit_bad %}
{% filter line %}
- Screen (d) with the kit's text as is: currents misread at a terminal away from 0 V for
{% for r in kit_bad %}
{{ r['device'] }} w {{ r['w']|fmt('g') }} µm up to {{ r['screens']['d_kit']['worst']|fmt('.1%') }}{{ ';' if not loop.last else '.' }}
{% endfor %}
With the kit's diode card no bench may read a current through, or balance a node beside, such a terminal.
{% endfilter %}
{% else %}
- Screen (d) with the kit's text as is: every candidate agrees within 1 % in this run.
{% endif %}
{% filter line %}
{% if fixed_bad %}
- Screen (d) with the repair FAILS for
{% for r in fixed_bad %}
{{ r['device'] }} w {{ r['w']|fmt('g') }} µm ({{ r['screens']['d']['worst']|fmt('.2%') }}){{ ',' if not loop.last else ':' }}
{% endfor %}
the repair does not restore KCL there.
{% else %}
- Screen (d) with the repair: every candidate agrees within 1 % (worst {{ worst_d|fmt('.3%') }}). In the
sign-off only a command bench that includes the repair before the sign-off's model header takes it (Choice,
below).
{% endif %}
{% endfilter %}
{% filter line %}
- Supply: iso_pw's voltage terms (av, bv) with the deep n-well at VDD move the base design's balance by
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
{% if all_repairs %}
That is the kit's text; the body repair writes the card's TC into the body's expression with temper about
its tnom, so the simulated TC above is the card's.
{% endif %}
Per section: tt {{ r['cards']['tt'].tc1|tc }}, hh {{ r['cards']['hh'].tc1|tc }}, ll
{{ r['cards']['ll'].tc1|tc }} /K as stated; {{ kit_note }}.
{% endif %}
{% endfilter %}
{% endfor %}

## Screens

Screens a to c and the first column of d: {{ 'every repair in force' if all_repairs else 'the diode repair' }}. Currents in µA, tt, 27 °C.

| device | w (µm) | (a) TC against card | (b) noise at 1 kHz, 27 °C, tt | (c) `.op` | (d) currents, with the repair | (d) currents, kit's text as is |
|---|---|---|---|---|---|---|
{% for r in rows %}
{% set s = r['screens'] %}
{% filter line %}
| {{ r['device'] }} | {{ r['w']|fmt('g') }} | {{ s['a']['text'] }} | {{ s['b']['text'] }} | {{ s['c']['text'] }} |
{{ s['d']['text'] }} | {{ s['d_kit']['text'] }} |
{% endfilter %}
{% endfor %}

{% filter line %}
The sweep's R, read at its 0 V terminal, with the kit's text as is against the repaired, all
{{ n_temps }} temperatures and sections:
{% if kit_r_shift == 0 %}
identical as written (13 significant digits)
{% else %}
within {{ (kit_r_shift * 1e6)|fmt('.2g') }} ppm
{% endif %}
for every candidate{{ ' whose body the repair leaves alone' if moved else '' }}.
{% if moved %}
{% for r in moved %}
{{ r['device'] }} w {{ r['w']|fmt('g') }} µm{{ ' and' if loop.revindex == 2 else (',' if not loop.last else '') }}
{% endfor %}
{{ 'differs' if moved|length == 1 else 'differ' }} by up to {{ (moved|map(attribute='kit_r_shift')|max)|fmt('.1%') }}: the card's
TC, which ngspice drops on the kit's body.
{% endif %}
R, TC and the bridge figures are all read at a 0 V terminal; the diode repair changes the readings at
terminals away from 0 V (screen d).
{% endfilter %}

{% filter line %}
Bias: R at the bridge's own bias against R in the sweep (tt, 27 °C, with the repair). Upper arm: VDD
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
On the simulated TC1 at tt, from the runs with {{ 'every repair' if all_repairs else 'the diode repair' }}:
positive **{{ pos['device'] }} w = {{ pos['w']|fmt('g') }} µm** ({{ pos['tc1']|tc }} /K), negative
**{{ neg['device'] }} w = {{ neg['w']|fmt('g') }} µm** ({{ neg['tc1']|tc }} /K). Two widths of one device
whose TC1s lie within {{ (TIE_BAND * 100)|fmt('g') }} % of the extreme one are a tie, and a tie goes to the
width listed first, the one the design prefers (durloom.study.devices gives the reasons); between devices
a difference within 1e-9 /K goes to the one listed first.
{% for t in ties %}
{{ t['device'] }} w {{ t['w']|fmt('g') }} µm ({{ t['tc1']|tc }} /K) is {{ (t['apart'] * 100)|fmt('.2f') }} %
more {{ t['sense'] }}: a tie, which goes to w {{ t['chosen_w']|fmt('g') }} µm.
{% endfor %}
{% endfilter %}

{% filter line %}
The negative resistor's card states {{ row_n['cards']['tt'].tc1_27|tc }} /K about 27 °C; ngspice gives
{{ neg['tc1']|tc }} /K.
{% if row_n['screens']['a']['pass'] %}
The simulated bridge senses temperature through both resistors, as the card says.
{% else %}
The simulated bridge therefore does not sense temperature through {{ neg['device'] }} as the card says,
and the silicon's sensitivity would differ from the simulation's.
{% endif %}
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
Base design (k = 1). Search: Rn/Rp and RDAC/Rn on a grid, Rp set so that the bridge and DAC draw
{{ budget['target']|si('A') }} at 1.8 V, tt, 27 °C with the ½-LSB unit (budget {{ budget['budget']|si('A') }}:
the {{ budget['source'] }}; the {{ BIAS_MARGIN_UA|fmt('g') }} µA left covers the bias effects above).
Constraint: X within ±{{ base['limit_x']|fmt('g') }} at all ten corners with the simulated TCs (version i)
and with the card's TC for the negative resistor (version ii). Objective: the least worst-corner resolution
of version (i) with the paper's factors (OTA noise {{ OTA_NOISE|fmt('.0%') }} of the resistors' power,
sinc² {{ SINC2_BANDWIDTH|fmt('g') }}× bandwidth; the paper, section III.B), at
{{ (T_CONV * 1e3)|fmt('g') }} ms. Resolution squared times current does not depend on the scale, so this is
the best shape at any current.
{% endfilter %}

{% filter line %}
- Continuous optimum (tt, 27 °C, sweep bias): Rp {{ prop['rp_target']|si('Ω') }}, Rn
{{ prop['rn_target']|si('Ω') }}, RDAC {{ prop['rdac_target']|si('Ω') }} (DAC unit
{{ (DAC_UNITS * prop['rdac_target'])|si('Ω') }}); worst resolution {{ worst_target.resolution|mk }}
mK rms at {{ worst_target.corner }}.
{% endfilter %}
{{ units_lines(base) -}}
{% filter line %}
- Bridge and DAC current at 1.8 V, tt, 27 °C: {{ base['i_tt'].current|si('A') }} against the budget
{{ budget['budget']|si('A') }}, {{ 'within it' if base['i_tt'].current <= budget['budget'] else '**over it**' }};
the most at any corner: {{ base['i_max'].current|si('A') }} at {{ base['i_max'].corner }}.
{% endfilter %}
{{ resolution_line(base, res_limit, res_max) -}}
{{ x_line(base) -}}
{% if drawn %}
{% set ch = study.budget.choice if study.budget is not none else none %}

### As drawn at the provisional k = {{ k|fmt('g') }}

{% filter line %}
The front end's budget (durloom.study.budget; its table against k, assumptions and choice in
`reports/frontend_budget.md`) scales every resistor of the base design by k.
{% if ch is not none %}
Provisional k = {{ ch.k|fmt('g') }} under a window of ±{{ ch.window|fmt('g') }} V per side: tightest margin
{{ ch.tightest }}, {{ (ch.margins[ch.tightest] * 100)|fmt('.1f') }} %;
{{ 'every margin reaches' if ch.met else '**not every margin reaches**' }} {{ (ch.asked * 100)|fmt('g') }} %.
{% endif %}
The units as drawn take an even count per resistor: the bridge interdigitates the two arms' units
(ABBA){{ '.' if drawn['counts_even'] else ', and **the count of Rp or Rn below is odd**.' }}
{% endfilter %}

{{ units_lines(drawn) -}}
{% filter line %}
- Bridge and DAC current at 1.8 V, tt, 27 °C: {{ drawn['i_tt'].current|si('A') }}; the remainder of the
supply_current row's {{ budget['supply_max']|si('A') }} for OTA, CMFB and bias at tt, 27 °C:
**{{ remainder|si('A') }}**. The most at any corner: {{ drawn['i_max'].current|si('A') }} at
{{ drawn['i_max'].corner }} (the specification's supply row holds at tt_27 only).
{% endfilter %}
{{ resolution_line(drawn, res_limit, res_max) -}}
{{ x_line(drawn) -}}
{% endif %}
{% filter line %}
- Units for the schematic, in steps of {{ (UNIT_STEP * 1e3)|fmt('g') }} nm (the array primitive centres
each unit on the kit's {{ (GRID * 1e3)|fmt('g') }} nm grid){{ ': all on that step.' if shown['grid_ok'] else ': **not all on that step**.' }}
Unit resistances are scaled from the swept geometry by effective length (the card's length offset;
heads and contacts ignored, under 1 %); the benches use the extracted netlist.
{% endfilter %}
{% filter line %}
- Worst DAC error current of one step, VDD / (8 RDAC), over the ten corners and versions (i) and (ii),
{{ 'as drawn' if drawn else 'base design' }}: {{ shown['max_step']|si('A') }} (half a step:
{{ (shown['max_step'] / 2)|si('A') }}).
{% endfilter %}
{% filter line %}
- Bias (tt, 27 °C, {{ 'as drawn' if drawn else 'base design' }}): with R at the bridge's own bias (table
above; RDAC left at the sweep's) X is {{ x_sump|fmt('+.2f') }} on the arm with {{ pos['device'] }} on top and
{{ x_sumn|fmt('+.2f') }} on the arm with it below, against {{ x_sweep|fmt('+.2f') }} from the sweep: the two
arms differ by {{ (x_sump - x_sumn)|abs|fmt('.2f') }} units in simulation.
{% endfilter %}

{% include "resistor_study_supply.md.j2" %}

{% set which = 'as drawn, k = ' ~ k|fmt('g') if drawn else 'base design, k = 1' %}
### Version (i): simulated TCs, the ten corners ({{ which }})

{{ corner_table(shown['tables']['sim']) }}
### Version (ii): the card's TC for {{ neg['device'] }} (Rn and RDAC), simulated for {{ pos['device'] }} ({{ which }})

{{ corner_table(shown['tables']['card']) }}
### Version (iii): the two resistor types spread apart, 1.8 V ({{ which }})

{% filter line %}
{{ pos['device'] }} in one section and {{ neg['device'] }} in the other; sim and card (the negative
resistor's TC by its card) alternate. Names: p<section>_n<section>_<T>.
{% endfilter %}

{{ corner_table(shown['tables']['split']) }}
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
- {{ name }}: current with the REPAIR {{ s['d']['text'] }}.
{% endif %}
{% if not s['d_kit']['pass'] %}
- {{ name }}: current with the kit's text as is {{ s['d_kit']['text'] }} (the kit's diode fault; with the repair it agrees).
{% endif %}
{% endfor %}
{% filter line %}
- A comparison of the supply branch with the sense resistor alone does not show the diode fault: with
the kit's card those two agree for every device (one branch, no kit diode on its node); the resistor's own
current, read at its return or at a 0 V terminal, is what differs (screen d, kit's text; durloom design
note, section 4).
{% endfilter %}
{% filter line %}
- The repairs are generated from the kit at run time and checked strictly (`durloom.models`: each cut
subcircuit found once and changed only at its named tokens, the include before the kit's first model line
in every deck, the runs' logs as the Bench says). A kit whose text changes stops the study until the repair
is looked at again. That ngspice keeps the first definition of a redefined subcircuit rests on ngspice's
behaviour, which tests/test_models.py checks, and on screen (d) passing with the repair.
{% endfilter %}
{% if xhigh_po %}
{% filter line %}
- The simulated xhigh_po {{ 'follows' if xhigh_po['screens']['a']['pass'] else 'does not follow' }} its card
(screen a), whose TC was fitted on 1.4 kΩ/sq silicon; whether it holds for 2 kΩ/sq silicon is not known
here.
{% endfilter %}
{% endif %}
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
