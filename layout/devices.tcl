package require json

proc fail {message} {
    puts stderr "devices.tcl: $message"
    exit 1
}

# inputs from the environment
foreach name {SIZES DEVICES} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set sizes $::env(SIZES)
set outdir $::env(DEVICES)
if {![file readable $sizes]} {
    fail "cannot read sizes $sizes"
}
set handle [open $sizes r]
set text [read $handle]
close $handle
if {[catch {::json::json2dict $text} data]} {
    fail "$sizes: not JSON ($data)"
}
if {![dict exists $data amplifier] || [llength [dict get $data amplifier]] == 0} {
    fail "$sizes: no amplifier devices"
}

# every device of the amplifier, its units side by side in one diffusion
set devices {}
foreach entry [dict get $data amplifier] {
    if {![dict exists $entry name]} {
        fail "$sizes: an amplifier device has no name"
    }
    set name [dict get $entry name]
    foreach key {model w_um l_um units fingers} {
        if {![dict exists $entry $key]} {
            fail "$sizes: $name has no $key"
        }
    }
    foreach key {w_um l_um} {
        set value [dict get $entry $key]
        if {![string is double -strict $value] || $value <= 0} {
            fail "$sizes: $name has $key $value, not a number above zero"
        }
    }
    foreach key {units fingers} {
        set value [dict get $entry $key]
        if {![string is integer -strict $value] || $value < 1} {
            fail "$sizes: $name has $key $value, not a whole number above zero"
        }
    }
    set model [dict get $entry model]
    if {$model ni {nfet_g5v0d10v5 pfet_g5v0d10v5}} {
        fail "$sizes: $name uses $model, which has no generator here"
    }
    set fingers [dict get $entry fingers]
    # the generator's w is one finger's width, the sizes give the whole device's
    set finger [format %.3f [expr {[dict get $entry w_um] / $fingers}]]
    lappend devices [list $name $model $finger [dict get $entry l_um] \
        [expr {$fingers * [dict get $entry units]}]]
}

file mkdir $outdir
foreach device $devices {
    lassign $device name model width length count
    load ctia_amp_$name -silent
    box 0 0 0 0
    # the amplifier's own ring taps the substrate, and one nwell is drawn around both pfets
    magic::gencell sky130::sky130_fd_pr__$model ${name}_device \
        w $width l $length nf $count m 1 guard 0
    gds write [file join $outdir $name.gds]
    puts "devices.tcl: $name $model W=$width L=$length nf=$count"
}
quit -noprompt
