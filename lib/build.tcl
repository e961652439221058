# batch entry of make: magic -dnull -noconsole -rcfile ... lib/build.tcl

namespace eval gontile {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
cd $gontile::root
addpath leaf
foreach part {leaves grid rows writer mirror pair mim res pnp ring check} {
    source [file join $gontile::root lib $part.tcl]
}
if {![info exists gontile::only_procs]} {
    if {[catch {source [file join $gontile::root lib instances.tcl]} message]} {
        puts "gontile: $message"
        quit -noprompt
    }
    puts "gontile: built [llength [glob -nocomplain -directory [file join $gontile::root build lib] *.mag]] cells"
    quit -noprompt
}
