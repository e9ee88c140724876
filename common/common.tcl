# chargesheet::common -- the few helpers every stage shares.
#
# Keyword arguments are parsed by one helper, as OpenSTA's tcl/ does; errors
# name the object they concern; paths are found from the repository root.

package require Tcl 8.6
package provide chargesheet::common 0.1

namespace eval ::chargesheet::common {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Progress lines (see progress_to): the channel ("" off), whether it is
    # a terminal, the last decks line and the deck count it was printed at,
    # and the stage the decks line names (progress_stage).
    variable progress {chan "" tty 0 line "" at -1 stage ""}
    # Decks finished between two progress lines when not on a terminal.
    variable progress_every 25
    # The brief's limits and settings (spec/brief.tcl), once read ("" until
    # then): see spec.
    variable spec ""
}

# root ?part ...? -- absolute path inside the repository.
proc ::chargesheet::common::root {args} {
    variable root
    return [file join $root {*}$args]
}

# spec -- the brief's limits and settings, the dict spec/brief.tcl returns
# (limits, the corner table `corners`, samples, ledger, ...): the file is
# read once per process; every package asks here.
proc ::chargesheet::common::spec {} {
    variable spec
    if {$spec eq ""} {
        set spec [source [root spec brief.tcl]]
    }
    return $spec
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

# child -- the command prefix every tool is started with: util-linux
# `setpriv --pdeathsig KILL`, so that the tool is killed when this process
# ends, however it ends (Tcl cannot trap SIGINT or SIGTERM). The signal
# survives the exec of the tools' wrapper scripts (magic, netgen, klayout,
# yosys are shell scripts that exec the binary).
proc ::chargesheet::common::child {} {
    variable child
    if {![info exists child]} {
        if {[auto_execok setpriv] eq ""} {
            throw {CHARGESHEET INPUT} "setpriv (util-linux) not found: tools/setup.sh installs it"
        }
        set child {setpriv --pdeathsig KILL}
    }
    return $child
}

# run_tool what cmd... -- exec a tool (as a child, see child) with
# stdout+stderr captured; a non-zero exit is an error that names `what`
# and shows the tail of the output.
proc ::chargesheet::common::run_tool {what args} {
    if {[catch {exec {*}[child] {*}$args 2>@1} out opts]} {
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

# resolve_include path dir -- absolute, normalised path; relative paths are taken
# from the including file's folder, as ngspice does.
proc ::chargesheet::common::resolve_include {path dir} {
    return [file normalize [file join $dir $path]]
}

# include_closure files -- every file ngspice reads for these includes, following
# nested .include/.inc and .lib FILE SECTION references (whole files are
# scanned), absolute and deduplicated in first-seen order.
proc ::chargesheet::common::include_closure {files} {
    set seen [dict create]
    set todo {}
    foreach f $files { lappend todo [list $f {}] }
    while {[llength $todo]} {
        set todo [lassign $todo item]
        lassign $item f from
        if {[dict exists $seen $f]} continue
        if {![file isfile $f]} {
            set by [expr {$from eq "" ? "" : " (included by $from)"}]
            return -code error "model file $f not found$by"
        }
        dict set seen $f 1
        set nested [lmap p [includes_of $f] { list $p $f }]
        # Depth first, so the order follows the order ngspice reads them.
        set todo [concat $nested $todo]
    }
    return [dict keys $seen]
}

# includes_of path -- the files a file includes (absolute, in order),
# memoised by path, size and modification time: the kit's model files are
# megabytes and every pool call asks.
proc ::chargesheet::common::includes_of {path} {
    variable includes_memo
    file stat $path st
    set key [list $path $st(size) $st(mtime)]
    if {[info exists includes_memo($key)]} { return $includes_memo($key) }
    set out {}
    foreach {- kw p sect} [regexp -all -inline -line -nocase \
            {^[ \t]*\.(include|inc|lib)[ \t]+(\S+)(?:[ \t]+(\S+))?} [read_file $path]] {
        # `.lib NAME` alone opens a section; `.lib FILE NAME` reads FILE.
        if {[string equal -nocase $kw lib] && $sect eq ""} continue
        lappend out [resolve_include [string trim $p {"'}] [file dirname $path]]
    }
    set includes_memo($key) $out
    return $out
}

# progress_to chan -- send the main job's progress lines to chan (stderr),
# or nowhere (""). On a terminal the decks count is one line rewritten in
# place (carriage return, no control codes); elsewhere every line is plain
# text a log keeps. Result: the previous channel.
proc ::chargesheet::common::progress_to {chan} {
    variable progress
    set old [dict get $progress chan]
    set tty [expr {$chan ne "" && [dict exists [fconfigure $chan] -mode]}]
    set progress [dict create chan $chan tty $tty line "" at -1 stage ""]
    return $old
}

# progress_stage text -- the stage the decks line names from now on (""
# for none): "stage S of N: WHAT" (flow::stage). The decks count stays the
# job's: the stage says where in the job the count stands, since each
# stage adds the decks it plans to the total.
proc ::chargesheet::common::progress_stage {text} {
    variable progress
    dict set progress stage $text
}

# say text -- one progress line (a stage starting or ending).
proc ::chargesheet::common::say {text} {
    variable progress
    set chan [dict get $progress chan]
    if {$chan eq ""} return
    if {[dict get $progress tty] && [dict get $progress line] ne ""} {
        puts $chan ""
        dict set progress line ""
    }
    puts $chan "chargesheet: $text"
    flush $chan
}

# decks_progress asked hits ran running -- the decks count of the job
# (pool::stats -reset starts it): done of those asked so far, served from
# the cache, running now, and the stage (progress_stage):
#   decks 63/88 so far (12 from the cache), 2 running; stage 4 of 5: writing, tool reads and checks, pass 1
# On a terminal the line is rewritten at every call; elsewhere a line every
# progress_every decks finished, and when all asked have finished.
proc ::chargesheet::common::decks_progress {asked hits ran running} {
    variable progress
    variable progress_every
    set chan [dict get $progress chan]
    if {$chan eq ""} return
    set done [expr {$hits + $ran}]
    set line "decks $done/$asked so far ($hits from the cache), $running running"
    if {[dict get $progress stage] ne ""} { append line "; [dict get $progress stage]" }
    if {[dict get $progress tty]} {
        set pad [expr {max(0, [string length [dict get $progress line]] - [string length $line])}]
        puts -nonewline $chan "\rchargesheet: $line[string repeat { } $pad]"
        dict set progress line $line
    } elseif {$done != [dict get $progress at]
              && ($done - max(0, [dict get $progress at]) >= $progress_every
                  || ($done == $asked && $running == 0))} {
        puts $chan "chargesheet: $line"
        dict set progress at $done
    } else {
        return
    }
    flush $chan
}
