{#- The corner table of reports/resistor_study.md: one row per figure of durloom.study.design's
    CornerFigures; `table` is (rows, notes) from durloom.study.report._noted, rows as (figure, mark). -#}
{% macro corner_table(table) %}
{% set rows, notes = table %}
| corner | Rp section | Rn section | T (°C) | VDD (V) | Rp | Rn | RDAC | TCp local (/K) | TCn local (/K) | X | resolution, bridge (mK rms) | with OTA and sinc² (mK rms) | bridge + DAC at 1.8 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
{% for f, mark in rows %}
{% filter line %}
| {{ f.corner }} | {{ f.section_p }} | {{ f.section_n }} | {{ f.temp|fmt('g') }} | {{ f.vdd|fmt('g') }} |
{{ f.rp|si('Ω') }} | {{ f.rn|si('Ω') }} | {{ f.rdac|si('Ω') }} | {{ f.tcp|tc }} | {{ f.tcn|tc }} |
{{ f.x|fmt('+.2f') }}{{ '' if f.x|abs <= DAC_UNITS / 2 else ' **out of range**' }} |
{{ f.resolution_bridge|mk }}{{ mark }} | {{ f.resolution|mk }}{{ mark }} | {{ f.current|si('A') }} |
{% endfilter %}
{% endfor %}
{% if notes %}

{% for note in notes %}
[{{ loop.index }}] {{ note }}.
{% endfor %}
{% endif %}
{% endmacro %}

{#- One design's lines (report._design, `d`): its units, its worst resolution, its X. Each line of
    the report ends in a newline; call them as {{ macro(...) -}}. -#}
{% macro units_lines(d) %}
{% for key, name in (('rp', 'Rp'), ('rn', 'Rn')) %}
{% filter line %}
- {{ name }}: {{ d['u'][key]['count'] }} × {{ d['u'][key]['device'] }} w {{ d['u'][key]['w']|fmt('.3f') }} µm, l
{{ d['u'][key]['l']|fmt('.3f') }} µm ({{ d['u'][key]['r_unit']|si('Ω') }} each, {{ d['u'][key]['r_total']|si('Ω') }}).
{% endfilter %}
{% endfor %}
{% filter line %}
- DAC unit: {{ d['u']['dac_unit']['count'] }} × {{ d['u']['dac_unit']['device'] }} w {{ d['u']['dac_unit']['w']|fmt('.3f') }} µm, l
{{ d['u']['dac_unit']['l']|fmt('.3f') }} µm in series, {{ d['u']['dac_unit']['r_total']|si('Ω') }};
RDAC = unit / {{ DAC_UNITS }} = {{ d['rdac']|si('Ω') }}. The ½-LSB unit is two DAC units in series.
{% endfilter %}
{% endmacro %}

{% macro resolution_line(d, res_limit, res_max) %}
{% filter line %}
- Worst resolution, version (i): {{ d['worst'].resolution|mk }} mK rms with the factors
({{ d['worst'].resolution_bridge|mk }} mK bridge only) at {{ d['worst'].corner }}; the resolution row's limit
is {{ res_limit }} (the specification): {{ 'met.' if d['worst'].resolution <= res_max else '**not met**.' }}
{% endfilter %}
{% endmacro %}

{% macro x_line(d) %}
{% filter line %}
- X: version (i) {{ d['x_range']['sim'][0]|fmt('+.2f') }} … {{ d['x_range']['sim'][1]|fmt('+.2f') }}; version
(ii) {{ d['x_range']['card'][0]|fmt('+.2f') }} … {{ d['x_range']['card'][1]|fmt('+.2f') }} (design limit
±{{ d['limit_x']|fmt('g') }}{{ '' if d['x_in'] else ', **exceeded**' }}); version (iii) {{ d['x_range']['split'][0]|fmt('+.2f') }} …
{{ d['x_range']['split'][1]|fmt('+.2f') }}{{ ' — **version (iii) leaves −4…4**.' if d['split_out'] else ' — all within −4…4.' }}
{% endfilter %}
{% endmacro %}
