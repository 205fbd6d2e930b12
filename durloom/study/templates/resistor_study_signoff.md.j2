{#- What the sign-off's benches take of the repair: one paragraph of reports/resistor_study.md
    (section Choice), also rendered alone by durloom.study.report.signoff_repair_text. must: the
    bench rule's devices (durloom.models.NEEDS_REPAIR); in_kit: those whose kit subcircuit holds a
    repaired diode; in_body: those whose body the run's repair rewrites; unrepaired: "<device>'s TC
    and noise" for each that screens a or b fail; unlisted: found wrong here but not in the rule; spare: in the rule but found right here. -#}
{% filter line %}
The sign-off and the repair. In the sign-off a plain deck gets the kit's models first, and an include
after them is ignored (ngspice keeps the first definition of a subcircuit), so a plain bench runs the
kit's text as is. Only a command bench whose deck includes the repair before the sign-off's model
header ($SIGNOFF_HEADER) takes it, and it leaves the header's models_resistors.spice out, which the body
repair replaces (durloom.bench.repaired). The project's `bridge` bench (signoff/frontend.toml) is such a
command bench.
{% if must %}
Every later bench that simulates {{ must|either }} must be one too (durloom design note, sections 4 and 7).
{% endif %}
{% if in_kit %}
{{ in_kit|both }} hold pw2dn or pd2nw in their kit subcircuits, which the diode repair replaces.
{% endif %}
{% if in_body %}
{{ in_body|both }} hold the bodies that the body repair rewrites.
{% endif %}
{% if unrepaired %}
{{ unrepaired|both }} disagree with the cards in ngspice in this run (screens a and b).
{% endif %}
{% if unlisted %}
**This run finds {{ unlisted|both }} wrong in ngspice, which the bench rule does not list.**
{% endif %}
{% if spare %}
The bench rule also lists {{ spare|both }}, which this run finds in agreement with the cards and free
of the repaired diodes.
{% endif %}
{% endfilter %}
