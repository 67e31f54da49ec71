# ----------------------------------------------------------------------------
# tap_extract.tcl  Extracts one leaf cell alone, named by KUMA_CELL
# ----------------------------------------------------------------------------

set root [pwd]
set cell $env(KUMA_CELL)
addpath [file join $root leaf]
file mkdir build/tests/tap
cd build/tests/tap
if {![file exists [file join $root leaf $cell.mag]]} {
    puts stderr "no leaf cell $cell"
    exit 1
}
load $cell
select top cell
extract path [pwd]
extract all
ext2spice lvs
ext2spice cthresh infinite
ext2spice -o $cell.spice
quit -noprompt
