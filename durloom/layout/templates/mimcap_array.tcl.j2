# ---- mimcap_array {{ name }}: {{ device }} units {{ w }} x {{ l }} um, pattern {{ pattern }} (rows from the bottom)
durloom_new_cell {{ name }}
box values 0 0 0 0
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
