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

test committed-reports-small {every committed report is short: reports/*.md under 20 kB, reports/*.svg under 60 kB} -body {
    set out {}
    set n 0
    foreach f [committed_files] {
        if {![string match reports/* $f]} continue
        set size [file size [file join $root $f]]
        switch -glob -- $f {
            *.md  { incr n; if {$size >= 20 * 1024} { lappend out "$f: $size bytes" } }
            *.svg { incr n; if {$size >= 60 * 1024} { lappend out "$f: $size bytes" } }
        }
    }
    list [expr {$n > 0}] $out
} -result {1 {}}

}
cleanupTests
