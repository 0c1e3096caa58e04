# Reading of the gate list that waspik net writes beside ctrl.spice, and the devices of each gate
# as the row procedures of layout/rows.tcl take them. Plain Tcl, so that tclsh can run it alone.

set gate_columns "# instance kind inputs output sizes"

proc gate_error {path number text} {
    error "$path line $number: $text"
}

# The gates of the list at path, in its order, each a dict of name, kind, inputs, output and
# sizes, the last a dict of n, p and for a delay element source and cap, each {w l} in um. A line
# that does not parse stops the script.
proc read_gates {path} {
    global gate_columns
    if {![file isfile $path]} { error "no gate list $path; waspik net writes it" }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    if {[string trim [lindex $lines 1]] ne $gate_columns} {
        error "$path: its second line is not \"$gate_columns\", so it is no gate list"
    }
    set gates {}
    set names {}
    set outputs {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 5} { gate_error $path $number "fewer than five fields: $line" }
        lassign $words name kind input_field output
        set name_pattern {^[A-Za-z][A-Za-z0-9_]*$}
        if {![regexp $name_pattern $name]} { gate_error $path $number "no instance name in $name" }
        if {[lsearch -exact $names [string tolower $name]] >= 0} { gate_error $path $number "gate $name twice" }
        lappend names [string tolower $name]
        set inputs [split $input_field ,]
        foreach net [concat $inputs [list $output]] {
            if {![regexp $name_pattern $net]} { gate_error $path $number "no net name in $net" }
        }
        if {[lsearch -exact $outputs $output] >= 0} { gate_error $path $number "$output has a driver already" }
        lappend outputs $output
        set count [llength $inputs]
        switch -- $kind {
            inverter - delay { set fits [expr {$count == 1}] }
            nand { set fits [expr {$count == 2 || $count == 3}] }
            nor { set fits [expr {$count == 2}] }
            default { gate_error $path $number "unknown kind $kind" }
        }
        if {!$fits} { gate_error $path $number "the $kind $name does not take $count inputs" }
        set sizes [dict create]
        foreach word [lrange $words 4 end] {
            if {[regexp {^(n|p|source)=([0-9]+(?:\.[0-9]+)?)/([0-9]+(?:\.[0-9]+)?)$} $word -> key w l]} {
                set size [list $w $l]
            } elseif {[regexp {^(cap)=([0-9]+(?:\.[0-9]+)?)x([0-9]+(?:\.[0-9]+)?)$} $word -> key w l]} {
                set size [list $w $l]
            } else {
                gate_error $path $number "no size in $word"
            }
            if {[dict exists $sizes $key]} { gate_error $path $number "$key given twice" }
            if {$w <= 0 || $l <= 0} { gate_error $path $number "a size of zero in $word" }
            dict set sizes $key $size
        }
        set needed {n p}
        if {$kind eq "delay"} { lappend needed source cap }
        foreach key [dict keys $sizes] {
            if {[lsearch -exact $needed $key] < 0} { gate_error $path $number "the $kind $name takes no $key size" }
        }
        foreach key $needed {
            if {![dict exists $sizes $key]} { gate_error $path $number "the $kind $name needs a $key size" }
        }
        lappend gates [dict create name $name kind $kind inputs $inputs output $output sizes $sizes]
    }
    if {[llength $gates] == 0} { error "$path holds no gate" }
    return $gates
}

# The devices of one gate: a dict of nmos and pmos, each a list of {name w l left right gate tie}
# in the order of the row, and caps, a list of {name side top bottom}. A strip "=" joins the
# facing strip of the device before it, as linked_row draws it, so that the inner node of a stack
# needs no bus. Names are the schematic's in lower case.
proc gate_devices {gate} {
    set base [string tolower [dict get $gate name]]
    set kind [dict get $gate kind]
    set inputs [dict get $gate inputs]
    set out [dict get $gate output]
    lassign [dict get $gate sizes n] nw nl
    lassign [dict get $gate sizes p] pw pl
    set letters {a b c}
    set nmos {}
    set pmos {}
    set caps {}
    switch -- $kind {
        inverter {
            set in [lindex $inputs 0]
            lappend nmos [list ${base}n $nw $nl vss $out $in none]
            lappend pmos [list ${base}p $pw $pl vdd $out $in none]
        }
        nand {
            # the NMOS in series from vss to the output, the last input at vss
            set last [expr {[llength $inputs] - 1}]
            for {set k $last} {$k >= 0} {incr k -1} {
                set left [expr {$k == $last ? "vss" : "="}]
                set right [expr {$k == 0 ? $out : "-"}]
                lappend nmos [list ${base}n[lindex $letters $k] $nw $nl $left $right [lindex $inputs $k] none]
            }
            for {set k 0} {$k <= $last} {incr k} {
                lappend pmos [list ${base}p[lindex $letters $k] $pw $pl vdd $out [lindex $inputs $k] none]
            }
        }
        nor {
            # the PMOS in series from vdd to the output, the second input at vdd
            lappend pmos [list ${base}pb $pw $pl vdd - [lindex $inputs 1] none]
            lappend pmos [list ${base}pa $pw $pl = $out [lindex $inputs 0] none]
            lappend nmos [list ${base}na $nw $nl vss $out [lindex $inputs 0] none]
            lappend nmos [list ${base}nb $nw $nl vss $out [lindex $inputs 1] none]
        }
        delay {
            set in [lindex $inputs 0]
            lassign [dict get $gate sizes source] sw sl
            lassign [dict get $gate sizes cap] side other
            if {$side != $other} { error "the delay [dict get $gate name]: a MIM square of $side by $other um is no square" }
            lappend pmos [list ${base}ps $sw $sl vdd - ibias none]
            lappend pmos [list ${base}p $pw $pl = $out $in none]
            lappend nmos [list ${base}n $nw $nl vss $out $in none]
            lappend caps [list ${base}c $side $out vss]
        }
    }
    return [dict create nmos $nmos pmos $pmos caps $caps]
}

# The gates split by whether one of their inputs is net: a list of those that take it and a list
# of the others, each in the table's order.
proc gates_taking {gates net} {
    set taking {}
    set others {}
    foreach gate $gates {
        if {$net in [dict get $gate inputs]} { lappend taking $gate } else { lappend others $gate }
    }
    return [list $taking $others]
}

# The gates in groups of the table's order, each group at most `limit` NMOS devices, a gate whole
# in one group.
proc gate_groups {gates limit} {
    set groups {}
    set group {}
    set count 0
    foreach gate $gates {
        set devices [llength [dict get [gate_devices $gate] nmos]]
        if {$count > 0 && $count + $devices > $limit} {
            lappend groups $group
            set group {}
            set count 0
        }
        lappend group $gate
        incr count $devices
    }
    if {[llength $group] > 0} { lappend groups $group }
    return $groups
}

# The width and length of each transistor of the subcircuit in the netlist at path, as a dict of
# instance name in lower case, without its X, to {w l} in um.
proc netlist_sizes {path} {
    if {![file isfile $path]} { error "no netlist $path; waspik net writes it" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set sizes [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^X(\S+)\s.*\sw=(\S+)\s+l=(\S+)\s*$} $line -> name w l]} { continue }
        if {![string is double -strict $w] || ![string is double -strict $l]} {
            error "$path: no size in $line"
        }
        dict set sizes [string tolower $name] [list $w $l]
    }
    if {[dict size $sizes] == 0} { error "$path holds no device with w= and l=" }
    return $sizes
}
