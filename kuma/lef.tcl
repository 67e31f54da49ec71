# ----------------------------------------------------------------------------
# lef.tcl  kuma::lef, a LEF abstract of one built cell
# ----------------------------------------------------------------------------

# Magic writes the abstract: port labels become pins on their own metal, and
# all other metal is covered as obstruction.
proc kuma::lef {name {folder build/lef}} {
    if {[dict exists $kuma::structures $name]} {
        need_cell kuma::lef $name
    } elseif {$name in $kuma::leaves} {
        need_leaf kuma::lef $name
    } else {
        error "kuma::lef: no structure or leaf cell \"$name\""
    }
    file mkdir $folder
    load $name -silent
    set file [file normalize [file join $folder $name.lef]]
    file delete $file

    # Magic finds its command by the name it was called with, so the global
    # lef must be called from the global namespace, not as ::lef.
    uplevel #0 [list lef write $file -hide]
    if {![file exists $file]} {
        error "kuma::lef: $name: no LEF written"
    }
    return $file
}
