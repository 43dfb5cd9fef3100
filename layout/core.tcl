# lbuf and cp, written as GDS to the folder given

set out [lindex $argv end]
if {![file isdirectory $out]} { set out build/layout }
set here [file dirname [info script]]

# Magic exits 0 on a Tcl error, so the error is printed for make to find in the log
foreach part {common lbuf cp} {
    if {[catch {source $here/$part.tcl} message]} {
        puts "Error in layout/$part.tcl: $message"
        quit -noprompt
    }
}

quit -noprompt
