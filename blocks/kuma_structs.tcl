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

    # Mirrors: the Zp copy, a 1:2 mirror, series-stacked and cascode rows
    kuma::mirror zmir      -dev hv_pmos -ratio {1 1 1} -interdigitate -dummies 1
    kuma::guard  zmir      -type ptap
    kuma::mirror nmir12    -dev hv_nmos -ratio {1 2} -interdigitate -dummies 1
    kuma::guard  nmir12    -type ptap
    kuma::mirror smir4     -dev hv_pmos -ratio {1 1} -interdigitate -dummies 1 -series 4
    kuma::guard  smir4     -type ptap
    kuma::mirror cmir      -dev hv_nmos -ratio {1 1} -dummies 1 -cascode
    kuma::guard  cmir      -type ptap

    # Triode resistor row: two units of two fingers in series
    kuma::resistor rtest   -dev hv_nmos -series 2 -units 2 -dummies 1
    kuma::guard    rtest   -type ptap

    # MIM arrays
    kuma::caparray cap5p  -units 40 -centroid
    kuma::caparray capdiv -units {4 3} -centroid -nets {{ZP G} {G VSS}}

    # Stacked test block: a pair fed by a mirror, joined by the spine
    kuma::stack tblock {
        {nmir12 {G IBIAS D1 TAIL}}
        {ypair4 {DA OUTA DB OUTB GA INP GB INN S TAIL}}
        {cap5p  {TOP OUTA}}
    }

    # Bootstrapped R_M of the filters (doc/linearity_study.md): the triode
    # row, the gate divider and the gate servo with its two mirrors. The
    # counts come from the sizing; 33.4 fF is the gate wiring of a divider.
    set size [kuma::size -cgate 33.4e-15 -quiet]
    kuma::resistor rmres_r   -dev hv_nmos -series [dict get $size series] \
        -units [dict get $size parallel] -dummies 1
    kuma::guard    rmres_r   -type ptap
    kuma::caparray rmres_div -units [dict get $size divider] -centroid -nets {{ZP RG} {RG VSS}}
    kuma::pair     rmres_sp  -dev hv_nmos -w 3.6 -l 0.72 -nf 4 -pattern ABBA -dummies 1
    kuma::guard    rmres_sp  -type ptap
    kuma::mirror   rmres_sm  -dev hv_pmos -ratio {1 1} -interdigitate -dummies 1
    kuma::guard    rmres_sm  -type ptap
    kuma::mirror   rmres_st  -dev hv_nmos -ratio {1 1} -interdigitate -dummies 1
    kuma::guard    rmres_st  -type ptap
    kuma::stack rmres {
        {rmres_st  {G IB D1 T}}
        {rmres_sp  {DA D DB RG GA VC GB RG S T}}
        {rmres_sm  {G D D1 RG}}
        {rmres_r   {G RG}}
        rmres_div
    } -pins {A B ZP RG VC IB VDD VSS}

    # Outputs
    kuma::write build
    foreach cell {hvn_unit hvp_unit tap_unit cmim_unit ypair ypair4 npair_abab ppair zmir nmir12 smir4 cmir rtest tblock cap5p capdiv rmres_r rmres_div rmres_sp rmres_sm rmres_st rmres} {
        kuma::lef $cell build/lef
    }
} message]} {
    puts stderr "kuma_structs: $message"
    exit 1
}
quit -noprompt
