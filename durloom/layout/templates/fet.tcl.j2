# ---- fet {{ name }}: {{ device }}, {{ nf }} fingers of w = {{ w }} um, l = {{ l }} um, {{ dummies }} dummies each end
# gate {{ sides.gate }} ({{ nets.gate }}), drain {{ sides.drain }} ({{ nets.drain }}), source {{ sides.source }} ({{ nets.source }}), body {{ nets.body }} on the ring
proc durloom_fet_expect_paint {what layer x0 y0 x1 y1 margin} {
    # The layer's paint near a predicted shape, against the prediction, to 1 nm. The probe box
    # is the shape grown by a margin under the layer's spacing, so that only the shape is read.
    box values [expr {$x0 - $margin}]um [expr {$y0 - $margin}]um [expr {$x1 + $margin}]um [expr {$y1 + $margin}]um
    select clear
    select area $layer
    set got [select bbox]
    select clear
    set want [list $x0 $y0 $x1 $y1]
    for {set i 0} {$i < 4} {incr i} {
        if {abs([magic::i2u [lindex $got $i]] - [lindex $want $i]) > 0.001} {
            set um {}
            foreach g $got {lappend um [magic::i2u $g]}
            error "$what: Magic drew $layer at $um um, the generator expected $want um"
        }
    }
}
durloom_new_cell {{ name }}
box values {{ place.magic() }}
magic::gencell sky130::{{ device }} {{ name }}_device {% for k, v in params.items() %}{{ k }} {{ v }} {% endfor %}

set children [cellname list children {{ name }}]
if {[llength $children] != 1} {
    error "{{ name }}: expected one device cell from the generator, found: $children"
}
set dev [lindex $children 0]
# The generator replaces a size it refuses by its limit and goes on: read its parameters back.
set drawn [cellname property $dev parameters]
foreach {key want} { {% for k, v in readback.items() %}{{ k }} {{ v }} {% endfor %}} {
    if {![dict exists $drawn $key] || [dict get $drawn $key] != $want} {
        error "{{ name }}: the generator drew $key = [expr {[dict exists $drawn $key] ? [dict get $drawn $key] : {nothing}}], fet asked for $want"
    }
}
cellname rename $dev {{ name }}_dev
select cell {{ name }}_device
durloom_expect_box "{{ name }} device cell" {{ ring_box.x0 }} {{ ring_box.y0 }} {{ ring_box.x1 }} {{ ring_box.y1 }}
select clear
{% for what, b in expect %}
durloom_fet_expect_paint "{{ name }} {{ what }}" metal1 {{ b.x0 }} {{ b.y0 }} {{ b.x1 }} {{ b.y1 }} {{ probe }}
{% endfor %}
{% for layer, b in shapes %}
box values {{ b.magic() }}
paint {{ layer }}
{% endfor %}
{% for net, layer, b in labels %}
box values {{ b.magic() }}
label {{ net }} c {{ layer }}
port make
{% endfor %}
