# ----------------------------------------------------------------------------
# symbol_pins.tcl  Pin centres of an xschem symbol
# ----------------------------------------------------------------------------

# Pins in file order, NAME {X Y} ...; an unreadable file goes to the
# caller's fail
proc symbol_pins {file} {
    if {[catch {open $file} channel]} {
        fail "can't read $file"
    }
    set pins {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $line -> x1 y1 x2 y2 pin]} {
            lappend pins $pin [list [expr {round(($x1 + $x2) / 2.0)}] [expr {round(($y1 + $y2) / 2.0)}]]
        }
    }
    close $channel
    return $pins
}
