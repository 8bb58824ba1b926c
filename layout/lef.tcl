proc fail {message} {
    puts stderr "lef.tcl: $message"
    exit 1
}

# inputs from the environment
foreach name {GDS CELL LEF} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set cell $::env(CELL)
if {![file readable $::env(GDS)]} {
    fail "cannot read $::env(GDS)"
}

gds read $::env(GDS)
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    fail "$::env(GDS) holds no cell $cell"
}
load $cell
select top cell
box 0 0 0 0

# direction and use of every port; a port missing from the layout, or one not listed, fails
set classes {
    in input signal      vdd inout power      vss inout ground
    vbp input signal     vbpc input signal    vbnc input signal
    rst input signal     gsel input signal    gselb input signal
    sh input signal      shb input signal     vhb input signal
    rselb input signal   col output signal
}
set listed {}
foreach {net class use} $classes {
    lappend listed $net
}
set found {}
for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    lappend found [port $index name]
}
foreach net $found {
    if {[lsearch -exact $listed $net] < 0} {
        fail "$cell has a port $net that the abstract does not list"
    }
}
foreach {net class use} $classes {
    if {[lsearch -exact $found $net] < 0} {
        fail "$cell has no port $net"
    }
    findlabel $net
    port class $class
    port use $use
}

file mkdir [file dirname $::env(LEF)]
lef write $::env(LEF) -hide
quit -noprompt
