proc fail {message} {
    puts stderr "devices.tcl: $message"
    exit 1
}

# inputs from the environment
foreach name {NETLIST DEVICES CELL} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set netlist $::env(NETLIST)
set outdir $::env(DEVICES)
set cell $::env(CELL)
if {![file readable $netlist]} {
    fail "cannot read netlist $netlist"
}

# join continuation lines
set handle [open $netlist r]
set lines {}
foreach line [split [read $handle] "\n"] {
    set line [string trim $line]
    if {[string index $line 0] eq "+" && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
close $handle

# devices of the subcircuit
set devices {}
set inside 0
foreach line $lines {
    set words [split [regsub -all {\s+} $line " "] " "]
    set head [string tolower [lindex $words 0]]
    if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
        set inside 1
        continue
    }
    if {$head eq ".ends"} {
        set inside 0
        continue
    }
    if {!$inside || [string index $head 0] ne "x"} {
        continue
    }
    set model [lindex $words 5]
    if {![regexp {^sky130_fd_pr__([np]fet_g5v0d10v5)$} $model -> kind]} {
        fail "$netlist: [lindex $words 0] uses $model, which has no generator here"
    }
    set params [dict create]
    foreach word [lrange $words 6 end] {
        if {[regexp {^([A-Za-z]+)=(.+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        }
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            fail "$netlist: [lindex $words 0] has no [string toupper $key]"
        }
        if {![string is double -strict [dict get $params $key]]} {
            fail "$netlist: [lindex $words 0] has [string toupper $key]=[dict get $params $key], not a number"
        }
    }
    set fingers 1
    if {[dict exists $params nf]} {
        set fingers [dict get $params nf]
    }
    lappend devices [list [string range [lindex $words 0] 1 end] $kind \
        [dict get $params w] [dict get $params l] $fingers]
}
if {[llength $devices] == 0} {
    fail "$netlist: no devices in subcircuit $cell"
}

file mkdir $outdir
foreach device $devices {
    lassign $device name kind width length fingers
    load ${cell}_$name -silent
    box 0 0 0 0
    # the amplifier's own ring taps the substrate, and one nwell is drawn around both pfets
    magic::gencell sky130::sky130_fd_pr__$kind ${name}_device \
        w $width l $length nf $fingers m 1 guard 0
    gds write [file join $outdir $name.gds]
    puts "devices.tcl: $name $kind W=$width L=$length nf=$fingers"
}
quit -noprompt
