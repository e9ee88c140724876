# chargesheet::common -- the few helpers every stage shares.
#
# Keyword arguments are parsed by one helper, as OpenSTA's tcl/ does; errors
# name the object they concern; paths are found from the repository root.

package require Tcl 8.6
package provide chargesheet::common 0.1

namespace eval ::chargesheet::common {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# root ?part ...? -- absolute path inside the repository.
proc ::chargesheet::common::root {args} {
    variable root
    return [file join $root {*}$args]
}

# build ?part ...? -- absolute path inside the build folder (CHARGESHEET_BUILD
# or <root>/build). Created on demand by the caller.
proc ::chargesheet::common::build {args} {
    variable root
    if {[info exists ::env(CHARGESHEET_BUILD)] && $::env(CHARGESHEET_BUILD) ne ""} {
        set b [file normalize $::env(CHARGESHEET_BUILD)]
    } else {
        set b [file join $root build]
    }
    return [file join $b {*}$args]
}

# parse_key_args cmd argv keys flags -- split argv into keyword values and
# positional arguments.
#   keys:  list of option names taking a value, e.g. {-cell -corner}
#   flags: list of boolean option names, e.g. {-force}
# Result: dict {opts {-cell v ... -force 1} rest {positional ...}}.
# An unknown option is an error naming the command.
proc ::chargesheet::common::parse_key_args {cmd argv keys flags} {
    set opts [dict create]
    foreach f $flags { dict set opts $f 0 }
    set rest {}
    while {[llength $argv]} {
        set argv [lassign $argv a]
        if {$a in $keys} {
            if {![llength $argv]} {
                return -code error "$cmd: $a needs a value"
            }
            set argv [lassign $argv v]
            dict set opts $a $v
        } elseif {$a in $flags} {
            dict set opts $a 1
        } elseif {[string match -* $a] && ![string is double -strict $a]} {
            return -code error "$cmd: unknown option $a (known: [concat $keys $flags])"
        } else {
            lappend rest $a
        }
    }
    return [dict create opts $opts rest $rest]
}

# require_keys what dict keys -- error naming `what` if a key is missing.
proc ::chargesheet::common::require_keys {what d keys} {
    foreach k $keys {
        if {![dict exists $d $k]} {
            return -code error "$what: missing $k"
        }
    }
}

# read_file path / write_file path text -- whole-file helpers.
proc ::chargesheet::common::read_file {path} {
    set f [open $path r]
    try { return [read $f] } finally { close $f }
}

proc ::chargesheet::common::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    try { puts -nonewline $f $text } finally { close $f }
    return $path
}

# run_tool what cmd... -- exec a tool with stdout+stderr captured; a non-zero
# exit is an error that names `what` and shows the tail of the output.
proc ::chargesheet::common::run_tool {what args} {
    if {[catch {exec {*}$args 2>@1} out opts]} {
        set code [lindex [dict get $opts -errorcode] end]
        set tail [join [lrange [split $out \n] end-15 end] \n]
        return -code error "$what failed (exit $code): $tail"
    }
    return $out
}

# sha256_files paths -- dict path -> sha256 of the file's bytes (coreutils).
proc ::chargesheet::common::sha256_files {paths} {
    set out [dict create]
    if {![llength $paths]} { return $out }
    foreach line [split [exec sha256sum -- {*}$paths] \n] {
        if {[regexp {^([0-9a-f]{64})\s+\*?(.*)$} $line -> h p]} {
            dict set out $p $h
        }
    }
    return $out
}

