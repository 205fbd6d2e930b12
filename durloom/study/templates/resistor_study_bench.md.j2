{#- The Bench section of reports/resistor_study.md (durloom.study.report.render_report): the decks,
    the sweep, the bodies, the model texts, the fit and the screens. -#}
{% filter line %}
- One deck per device, width, section and model text: {{ rows|length * SECTIONS|length * texts }} decks
({{ rows|length * SECTIONS|length }} of each of {{ texts }} model texts), each one ngspice process with one
thread in its own folder under `{{ runs }}/`.
{% endfilter %}
{% filter line %}
- Sweep: `.dc temp {{ T_START|fmt('g') }} {{ T_STOP|fmt('g') }} {{ T_STEP|fmt('g') }}` ({{ n_temps }}
temperatures). The resistor sits between a {{ V_SWEEP|fmt('g') }} V source and a 0 V ammeter;
R = {{ V_SWEEP|fmt('g') }} V / I(ammeter). {{ V_SWEEP|fmt('g') }} V keeps the voltage terms of
xhigh_po's body and of iso_pw's (av) within 0.2 % of zero bias and the dissipation at most
{{ p_max|si('W', 2) }} (27 °C), so the fit sees temperature only. iso_pw's well term
(bv = {{ terms['bv']|fmt('g') }} /V, the kit's card) adds {{ (terms['bv'] * 100)|fmt('.2f') }} %/V of
well-to-terminal voltage: +{{ (terms['bv'] * V_HIGH)|fmt('.1%') }} here, the same at every temperature.
{% endfilter %}
{% filter line %}
- Bodies: generic_nd's p-substrate at 0 V; generic_pd's n-well and iso_pw's deep n-well at
{{ V_HIGH|fmt('g') }} V, the highest voltage (at 0 V the deep-n-well junction conducts; durloom design
note, section 4); high_po's and xhigh_po's substrate terminal at 0 V; generic_po has none.
{% endfilter %}
{% filter line %}
{% if all_repairs %}
- Model text with every repair (runs `{{ runs }}/<device>_w<w>_<section>/`). Each deck includes
`{{ repair_file }}` (`durloom.models.model_repairs`, generated from the kit's own files at run time) before
the kit's models, and loads the kit's section without its models_resistors.spice, which the file replaces
whole (ngspice 45 cannot redefine a subcircuit that holds `.param` lines). It changes three things. (1) The
kit's pw2dn and pd2nw diodes (`libs.tech/combined/continuous/models_diodes.spice`) carry
`rs = {900*1e-12}`, which ngspice divides by the instance area given in µm² as a plain number: about
1e-11 Ω, which breaks KCL by microamperes at any terminal away from 0 V (SPARSE and KLU alike; durloom
design note, section 4); the two subcircuits are redefined with only that rs set to 0. (2) xhigh_po's body
`r = {expression of v()}`, on which ngspice drops the card's TC, is multiplied by the card's TC about its
tnom 25 °C through temper. (3) `noisy=1` on the bodies of xhigh_po and iso_pw, which ngspice otherwise
reads as noiseless. Each deck is checked to hold the include before the kit's first model line and no line
that loads the kit's resistor file, and each run's log to report the kit's two diode subcircuits as ignored
redefinitions and no redefinition of the two bodies (`durloom.models.check_repairs_taken`), or the run
fails. The diode repair also reaches the kit's 16 V drain-extended FETs (nfet_g5v0d16v0,
pfet_g5v0d16v0), whose drain diodes use the same subcircuits; this study uses neither.
{% else %}
- Model text with the repair (runs `{{ runs }}/<device>_w<w>_<section>/`): each deck includes
`{{ repair_file }}` before the kit's `.lib` line: the kit's pw2dn and pd2nw diodes with `rs = {900*1e-12}`,
which ngspice divides by an area in µm² and so breaks KCL at terminals away from 0 V (durloom design note,
section 4), set to 0. Each deck is checked to hold the include before its `.lib` line and each run's log to
report the kit's two diode subcircuits as ignored redefinitions, or the run fails. This run has no
resistor body repair: ngspice reads xhigh_po's and iso_pw's bodies as the kit writes them.
{% endif %}
{% endfilter %}
{% if as_kit is not none %}
{% filter line %}
- Model text with the diode repair only (runs `{{ runs }}/*_diode/`): the same decks with the diode
repair before the kit's `.lib` line, so that ngspice reads the resistor bodies as the kit writes them. They
give the one as-kit line of the Summary and nothing else.
{% endfilter %}
{% endif %}
{% filter line %}
- The kit's text as is (runs `{{ runs }}/*_kitcard/`, the same decks with no repair and no noise): screen
(d)'s fault per device.
{% endfilter %}
{% filter line %}
- Fit: least squares of R(T) = R27 (1 + TC1 (T − 27) + TC2 (T − 27)²) over all {{ n_temps }} points. The
model cards state their TCs about 25 °C (xhigh_po), 30 °C (generic_nd, generic_pd, high_po, iso_pw) or
no temperature (generic_po); each is re-expanded here about 27 °C, the same quadratic:
TC1' = (TC1 + 2 TC2 d)/(1 + TC1 d + TC2 d²), TC2' = TC2/(1 + TC1 d + TC2 d²), d = 27 °C − Tnom.
{% endfilter %}
{% filter line %}
- Screens: (a) simulated TC1 against the card's TC1 about 27 °C, agreeing within
{{ TC_TOLERANCE|fmt('.0%') }} or {{ TC_FLOOR|fmt('g') }} /K; (b) `.noise` of the return current at
{{ F_NOISE|fmt('g') }} Hz, 27 °C, tt, against √(4kT/R) within {{ NOISE_TOLERANCE|fmt('.0%') }}; (c) the
`.op` at 27 °C converges in every section and equals the sweep's R interpolated at 27 °C within 100 ppm;
(d) at the bridge's upper-arm bias ({{ V_HIGH|fmt('g') }} V through a {{ R_SENSE|fmt('g') }} Ω sense
resistor, {{ V_MID|fmt('g') }} V below) the supply current, the sense resistor's and the return current
against the true current, read in a copy of the same terminal voltages shifted so that the top terminal
sits at 0 V (bottom and body copied from the sense circuit by unity VCVSs, so that both copies carry one
current), plus the sweep's and the lower arm's ({{ V_MID|fmt('g') }} V to 0 V) supply-side against
return-side currents: all within {{ CURRENT_TOLERANCE|fmt('.0%') }}. Screen (d) runs twice: with the
repair (every candidate must pass) and with the kit's text as is (the fault).
{% endfilter %}
