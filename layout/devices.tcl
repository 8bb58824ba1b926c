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

# the pixel's own devices, at the sizes of its schematic's netlist
if {[info exists ::env(PIXEL)]} {
    set netlist $::env(PIXEL)
    if {![file readable $netlist]} {
        fail "cannot read pixel netlist $netlist"
    }
    set handle [open $netlist r]
    set lines [split [read $handle] "\n"]
    close $handle
    set inside 0
    set found 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lrange $words 0 1] eq {.subckt pixel}} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            break
        }
        if {![string match x* [lindex $words 0]]} {
            continue
        }
        set name [string toupper [string range [lindex $words 0] 1 end]]
        set model ""
        set values {}
        foreach word [lrange $words 1 end] {
            if {[string match sky130_fd_pr__* $word]} {
                set model [string range $word 14 end]
            } elseif {[regexp {^([a-z]+)=(.+)$} $word -> key value]} {
                dict set values $key $value
            }
        }
        if {$model eq ""} {
            continue
        }
        foreach key {w l} {
            if {![dict exists $values $key]} {
                fail "$netlist: $name has no [string toupper $key]"
            }
            set value [dict get $values $key]
            if {![string is double -strict $value] || $value <= 0} {
                fail "$netlist: $name has [string toupper $key]=$value, not a number above zero"
            }
        }
        if {[dict exists $values m] && [dict get $values m] ne "1"} {
            fail "$netlist: $name has m=[dict get $values m]; the pixel draws single devices"
        }
        set count 1
        if {[dict exists $values nf]} {
            set count [dict get $values nf]
            if {![string is integer -strict $count] || $count < 1} {
                fail "$netlist: $name has nf=$count, not a whole number above zero"
            }
        }
        switch -- $model {
            nfet_g5v0d10v5 - pfet_g5v0d10v5 {
                set finger [format %.3f [expr {[dict get $values w] / $count}]]
                lappend devices [list $name $model $finger [dict get $values l] $count pixel]
            }
            cap_mim_m3_1 {
                lappend devices [list $name $model [dict get $values w] [dict get $values l] 1 \
                    pixel]
            }
            default {
                fail "$netlist: $name uses $model, which has no generator here"
            }
        }
    }
    if {!$found} {
        fail "$netlist: no .subckt pixel"
    }
}

file mkdir $outdir
foreach device $devices {
    lassign $device name model width length count owner
    if {$owner eq ""} {
        set owner ctia_amp
    }
    load ${owner}_$name -silent
    box 0 0 0 0
    if {$model eq "cap_mim_m3_1"} {
        magic::gencell sky130::sky130_fd_pr__$model ${name}_device \
            w $width l $length nx 1 ny 1
    } elseif {$owner eq "pixel"} {
        # one gate contact, on top, so that the source and drain strips can run down
        magic::gencell sky130::sky130_fd_pr__$model ${name}_device \
            w $width l $length nf $count m 1 guard 0 topc 1 botc 0
    } else {
        # the amplifier's ring ties the bodies, and one nwell is drawn around both pfets
        magic::gencell sky130::sky130_fd_pr__$model ${name}_device \
            w $width l $length nf $count m 1 guard 0
    }
    gds write [file join $outdir $name.gds]
    puts "devices.tcl: $name $model W=$width L=$length nf=$count"
}
quit -noprompt
