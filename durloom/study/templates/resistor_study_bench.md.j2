{#- The Bench section of reports/resistor_study.md (durloom.study.report.render_report): the decks,
    the sweep, the bodies, the diode card, the fit and the screens. -#}
{% filter line %}
- One deck per device, width, section and diode card: {{ rows|length * SECTIONS|length * CARDS|length }}
decks ({{ rows|length * SECTIONS|length }} with the repaired card, as many with the kit's card as is),
each one ngspice process with one thread in its own folder under `{{ runs }}/`.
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
{{ V_HIGH|fmt('g') }} V, the highest voltage (at 0 V the deep-n-well junction conducts, design review
DR10); high_po's and xhigh_po's substrate terminal at 0 V; generic_po has none.
{% endfilter %}
{% filter line %}
- Diode card. The kit's pw2dn and pd2nw parasitic diodes
(`libs.tech/combined/continuous/models_diodes.spice`, subcircuits
`sky130_fd_pr__model__parasitic__diode_pw2dn` and `sky130_fd_pr__model__parasitic__diode_pd2nw`) carry
`rs = {900*1e-12}`, which ngspice divides by the instance area given in µm² as a plain number: about
1e-11 Ω, a conductance near 1e11 S. With it the solution breaks KCL by microamperes at any terminal away
from 0 V (SPARSE and KLU alike; design review, "Met on the way: iso_pw breaks Kirchhoff's current law").
Every deck of this study includes `{{ repair_file }}` before the kit's `.lib` line: the two subcircuits
cut out of the kit file at run time by `durloom.models.diode_rs_repair`, with only that rs line set to
0. ngspice keeps the first definition of a subcircuit; each deck is checked to hold the include before
its `.lib` line and each run's log to report the kit's two subcircuits as ignored redefinitions, or the
run fails. The only decks without the repair are the screen-(d) runs "kit card as is" (the same deck, no
noise), kept to show the fault per device; they run in `{{ runs }}/*_kitcard/`. The repair also reaches
the kit's 16 V drain-extended FETs (nfet_g5v0d16v0, pfet_g5v0d16v0), whose drain diodes use the same
subcircuits; this study uses neither.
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
repaired diode card (every candidate must pass) and with the kit's card as is (the fault).
{% endfilter %}
