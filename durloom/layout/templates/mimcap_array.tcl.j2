{% from "mimcap_unit.tcl.j2" import device_cell %}
# ---- mimcap_array {{ name }}: {{ device }} units {{ w }} x {{ l }} um, pattern {{ pattern }} (rows from the bottom)
durloom_new_cell {{ name }}
box values 0 0 0 0
{{ device_cell(name, device, w, l, device_box) -}}
{% for u in units %}
getcell {{ name }}_unit child 0 0 parent {{ "%.3f"|format(u.x) }}um {{ "%.3f"|format(u.y) }}um
{% endfor %}
select clear
getcell {{ ring }} child 0 0 parent 0um 0um
select clear
{% for layer, b in shapes %}
box values {{ b.magic() }}
paint {{ layer }}
{% endfor %}
{% for b in vias %}
box values {{ b.magic() }}
paint via4
{% endfor %}
box values {{ ring_pin.box.magic() }}
paint metal1
label vss c metal1
port make
{% for net, layer, b in labels %}
box values {{ b.magic() }}
label {{ net }} c {{ layer }}
port make
{% endfor %}
