namespace eval seq {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # figures that each test must print, and the lines that count its misses
    variable tests {
        bench {top trim_seq_tb.sv figures {checks failures} count failures marker {^FAIL at }}
        reset {top trim_seq_reset.sv figures {samples unknown_outputs} count unknown_outputs marker {^unknown output }}
    }
}

proc seq::compile {rtl top executable} {
    variable root
    if {[catch {exec iverilog -g2012 -o $executable $rtl [file join $root tb $top] 2>@1} message]} {
        error "iverilog failed on $rtl: $message"
    }
}

proc seq::simulate {executable} {
    if {[catch {exec vvp -n $executable 2>@1} output]} {
        error "vvp failed: $output"
    }
    return $output
}

# each name must be printed exactly once as "name = integer"
proc seq::figures {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        foreach name $names {
            if {[regexp "^$name\\s*=\\s*(.*)\$" [string trim $line] -> value]} {
                if {![string is integer -strict $value] || $value < 0} {
                    error "unparsed figure: $line"
                }
                if {[dict exists $values $name]} {
                    error "$name printed twice"
                }
                dict set values $name $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no $name in the simulator output"
        }
    }
    return $values
}

# the count of misses must agree with the lines that report them
proc seq::summary {test text} {
    variable tests
    set settings [dict get $tests $test]
    set values [figures $text [dict get $settings figures]]
    set counted [dict get $values [dict get $settings count]]
    set lines [llength [lsearch -all -regexp [split $text \n] [dict get $settings marker]]]
    if {$lines != $counted} {
        error "[dict get $settings count] = $counted, but $lines lines report one"
    }
    return $values
}

proc seq::run {test rtl folder} {
    variable tests
    if {![dict exists $tests $test]} {
        error "unknown test $test, expected one of: [dict keys $tests]"
    }
    if {![file exists $rtl]} {
        error "no RTL at $rtl"
    }
    file mkdir $folder
    set executable [file join $folder $test.vvp]
    file delete $executable [file join $folder $test.log]
    compile $rtl [dict get $tests $test top] $executable
    set output [simulate $executable]
    set log [open [file join $folder $test.log] w]
    puts $log $output
    close $log
    return [summary $test $output]
}

proc seq::main {arguments} {
    variable root
    set test [lindex $arguments 0]
    set rtl [file join $root rtl trim_seq.sv]
    foreach {option value} [lrange $arguments 1 end] {
        switch -- $option {
            -rtl {set rtl [file normalize $value]}
            default {error "unknown option $option"}
        }
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build tb]
    }
    dict for {name value} [run $test $rtl $folder] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {seq::main $argv} message]} {
        puts stderr "seq: $message"
        exit 1
    }
}
