package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

# What the repository commits: no path of this machine in any file, and
# reports that stay short. Reads files only; no tool runs.

package require chargesheet::common

namespace eval ::committed_test {
    variable root [file normalize [::chargesheet::common::root]]

    # The machine's folders, as text. Written without their slashes here,
    # so that this file does not hold them itself.
    variable folders {}
    foreach parts {tmp work home root {usr local}} {
        lappend folders "/[join $parts /]/"
    }
    # This machine's own roots: the repository, $HOME, $PDK_ROOT (each
    # also as its normalized path); "" and "/" name nothing.
    variable values {}
    foreach v [list $root [expr {[info exists ::env(HOME)] ? $::env(HOME) : ""}] \
            [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]] {
        foreach p [list $v [expr {$v eq "" ? "" : [file normalize $v]}]] {
            set p [string trimright $p /]
            if {$p ne "" && $p ni $values} { lappend values $p }
        }
    }

    # Exceptions: {file-glob text-regexp reason}. None today: a shebang
    # names /usr/bin/env, which is no folder of this machine's above.
    variable exceptions {}
}

# committed_files -- every file the repository commits, relative to its
# root: `git ls-files`; without git (or .git), every file under the root
# but build/ and .git.
proc ::committed_test::committed_files {} {
    variable root
    if {[file exists [file join $root .git]] && [auto_execok git] ne ""
            && ![catch {exec git -C $root ls-files -z} out]} {
        return [lmap f [split [string trimright $out \0] \0] { expr {$f eq "" ? [continue] : $f} }]
    }
    set out {}
    set todo [list ""]
    while {[llength $todo]} {
        set todo [lassign $todo dir]
        foreach p [lsort [glob -nocomplain -directory [file join $root $dir] -tails * .*]] {
            if {$p in {. .. .git} || ($dir eq "" && $p eq "build")} continue
            set rel [expr {$dir eq "" ? $p : "$dir/$p"}]
            if {[file isdirectory [file join $root $rel]]} { lappend todo $rel } else { lappend out $rel }
        }
    }
    return $out
}

# needles ?folders values? -- {label regexp}: each machine folder and each
# root value (default: this machine's) as a path, not inside a longer name
# or a URL (committed-scan-1 shows both).
proc ::committed_test::needles {args} {
    if {[llength $args]} {
        lassign $args folders values
    } else {
        variable folders
        variable values
    }
    set out {}
    set lead {(?:^|[^A-Za-z0-9_.~$-])}
    foreach f $folders {
        lappend out $f [string cat $lead [regsub -all {[][\\.*+?(){}|^$]} $f {\\&}]]
    }
    foreach v $values {
        lappend out $v [string cat $lead [regsub -all {[][\\.*+?(){}|^$]} $v {\\&}] {(?:/|$|[^A-Za-z0-9_.-])}]
    }
    return $out
}

# hits name text needles -- "name:line: label" for every line of text that
# holds a needle and no exception covers.
proc ::committed_test::hits {name text needles} {
    variable exceptions
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        foreach {label re} $needles {
            if {![regexp -- $re $line]} continue
            set ok 0
            foreach {glob ex -} $exceptions {
                if {[string match $glob $name] && [regexp -- $ex $line]} { set ok 1 }
            }
            if {!$ok} { lappend out "$name:$n: $label" }
        }
    }
    return $out
}

# large_reports root files -- the reports among files (relative to root)
# at or over their size limit: reports/*.md 20 kB, reports/*.svg 60 kB. A
# listed report not on disk, or no report at all, is a complaint too.
proc ::committed_test::large_reports {root files} {
    set out {}
    set n 0
    foreach f $files {
        if {![string match reports/* $f]} continue
        if {![file isfile [file join $root $f]]} { lappend out "$f: listed, not on disk"; continue }
        set size [file size [file join $root $f]]
        switch -glob -- $f {
            *.md  { incr n; if {$size >= 20 * 1024} { lappend out "$f: $size bytes" } }
            *.svg { incr n; if {$size >= 60 * 1024} { lappend out "$f: $size bytes" } }
        }
    }
    if {!$n && ![llength $out]} { lappend out "no report under reports/" }
    return $out
}

# person_words -- {label regexp}: words that say a person made a file
# (written here in pieces, so that this file does not hold them itself).
proc ::committed_test::person_words {} {
    set h hand
    set u up
    return [list "$h-made" "(?i)\\m$h\[- \]?(written|made|placed|drawn|edited|typed|picked)\\M" \
        "by $h" "(?i)\\mby $h\\M" "made $u" "(?i)\\mmade $u\\M"]
}

# read_bytes path -- a file's bytes (any file: binary too).
proc ::committed_test::read_bytes {path} {
    set f [open $path rb]
    try { return [read $f] } finally { close $f }
}

namespace eval ::committed_test {

test committed-scan-1 {the scan finds each machine folder and root as a path, and not inside a longer name or a URL} -body {
    set f [lindex $folders 0]
    set t [join [list "see ${f}x" "at 'a${f}x'" "url https://x.org${f}y" "in /opt/kit/flow" "name /opt/kitextra" \
        "#!/usr/bin/env tclsh" "(\"/opt/kit\")" "/opt/kit"] \n]
    list [lmap h [hits probe $t [needles [list $f] {/opt/kit}]] { lindex [split $h :] 1 }] \
        [expr {[llength [needles]] == 2 * ([llength $folders] + [llength $values]) && [llength $values] >= 1}]
} -result {{1 4 7 8} 1}

test committed-no-machine-path {no committed file holds a path of this machine: the repository's root, $HOME, $PDK_ROOT, or the folders tmp, work, home, root, usr/local} -body {
    set needles [needles]
    set out {}
    foreach f [committed_files] {
        if {![file isfile [file join $root $f]]} continue
        lappend out {*}[hits $f [read_bytes [file join $root $f]] $needles]
    }
    join $out \n
} -result {}

# A written file (sample, report) names its kit files by their place in
# the kit, never by an install folder, not even through a variable.
test committed-outputs-no-install-folder {the committed samples and reports name no install folder ($PDK_ROOT, $HOME, ~/)} -body {
    set out {}
    foreach f [committed_files] {
        if {![string match samples/* $f] && ![string match reports/* $f]} continue
        set n 0
        foreach line [split [read_bytes [file join $root $f]] \n] {
            incr n
            if {[regexp {\$\{?(PDK_ROOT|HOME)\M|(?:^|[\s"'(])~/} $line m]} { lappend out "$f:$n: [string trim $m]" }
        }
    }
    join $out \n
} -result {}

test committed-words-scan {the word scan finds each way of saying a person made a file, in any case, and not a handover or a hand-off of the bus (fails when a pattern is dropped)} -body {
    set h hand
    set u up
    set t [join [list "a $h-written netlist" "[string toupper $h] WRITTEN" "made by $h" "$h-placed cell" \
        "values made $u for it" "the bus handover" "a $h-off" "written for this test"] \n]
    lmap x [hits probe $t [person_words]] { lindex [split $x :] 1 }
} -result {1 2 3 4 5}

test committed-words {no committed file says a person made it: a test input is "written for this test" (rules of the field, words)} -body {
    set needles [person_words]
    set out {}
    foreach f [committed_files] {
        if {![file isfile [file join $root $f]]} continue
        lappend out {*}[hits $f [read_bytes [file join $root $f]] $needles]
    }
    join $out \n
} -result {}

test committed-reports-small {every committed report is short: reports/*.md under 20 kB, reports/*.svg under 60 kB} -body {
    large_reports $root [committed_files]
} -result {}

test committed-reports-small-planted {reports written for this test: a page of 20 kB and a map of 60 kB (each at its limit) fail, a byte less passes; a listed report removed fails, naming it; no report at all fails (fails when the limits move or a missing report passes)} -setup {
    set d [file join [::chargesheet::common::build tmp committed_test-[pid]]]
    file delete -force $d
    file mkdir [file join $d reports]
    foreach {f n} {a.md 20480 b.md 20479 c.svg 61440 d.svg 61439 e.txt 99999} {
        set fh [open [file join $d reports $f] wb]; puts -nonewline $fh [string repeat x $n]; close $fh
    }
} -body {
    list [large_reports $d {README.md reports/a.md reports/b.md reports/c.svg reports/d.svg reports/e.txt}] \
        [large_reports $d {reports/b.md reports/gone.md}] [large_reports $d {README.md}]
} -cleanup {
    file delete -force $d
} -result {{{reports/a.md: 20480 bytes} {reports/c.svg: 61440 bytes}} {{reports/gone.md: listed, not on disk}} {{no report under reports/}}}

}
cleanupTests
