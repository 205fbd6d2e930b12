# Magic batch script for {{ cell }}, rendered by durloom.layout.magic from cell.tcl.j2.
# Any Tcl error stops the run with exit 1; Magic's own complaints are read from the log.
proc durloom_new_cell {name} {
    # A new cell by name, never read from disk: a stale file must not slip in.
    if {[lsearch [cellname list allcells] $name] >= 0} {
        error "cell $name exists already"
    }
    cellname create $name
    load $name
}
proc durloom_expect_box {what x0 y0 x1 y1} {
    # The selection's bounding box against the generator's prediction, to 1 nm.
    set got [box values]
    set want [list $x0 $y0 $x1 $y1]
    for {set i 0} {$i < 4} {incr i} {
        set v [magic::i2u [lindex $got $i]]
        if {abs($v - [lindex $want $i]) > 0.001} {
            set um {}
            foreach g $got {lappend um [magic::i2u $g]}
            error "$what: Magic drew the box $um um, the generator expected $want um"
        }
    }
}
if {[catch {
{{ body }}
    cd {{ mag_dir }}
{% for c in cells %}
    load {{ c }}
    save {{ c }}
{% endfor %}
    load {{ cell }}
    select top cell
    gds write {{ gds }}
} err]} {
    puts stderr "durloom: Magic script for {{ cell }} failed: $err"
    exit 1
}
quit -noprompt
