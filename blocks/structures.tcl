# ----------------------------------------------------------------------------
# structures.tcl  The list of KUMA structures
# ----------------------------------------------------------------------------
# Sourced by blocks/kuma_structs.tcl and netlist/structures.tcl. Run as a
# script it prints the names: tclsh blocks/structures.tcl [REFERENCE]
#
# Options are evaluated as list words when the structure is built, so they
# may use the sizing dict $size. The reference names the netlist LVS checks
# against: typed (netlist/structures.tcl), caparray (netlist/caparrays.tcl),
# study (netlist/rmres.spice) or xschem (xschem/NAME.sch). Parts come before
# the stacks that hold them.

set structure_list {}

proc structure {name command reference ring options content} {
    lappend ::structure_list [dict create name $name command $command reference $reference \
        ring $ring options $options content $content]
}

# ----------------------------------------------------------------------------
# Pairs
# ----------------------------------------------------------------------------

structure ypair      pair     typed    ptap {-dev hv_nmos -w 3.6 -l 0.72 -nf 16 -pattern ABBA -dummies 1} \
    {hv_nmos, 16 fingers a device, ABBA, one dummy a side}
structure ypair4     pair     typed    ptap {-dev hv_nmos -w 3.6 -l 0.72 -nf 4 -pattern ABBA -dummies 1} \
    {hv_nmos, 4 fingers a device, ABBA, one dummy a side}
structure npair_abab pair     typed    ptap {-dev hv_nmos -w 3.6 -l 0.72 -nf 4 -pattern ABAB -dummies 2} \
    {hv_nmos, 4 fingers a device, ABAB, two dummies a side}
structure ppair      pair     typed    ptap {-dev hv_pmos -w 3.6 -l 0.72 -nf 4 -pattern ABBA -dummies 1} \
    {hv_pmos, 4 fingers a device, ABBA, one dummy a side}
structure ypairs4    pair     typed    ptap {-dev hv_nmos -w 3.6 -l 0.72 -nf 16 -series 4 -pattern ABBA -dummies 1} \
    {hv_nmos, 16 fingers a device in strings of four in series, ABBA, one dummy a side}

# ----------------------------------------------------------------------------
# Mirrors
# ----------------------------------------------------------------------------

structure zmir       mirror   typed    ptap {-dev hv_pmos -ratio {1 1 1} -interdigitate -dummies 1} \
    {hv_pmos, {1 1 1}, interdigitated, diode unit between the outputs}
structure nmir12     mirror   typed    ptap {-dev hv_nmos -ratio {1 2} -interdigitate -dummies 1} \
    {hv_nmos, {1 2}, interdigitated}
structure smir4      mirror   typed    ptap {-dev hv_pmos -ratio {1 1} -interdigitate -dummies 1 -series 4} \
    {hv_pmos, {1 1}, four fingers in series, diode unit split around the output}
structure cmir       mirror   typed    ptap {-dev hv_nmos -ratio {1 1} -dummies 1 -cascode} \
    {hv_nmos, {1 1}, cascode row}

# ----------------------------------------------------------------------------
# Resistor and MIM arrays
# ----------------------------------------------------------------------------

structure rtest      resistor typed    ptap {-dev hv_nmos -series 2 -units 2 -dummies 1} \
    {hv_nmos, two units of two fingers in series}
structure cap5p      caparray caparray {}   {-units 40 -centroid} \
    {40 units, 5 pF}
structure capdiv     caparray caparray {}   {-units {4 3} -centroid -nets {{ZP G} {G VSS}}} \
    {divider of 4 and 3 units}

# ----------------------------------------------------------------------------
# Stacked test block
# ----------------------------------------------------------------------------

structure tblock     stack    xschem   {}   {{
        {nmir12 {G IBIAS D1 TAIL}}
        {ypair4 {DA OUTA DB OUTB GA INP GB INN S TAIL}}
        {cap5p  {TOP OUTA}}
    }} {nmir12, ypair4 and cap5p, checked against `xschem/tblock.sch`}

# ----------------------------------------------------------------------------
# Bootstrapped R_M and its parts, counts from the sizing
# ----------------------------------------------------------------------------

structure rmres_r    resistor study    ptap {-dev hv_nmos -series [dict get $size series] \
        -units [dict get $size parallel] -dummies 1} \
    {hv_nmos, the triode row of R_M, counts from `kuma::size`}
structure rmres_div  caparray study    {}   {-units [dict get $size divider] -centroid -nets {{ZP RG} {RG VSS}} -toponly {RG}} \
    {the gate divider of R_M, counts from `kuma::size`}
structure rmres_sp   pair     study    ptap {-dev hv_nmos -w 3.6 -l 0.72 -nf 32 -series 16 -pattern ABAB -dummies 1} \
    {hv_nmos, 32 fingers a device in strings of sixteen in series, ABAB, the gate servo pair of R_M}
structure rmres_sa   mirror   study    ptap {-dev hv_pmos -ratio {16 1} -series 2 -dummies 1} \
    {hv_pmos, {16 1}, two fingers in series, the servo's copy of the VC side to RG}
structure rmres_sb   mirror   study    ptap {-dev hv_pmos -ratio {16 1} -series 2 -dummies 1} \
    {hv_pmos, {16 1}, two fingers in series, the servo's copy of the RG side to M}
structure rmres_sq   pair     study    ptap {-dev hv_nmos -w 3.6 -l 0.72 -nf 10 -series 5 -pattern ABAB -dummies 1} \
    {hv_nmos, 10 fingers a device in strings of five in series, ABAB, the servo's level pair (B against REF)}
structure rmres_nm   mirror   study    ptap {-dev hv_nmos -ratio {1 1} -series 8 -interdigitate -dummies 1} \
    {hv_nmos, {1 1}, eight fingers in series, the servo's sink from RG}
structure rmres_st   mirror   study    ptap {-dev hv_nmos -ratio {8 5 4} -series 2 -interdigitate -dummies 1} \
    {hv_nmos, {8 5 4}, two fingers in series, interdigitated, the servo tails at 5/8 and 4/8 of IB}
structure rmres      stack    xschem   {}   {{
        {rmres_st  {G IB D1 T D2 TL}}
        {rmres_nm  {G M D1 RG}}
        {rmres_sq  {GA B GB REF S TL}}
        {rmres_sp  {GA VC GB RG S T}}
        {rmres_sa  {G DA D1 RG}}
        {rmres_sb  {G DB D1 M}}
        {rmres_r   {G RG}}
        rmres_div
    } -pins {A B ZP RG VC REF IB VDD VSS}} \
    {the bootstrapped R_M of the filters (`doc/linearity_study.md`), checked against `xschem/rmres.sch`}

# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------

proc structure_names {{reference ""}} {
    set names {}
    foreach entry $::structure_list {
        if {$reference eq "" || [dict get $entry reference] eq $reference} {
            lappend names [dict get $entry name]
        }
    }
    return $names
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    puts [join [structure_names [lindex $argv 0]]]
}
