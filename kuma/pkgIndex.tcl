# ----------------------------------------------------------------------------
# pkgIndex.tcl  Package index of KUMA
# ----------------------------------------------------------------------------

package ifneeded kuma 0.1 [list source [file join $dir kuma.tcl]]
