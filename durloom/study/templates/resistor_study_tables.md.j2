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
