{#- The supply dependence of reports/resistor_study.md (durloom.study.report.render_report): iso_pw's
    voltage terms and the bridge's balance per volt of VDD against the supply_sensitivity row. -#}
### Supply dependence: iso_pw's voltage terms and the supply_sensitivity row

{% filter line %}
iso_pw's card ({{ terms['source'] }}) scales R by (1 − av·|V(r0) − V(r1)|)·(1 + bv·(V(b) − min(V(r0),
V(r1)))): av = {{ terms['av']|fmt('g') }} /V on the voltage across the body, bv = {{ terms['bv']|fmt('g') }}
/V on the deep n-well above the lower terminal. With the deep n-well at VDD and the summing nodes at
VDD/2 (durloom design note, section 4), the upper arm has VDD/2 across and the well VDD/2 above its lower
terminal; the lower arm VDD/2 across and the well VDD above.
{% endfilter %}

{% filter line %}
- Upper arm against lower arm ({{ pos['device'] }} w {{ pos['w']|fmt('g') }} µm, tt, 27 °C, 1.8 V):
{{ (row_p['bias_upper'] / row_p['bias_lower'])|fmt('.4f') }} simulated; the card's formula gives
{{ card_ratio|fmt('.4f') }} (the av term is the same in both).
{% endfilter %}
{% filter line %}
- R per volt of VDD (1.6 to 2.0 V, tt, 27 °C): upper arm {{ (sl_p['upper'] * 100)|fmt('+.3f') }} %/V,
lower arm {{ (sl_p['lower'] * 100)|fmt('+.3f') }} %/V simulated; the card's formula at 1.8 V:
{{ (card_slopes['upper'] * 100)|fmt('+.3f') }} and {{ (card_slopes['lower'] * 100)|fmt('+.3f') }} %/V. For
{{ neg['device'] }} w {{ neg['w']|fmt('g') }} µm: {{ (sl_n['upper'] * 100)|fmt('+.3f') }} and
{{ (sl_n['lower'] * 100)|fmt('+.3f') }} %/V.
{% endfilter %}
{% filter line %}
- The base design (Rp {{ prop['rp']|si('Ω') }}, Rn {{ prop['rn']|si('Ω') }}, RDAC
{{ prop['rdac']|si('Ω') }}), tt, 27 °C: X moves {{ b['sump']['dx_dv']|fmt('+.4f') }} /V at sump and
{{ b['sumn']['dx_dv']|fmt('+.4f') }} /V at sumn against {{ b['sump']['dx_dt']|fmt('+.4f') }} and
{{ b['sumn']['dx_dt']|fmt('+.4f') }} /K: {{ b['sump']['k_per_v']|fmt('+.2f') }} and
{{ b['sumn']['k_per_v']|fmt('+.2f') }} K/V; the bridge (the mean of the two nodes, which the
differential integrator balances together): **{{ b['bridge']['k_per_v']|fmt('+.2f') }} K/V**
({{ mk_per_v|fmt('+.0f') }} mK/V). Scaled by k the figure is the same to first order (below), so it
holds for the design as drawn.
{% endfilter %}
{% filter line %}
- With the card's TC for {{ neg['device'] }} (version ii) the bridge senses {{ bc['dx_dt']|fmt('+.4f') }}
/K and the figure is {{ bc['k_per_v']|fmt('+.2f') }} K/V ({{ (bc['k_per_v'] * 1e3)|fmt('+.0f') }} mK/V).
{% endfilter %}
{% filter line %}
- The stretch row supply_sensitivity allows {{ sup['limit']['min']|fmt('g') }} …
{{ sup['limit']['max']|fmt('g') }} {{ sup['limit']['unit'] }} (the specification); this is
{{ times|fmt('.0f') }} times that (version ii: {{ times_card|fmt('.0f') }} times). With the deep n-well
at VDD the row is plainly out of reach: the figure comes from the card's own voltage terms, not from a
numerical effect, and to first order it is Rp's mean change per volt over (TCp − TCn), whatever the
values of Rp, Rn and RDAC. Only a change of design moves it (how the deep n-well is biased, or another
positive resistor); this study does not size one.
{% endfilter %}
{% filter line %}
- Method: R of each resistor at its arm's bias at 1.6, 1.8 and 2.0 V from the same decks (no sense
resistor, with the repair); RDAC takes the mean of Rn's upper and lower factors (a DAC unit sits between
VDD or VSS and a node); dX/dT from the sweep's R(T) at ±1 K about 27 °C.
{% endfilter %}
