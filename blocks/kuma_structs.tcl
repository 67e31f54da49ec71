# ----------------------------------------------------------------------------
# kuma_structs.tcl  Builds the KUMA test structures from the leaf cells
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc blocks/kuma_structs.tcl

set root [pwd]
lappend auto_path [file join $root kuma]
addpath [file join $root leaf]

source [file join $root blocks structures.tcl]

if {[catch {
    package require kuma

    # R_M counts. 33.4 fF is the gate wiring of a divider, and 0.904 is
    # the tuned R over 1/(2 pi f0 C) on the transistor conveyor. The
    # divider is fixed at the 8 over 4 of the linearity study's attempt 6,
    # not the smallest that the search would take.
    set size [kuma::size -cgate 33.4e-15 -series 7 -vc 2.93 -rscale 0.904 -fingers 100 -divider {8 4} -quiet]

    # Every structure of the list in its order. Options are evaluated as
    # the words of a list, so a substituted count list stays one word.
    foreach entry $structure_list {
        set name [dict get $entry name]
        set arguments [eval [concat list [dict get $entry options]]]
        kuma::[dict get $entry command] $name {*}$arguments
        if {[dict get $entry ring] ne ""} {
            kuma::guard $name -type [dict get $entry ring]
        }
    }

    # Outputs
    kuma::write build
    foreach cell [concat $kuma::leaves [structure_names]] {
        kuma::lef $cell build/lef
    }
} message]} {
    puts stderr "kuma_structs: $message"
    exit 1
}
quit -noprompt
