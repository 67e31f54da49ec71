# ----------------------------------------------------------------------------
# kuma_structs.tcl  Builds the KUMA test structures from the leaf cells
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc blocks/kuma_structs.tcl

set root [pwd]
lappend auto_path [file join $root kuma]
addpath [file join $root leaf]

if {[catch {
    package require kuma

    # Y input pair of the conveyor and the smaller variants
    kuma::pair  ypair      -dev hv_nmos -w 3.6 -l 0.72 -nf 16 -pattern ABBA -dummies 1
    kuma::guard ypair      -type ptap
    kuma::pair  ypair4     -dev hv_nmos -w 3.6 -l 0.72 -nf 4 -pattern ABBA -dummies 1
    kuma::guard ypair4     -type ptap
    kuma::pair  npair_abab -dev hv_nmos -w 3.6 -l 0.72 -nf 4 -pattern ABAB -dummies 2
    kuma::guard npair_abab -type ptap
    kuma::pair  ppair      -dev hv_pmos -w 3.6 -l 0.72 -nf 4 -pattern ABBA -dummies 1
    kuma::guard ppair      -type ptap

    # MIM arrays

    # Outputs
    kuma::write build
    foreach cell {hvn_unit hvp_unit tap_unit cmim_unit ypair ypair4 npair_abab ppair} {
        kuma::lef $cell build/lef
    }
} message]} {
    puts stderr "kuma_structs: $message"
    exit 1
}
quit -noprompt
