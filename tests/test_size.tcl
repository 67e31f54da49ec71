#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_size.tcl  kuma::size options, choices and table reading
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root kuma kuma.tcl]
source [file join $root tests lib cases.tcl]
set cases [file join $root tests cases size]
set hand [file join $cases hand.tsv]

# ----------------------------------------------------------------------------
# Case helpers
# ----------------------------------------------------------------------------

proc size {args} {
    return [kuma::size -quiet -table $::hand -corner hand -cgate 0 {*}$args]
}

proc near {name got wanted tolerance} {
    if {![string is double -strict $got] || abs($got - $wanted) > $tolerance} {
        report $name "got $got, wanted $wanted +/- $tolerance"
    } else {
        report $name ""
    }
}

# ----------------------------------------------------------------------------
# Options, with a case just past each limit
# ----------------------------------------------------------------------------

refuses option_unknown    {unknown option "-l"}                     {size -l 0.72}
refuses option_novalue    {option "-k" needs a value}               {size -k}
refuses r_zero            {-r must be a number above 0, not "0"}    {size -r 0}
refuses r_text            {-r must be a number above 0, not "5k"}   {size -r 5k}
refuses r_hex             {-r must be a number above 0, not "0x10"} {size -r 0x10}
refuses r_inf             {-r must be a number above 0, not "Inf"}  {size -r Inf}
refuses r_nan             {-r must be a number above 0, not "NaN"}  {size -r NaN}
accepts r_small                                                     {size -r 1e-3}
refuses cunit_zero        {-cunit must be a number above 0}         {size -cunit 0}
refuses c_zero            {-c must be a number above 0}             {size -c 0}
refuses c_units_none      {is 0 units of}                           {size -c 0.49e-12 -cunit 1e-12}
accepts c_units_one                                                 {size -c 0.51e-12 -cunit 1e-12}
accepts c_units_most                                                {size -c 400.49e-12 -cunit 1e-12}
refuses c_units_over      {is 401 units of .* outside 1 to 400}     {size -c 400.51e-12 -cunit 1e-12}
refuses vc_zero           {-vc must be a number above 0 and at most 3.3, not "0"} {size -vc 0}
accepts vc_low                                                      {size -vc 0.001}
accepts vc_rail                                                     {size -vc 3.3}
refuses vc_over           {-vc must be a number above 0 and at most 3.3, not "3.301"} {size -vc 3.301}
refuses k_zero            {-k must be a number above 0 and below 2, not "0"} {size -k 0}
accepts k_small                                                     {size -k 0.2}
accepts k_high                                                      {size -k 1.999}
refuses k_two             {-k must be a number above 0 and below 2, not "2"} {size -k 2}
refuses cgate_missing     {-cgate is needed}                        {kuma::size -quiet -table $hand -corner hand}
refuses cgate_negative    {-cgate must be a number at least 0, not "-1e-18"} {size -cgate -1e-18}
refuses cgate_text        {-cgate must be a number}                 {size -cgate 30f}
refuses cgate_huge        {-cgate must be a number}                 {size -cgate 1e400}
refuses ktol_zero         {-ktol must be a number above 0 and at most 0.5} {size -ktol 0}
accepts ktol_most                                                   {size -ktol 0.5}
refuses ktol_over         {-ktol must be a number above 0 and at most 0.5, not "0.501"} {size -ktol 0.501}
refuses fingers_one       {-fingers must be a whole number of at least 2, not "1"} {size -fingers 1}
accepts fingers_two                                                 {size -fingers 2}
accepts fingers_most                                                {size -fingers 200}
refuses fingers_over      {-fingers 201 is more than the limit of 200} {size -fingers 201}
refuses fingers_fraction  {-fingers must be a whole number}         {size -fingers 2.5}
refuses divider_units_one  {-dividerunits must be a whole number of at least 2, not "1"} {size -dividerunits 1}
accepts divider_units_most                                          {size -dividerunits 400}
refuses divider_units_over {-dividerunits 401 is more than the limit of 400 units} {size -dividerunits 401}
refuses divider_upper_zero {-divider must be a whole number of at least 1, not "0"} {size -divider {0 4}}
accepts divider_upper_one                                           {size -divider {1 8}}
refuses divider_lower_zero {-divider must be a whole number of at least 1, not "0"} {size -divider {8 0}}
accepts divider_lower_one                                           {size -divider {8 1}}
accepts divider_fixed_most                                          {size -divider {200 200}}
refuses divider_fixed_over {-divider \{201 200\} is 401 units, more than the limit of 400} {size -divider {201 200}}
refuses divider_garbled   {-divider must be a whole number of at least 1, not "4x"} {size -divider {8 4x}}
refuses divider_one_count {-divider takes two unit counts, upper and lower, not "8"} {size -divider 8}
refuses divider_three     {-divider takes two unit counts, upper and lower, not "8 4 2"} {size -divider {8 4 2}}
refuses divider_brace     {-divider takes two unit counts} {size -divider "8 \{4"}
refuses divider_no_centre {-divider \{3 2\} has no common centroid} {size -divider {3 2}}
refuses series_zero       {-series must be a whole number of at least 1, not "0"} {size -series 0}
accepts series_one                                                  {size -series 1}
accepts series_most                                                 {size -series 12 -fingers 24}
refuses series_over       {-series 13 needs 26 fingers, more than -fingers 24} {size -series 13 -fingers 24}
refuses series_text       {-series must be a whole number of at least 1, not "7x"} {size -series 7x}
refuses rscale_zero       {-rscale must be a number above 0 and at most 2, not "0"} {size -rscale 0}
accepts rscale_small                                                {size -rscale 1e-3}
accepts rscale_most                                                 {size -rscale 2}
refuses rscale_over       {-rscale must be a number above 0 and at most 2, not "2.001"} {size -rscale 2.001}
refuses rscale_text       {-rscale must be a number above 0 and at most 2, not "0.9O"} {size -rscale 0.9O}
refuses corner_unknown    {corner "ss_warm" is not in .* \(known: near_low, } {size -corner ss_warm}

# ----------------------------------------------------------------------------
# Capacitor and f0
# ----------------------------------------------------------------------------

set result [kuma::size -quiet -cgate 0]
near   f0_article         [dict get $result f0] 6.3662e6 100
equals c_units            [dict get $result c_units] 40
near   c_drawn            [dict get $result c_drawn] 5.0048e-12 1e-16

# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

# Five units (3 + 2) give k = 1.2, inside 5 %, but a 2 x 3 array has no
# centre cell, so seven units (4 + 3) are the first that can be placed.
set result [size]
equals divider_centroid   [dict get $result divider] {4 3}
near   divider_k          [dict get $result k_divider] [expr {8 / 7.0}] 1e-9
near   divider_series     [dict get $result c_divider] [expr {12 / 7.0 * 125.12e-15}] 1e-20
refuses divider_total_short {no divider up to 6 units gives k = 1.15} {size -dividerunits 6}
equals divider_total_seven [dict get [size -dividerunits 7] divider] {4 3}

# 4 + 3 misses k by 0.621 %
equals divider_ktol_inside [dict get [size -ktol 0.0063 -dividerunits 7] divider] {4 3}
refuses divider_ktol_outside {no divider up to 7 units gives k = 1.15 within 0.62 %} {size -ktol 0.0062 -dividerunits 7}

# A fixed 8 + 4 is taken though its k = 16/12 lies 16 % above the target,
# and adds 32/12 units at Zp, so R = 5000 x 40 / (40 + 8/3) units of
# 125.12 fF
set result [size -divider {8 4}]
equals divider_fixed      [dict get $result divider] {8 4}
near   divider_fixed_k    [dict get $result k_divider] [expr {4 / 3.0}] 1e-9
near   divider_fixed_series [dict get $result c_divider] [expr {8 / 3.0 * 125.12e-15}] 1e-20
near   divider_fixed_r    [dict get $result r_target] [expr {5000 * 5e-12 / ((40 + 8 / 3.0) * 125.12e-15)}] 0.01

# One unit of gate wiring to ground: k = 16 / (12 + 1)
near   divider_fixed_wire_k [dict get [size -divider {8 4} -cgate 125.12e-15 -fingers 2] k_divider] \
    [expr {16 / 13.0}] 1e-9

# The report prints the fixed counts and k by the same form
set report [exec [info nameofexecutable] << "source [file join $root kuma kuma.tcl]
    kuma::size -table [file join $cases hand.tsv] -corner hand -cgate 0 -divider {8 4}"]
equals divider_fixed_printed [regexp {divider 8 \+ 4 units \(fixed\), k 1\.333 } $report] 1

# One unit of gate load moves the divider to 4 + 2
set result [size -cgate 125.12e-15 -fingers 2]
equals divider_gate_load  [dict get $result divider] {4 2}
near   divider_gate_k     [dict get $result k_divider] [expr {8 / 7.0}] 1e-9

# R_M's own gate counts: 2 fingers of 10 fF beside the wiring
near   gate_fingers       [dict get [size -corner loaded -fingers 2 -cgate 5e-15] c_gate] 25e-15 1e-20

# ----------------------------------------------------------------------------
# S and P on the hand table
# ----------------------------------------------------------------------------

# Up to 4 fingers: 1 x 1, 2 x 1 and 1 x 2 give VC = 2.65 + x/2, + x, + x/4
set result [size -corner near_low -fingers 4]
equals pick_below         [list [dict get $result series] [dict get $result parallel]] {1 1}
near   pick_below_vc      [dict get $result vc near_low] 3.05 1e-3
set result [size -corner near_high -fingers 4]
equals pick_above         [list [dict get $result series] [dict get $result parallel]] {2 1}
near   pick_above_vc      [dict get $result vc near_high] 3.35 1e-3

# 2 x 1 and 4 x 2 both land on 3.2 V exactly
set result [size -corner tie -fingers 24]
equals pick_tie_fewest    [list [dict get $result series] [dict get $result parallel]] {2 1}
near   pick_tie_vc        [dict get $result vc tie] 3.2 1e-3

# The other corners for 1 x 1 at near_low, g1 = 1.04386e-4 S
set result [size -corner near_low -fingers 4]
near   corner_vc_hand     [dict get $result vc hand] [expr {2.15 + 1.04386e-4 / 5e-4}] 1e-4
near   corner_vc_slow     [dict get $result vc slow] [expr {2.75 + 1.04386e-4 / 1.5e-4}] 1e-4
equals corner_unreachable [dict get $result unreachable] {slow}
near   r_target           [dict get $result r_target] 4789.92 0.01

# -series 1 leaves 1 x 1 (VC 3.0) and 1 x 2 (2.825) at near_high, so 1 x 1
# is taken where the free search takes 2 x 1
set result [size -corner near_high -fingers 4 -series 1]
equals series_fixed       [list [dict get $result series] [dict get $result parallel]] {1 1}
near   series_fixed_vc    [dict get $result vc near_high] 3.0 1e-3

# rscale 0.5 halves R of 1 x 1, so g1 doubles to 2.08772e-4 S
set result [size -corner near_low -fingers 2 -rscale 0.5]
near   rscale_r_target    [dict get $result r_target] 2394.96 0.01
near   rscale_vc_hand     [dict get $result vc hand] [expr {2.15 + 2.08772e-4 / 5e-4}] 1e-4

# Reach flag at the edges of 0 to 3.3 V (VC of each row in reach.tsv)
set result [size -table [file join $cases reach.tsv] -corner near_low -fingers 4]
near   reach_over_vc      [dict get $result vc over] 3.30102 1e-5
near   reach_under_vc     [dict get $result vc under] -0.00098 1e-5
foreach {corner flagged} {over 1 inside_high 0 under 1 inside_low 0} {
    equals reach_$corner [expr {$corner in [dict get $result unreachable]}] $flagged
}

# ----------------------------------------------------------------------------
# Nearest k among candidates of one total
# ----------------------------------------------------------------------------
# Units of 1 and no gate load, so k = 2 upper / total. Totals 4 and 6 give
# k of 1, 2/3 and 4/3, all outside these tolerances, and 7 is the first
# total with two candidates inside.

# k 0.4, 45 %: 1 + 6 (k 0.2857, 0.114 off) before 2 + 5 (k 0.5714, 0.171 off)
equals nearest_first      [lrange [kuma::size_divider 0.4 0.45 1.0 0 0 40] 0 1] {1 6}
# k 1.7, 20 %: 5 + 2 (k 1.4286, 0.271 off) before 6 + 1 (k 1.7143, 0.014 off)
equals nearest_second     [lrange [kuma::size_divider 1.7 0.2 1.0 0 0 40] 0 1] {6 1}

# ----------------------------------------------------------------------------
# Tables that must not be read
# ----------------------------------------------------------------------------

refuses table_missing     {cannot read the triode table}            {size -table [file join $cases absent.tsv]}
refuses table_garbled     {line 3 has a bad uncox "1.06l5e-04"}     {size -table [file join $cases garbled_value.tsv] -corner ss_hot}
refuses table_short_row   {line 3 holds 5 fields, not 6}            {size -table [file join $cases short_row.tsv] -corner ss_hot}
refuses table_no_header   {line 2 is not the header}                {size -table [file join $cases no_header.tsv] -corner ss_hot}
refuses table_spaces      {line 2 is not the header}                {size -table [file join $cases spaces.tsv] -corner ss_hot}
refuses table_repeated    {line 4 repeats corner ss_hot}            {size -table [file join $cases repeated.tsv] -corner ss_hot}
refuses table_nan         {line 3 has a bad vt "NaN"}               {size -table [file join $cases nan.tsv] -corner ss_hot}
refuses table_negative    {needs uncox above 0}                     {size -table [file join $cases negative.tsv] -corner ss_hot}
refuses table_empty       {holds no corner}                         {size -table [file join $cases empty.tsv] -corner ss_hot}

exit [expr {$::failures > 0}]
