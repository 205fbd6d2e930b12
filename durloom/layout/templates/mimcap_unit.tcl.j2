{% macro device_cell(name, device, w, l, device_box) %}
magic::gencell sky130::{{ device }} {{ name }}_gen w {{ w }} l {{ l }} nx 1 ny 1
set children [cellname list children {{ name }}]
if {[llength $children] != 1} {
    error "{{ name }}: expected one device cell from the generator, found: $children"
}
cellname rename [lindex $children 0] {{ name }}_unit
# The generator centres its device box on the cell's origin; checked against the prediction.
load {{ name }}_unit
select top cell
durloom_expect_box "{{ name }} unit" {{ device_box.x0 }} {{ device_box.y0 }} {{ device_box.x1 }} {{ device_box.y1 }}
load {{ name }}
select cell {{ name }}_gen
delete
select clear
{% endmacro %}
{% if name is defined %}
# ---- mimcap_unit {{ name }}: one {{ device }} unit {{ w }} x {{ l }} um
durloom_new_cell {{ name }}
box values 0 0 0 0
{{ device_cell(name, device, w, l, device_box) -}}
{% if erase is not none %}
# Probe only: erase the generator's met4 over the top plate. Magic's erase turns the capacitor
# contact under it into bare mimcap, so the probe's contact is painted again.
load {{ name }}_unit
box values {{ erase.magic() }}
erase metal4
box values {{ contact.magic() }}
paint mimcc
load {{ name }}
{% endif %}
getcell {{ name }}_unit child 0 0 parent 0um 0um
select clear
{% for layer, b in shapes %}
box values {{ b.magic() }}
paint {{ layer }}
{% endfor %}
{% for net, layer, b in labels %}
box values {{ b.magic() }}
label {{ net }} c {{ layer }}
port make
{% endfor %}
{% endif %}
