# ---- res_array {{ name }}: {{ device }}, w = {{ params.w }} um, l = {{ params.l }} um
# row (D = dummy) {{ row }}; {% for k, v in connect.items() %}{{ k }} {{ v }} {{ nets[k][0] }}-{{ nets[k][1] }}; {% endfor %}ring {{ ring_net }}
durloom_new_cell {{ name }}
box values {{ place.magic() }}
magic::gencell sky130::{{ device }} {{ name }}_units {% for k, v in params.items() %}{{ k }} {{ v }} {% endfor %}

set children [cellname list children {{ name }}]
if {[llength $children] != 1} {
    error "{{ name }}: expected one device cell from the generator, found: $children"
}
cellname rename [lindex $children 0] {{ name }}_dev
select cell {{ name }}_units
durloom_expect_box "{{ name }} device cell" {{ ring_box.x0 }} {{ ring_box.y0 }} {{ ring_box.x1 }} {{ ring_box.y1 }}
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
