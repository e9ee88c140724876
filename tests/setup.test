# tools/setup.sh: every tool's minimum version holds, and one step below it
# fails naming the tool (Debian's iverilog 12 and ngspice 44 among them).
# Each case puts one fake tool, printing a version the way the real one
# does, first on PATH; the other tools are the machine's.
#
# Then a tool missing from PATH: setup asks Debian (apt-cache policy) for the
# tool's package and installs it (apt-get install) only when Debian's
# candidate is at least the minimum; otherwise, or when Debian serves none,
# it fails naming the tool and the version needed. There apt-get, apt-cache
# and sudo are stubs that record their arguments (nothing is installed), the
# other EDA tools fakes at their minimum, and PATH the machine's with no EDA
# tool left in it.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require chargesheet::common

namespace eval ::setup_test {
    variable script [::chargesheet::common::root tools setup.sh]
    variable tmp [::chargesheet::common::build tmp setup_test-[pid]]
    file delete -force $tmp
    # tool -> {version line at the minimum} {one step below}
    variable cases {
        ngspice  {"** ngspice-45 : Circuit level simulation program" "** ngspice-44 : Circuit level simulation program"}
        magic    {"8.3.629" "8.3.628"}
        netgen   {"Netgen 1.5.321 compiled on" "Netgen 1.5.320 compiled on"}
        klayout  {"KLayout 0.30.0" "KLayout 0.29.12"}
        sta      {"3.1.0" "3.0.9"}
        yosys    {"Yosys 0.69+post (git sha1 v0.69)" "Yosys 0.68 (git sha1 v0.68)"}
        iverilog {"Icarus Verilog version 13.0 (stable)" "Icarus Verilog version 12.0 (stable)"}
        vvp      {"Icarus Verilog runtime version 13.0 (stable)" "Icarus Verilog runtime version 12.0 (stable)"}
        setpriv  {"setpriv from util-linux 2.33" "setpriv from util-linux 2.32.1"}
        patch    {"GNU patch 2.7" "GNU patch 2.6.1"}
    }
}

# setup_with tool line -- tools/setup.sh with a fake `tool` printing line
# first on PATH: dict {rc N out TEXT}.
proc ::setup_test::setup_with {tool line} {
    variable script
    variable tmp
    set bin [file join $tmp [clock microseconds]]
    file mkdir $bin
    set f [::chargesheet::common::write_file [file join $bin $tool] "#!/bin/sh\necho '$line'\n"]
    file attributes $f -permissions 0755
    set rc [catch {exec env PATH=$bin:$::env(PATH) bash $script 2>@1} out]
    return [dict create rc $rc out $out]
}

# eda -- the EDA tools' commands setup checks (and Debian's netgen-lvs).
proc ::setup_test::eda {} {
    return {ngspice magic netgen klayout sta yosys iverilog vvp netgen-lvs}
}

# plain_path -- a folder of links to every command on the machine's PATH
# (the first of each name) but the EDA tools: the PATH a machine lacking
# them has. Made once per file.
proc ::setup_test::plain_path {} {
    variable tmp
    set dir [file join $tmp plain]
    if {[file isdirectory $dir]} { return $dir }
    file mkdir $dir
    foreach d [split $::env(PATH) :] {
        if {$d eq "" || ![file isdirectory $d]} continue
        foreach f [glob -nocomplain -directory $d *] {
            set n [file tail $f]
            if {$n in [eda] || [file exists [file join $dir $n]] || [file type $f] eq "directory"} continue
            file link -symbolic [file join $dir $n] $f
        }
    }
    return $dir
}

# stub path text -- an executable shell script.
proc ::setup_test::stub {path text} {
    ::chargesheet::common::write_file $path "#!/bin/sh\n$text"
    file attributes $path -permissions 0755
}

# setup_lacking tool candidates ?env? -- tools/setup.sh on a machine where
# `tool` is not on PATH (every other EDA tool a fake at its minimum), with
# stub apt-cache answering Debian's candidate per package (dict package ->
# version; a package not in it: "Candidate: (none)") and a stub apt-get
# whose install puts a fake of each tool the package gives (at its minimum)
# on PATH. env: more variables (dict). Result: dict {rc N out TEXT calls
# {"apt-cache ARGS" "apt-get ARGS" ...}}.
proc ::setup_test::setup_lacking {tool candidates {env {}}} {
    variable script
    variable tmp
    variable cases
    set dir [file join $tmp lack[clock microseconds]]
    set bin [file join $dir bin]
    set log [file join $dir calls]
    file mkdir $bin [file join $dir debs]
    dict for {t lines} $cases {
        if {$t ni [eda]} continue
        set fake "echo '[lindex $lines 0]'\n"
        if {$t ne $tool} { stub [file join $bin $t] $fake }
        # What installing the tool's package gives (Debian's iverilog: both).
        set p [dict get {ngspice ngspice magic magic netgen netgen-lvs klayout klayout sta opensta
            yosys yosys iverilog iverilog vvp iverilog} $t]
        ::chargesheet::common::write_file [file join $dir debs $p $t] $fake
    }
    ::chargesheet::common::write_file [file join $dir candidates] \
        [join [lmap {p v} $candidates { string cat "$p $v" }] \n]\n
    stub [file join $bin apt-cache] [string map [list @LOG@ $log @DIR@ $dir] {
echo "apt-cache $*" >> '@LOG@'
[ "$1" = policy ] || exit 0
shift
for p in "$@"; do
    v=$(sed -n "s/^$p //p" '@DIR@/candidates')
    echo "$p:"
    echo "  Installed: (none)"
    echo "  Candidate: ${v:-(none)}"
    echo "  Version table:"
done
}]
    stub [file join $bin apt-get] [string map [list @LOG@ $log @DIR@ $dir @BIN@ $bin] {
echo "apt-get $*" >> '@LOG@'
[ "$1" = install ] || exit 0
for p in "$@"; do
    [ -d '@DIR@/debs/'"$p" ] || continue
    for f in '@DIR@/debs/'"$p"/*; do cp "$f" '@BIN@/'; chmod 755 '@BIN@/'"$(basename "$f")"; done
done
}]
    stub [file join $bin sudo] "exec \"\$@\"\n"
    set vars [list PATH=$bin:[plain_path]]
    dict for {k v} $env { lappend vars $k=$v }
    set rc [catch {exec env {*}$vars bash $script 2>@1} out]
    set calls [expr {[file exists $log] ? [split [string trim [::chargesheet::common::read_file $log]] \n] : {}}]
    return [dict create rc $rc out $out calls $calls]
}

# installs r -- the packages apt-get was asked to install in a setup_lacking
# result, in order.
proc ::setup_test::installs {r} {
    set out {}
    foreach c [dict get $r calls] {
        if {[lindex $c 0] eq "apt-get" && [lindex $c 1] eq "install"} {
            lappend out {*}[lmap w [lrange $c 2 end] { expr {[string match -* $w] ? [continue] : $w} }]
        }
    }
    return $out
}

# asked r -- the packages apt-cache policy was asked about.
proc ::setup_test::asked {r} {
    set out {}
    foreach c [dict get $r calls] {
        if {[lrange $c 0 1] eq {apt-cache policy}} { lappend out {*}[lrange $c 2 end] }
    }
    return $out
}

namespace eval ::setup_test {

test setup-1 {the machine's own tools pass} -body {
    set rc [catch {exec bash $script 2>@1} out]
    list $rc [string match "*setup: all tools present*" $out]
} -result {0 1}

test setup-2 {each tool at its minimum passes; one step below fails, naming the tool and both versions} -body {
    set out {}
    dict for {tool lines} $cases {
        lassign $lines at below
        set a [setup_with $tool $at]
        set b [setup_with $tool $below]
        lappend out [list $tool [dict get $a rc] [dict get $b rc] \
            [regexp "setup: $tool \[0-9.\]+ is older than" [dict get $b out]]]
    }
    set out
} -result {{ngspice 0 1 1} {magic 0 1 1} {netgen 0 1 1} {klayout 0 1 1} {sta 0 1 1} {yosys 0 1 1} {iverilog 0 1 1} {vvp 0 1 1} {setpriv 0 1 1} {patch 0 1 1}}

test setup-install-served {a tool missing from PATH whose Debian package is new enough (ngspice 45 from a later Debian, KLayout 0.30.0 as Debian 13 serves it, iverilog and vvp from one package): setup installs that package, once, and nothing else, and then passes; fails when setup only looks for the tool} -body {
    set out {}
    foreach {tool cand} {ngspice {ngspice 45.2+ds-1} klayout {klayout 0.30.0-1+b1} iverilog {iverilog 13.0-1} vvp {iverilog 1:13.0-1}} {
        set r [setup_lacking $tool $cand]
        lappend out [list $tool [asked $r] [installs $r] [dict get $r rc] \
            [string match "*setup: all tools present*" [dict get $r out]]]
    }
    set out
} -result {{ngspice ngspice ngspice 0 1} {klayout klayout klayout 0 1} {iverilog iverilog iverilog 0 1} {vvp iverilog iverilog 0 1}}

test setup-install-older {a tool missing from PATH whose Debian package is older than the minimum (Debian 13's ngspice 44.2, yosys 0.52, iverilog 12.0, netgen-lvs 1.5.133, OpenSTA's 2019 snapshot; a candidate with an epoch): nothing is installed, and setup fails naming the tool, the version needed and Debian's; Netgen is asked for as netgen-lvs (Debian's netgen is a mesher)} -body {
    set out {}
    foreach {tool cand want} {
        ngspice {ngspice 44.2+ds-1} {ngspice (ngspice 45 or newer)*44.2+ds-1 is older}
        yosys {yosys 0.52-2} {yosys (yosys 0.69 or newer)*0.52-2 is older}
        iverilog {iverilog 12.0-2+b1} {iverilog (Icarus Verilog 13.0 or newer)*12.0-2+b1 is older}
        netgen {netgen-lvs 1.5.133-1.2 netgen 6.2.2501+dfsg1-12} {netgen (Netgen (LVS) 1.5.321 or newer)*netgen-lvs 1.5.133-1.2 is older}
        sta {opensta 0~20191111gitc018cb2+dfsg-1.1} {sta (OpenSTA 3.1.0 or newer)*opensta 0~20191111gitc018cb2+dfsg-1.1 is older}
        magic {magic 1:8.3.628-1} {magic (Magic 8.3.629 or newer)*magic 1:8.3.628-1 is older}
    } {
        set r [setup_lacking $tool $cand]
        lappend out [list $tool [asked $r] [installs $r] [dict get $r rc] \
            [string match "*setup: MISSING $want*" [dict get $r out]] \
            [regexp -all "MISSING $tool " [dict get $r out]]]
    }
    set out
} -result {{ngspice ngspice {} 1 1 1} {yosys yosys {} 1 1 1} {iverilog iverilog {} 1 1 1} {netgen netgen-lvs {} 1 1 1} {sta opensta {} 1 1 1} {magic magic {} 1 1 1}}

test setup-none-served {Magic missing from PATH and none served by Debian (Debian 13's answer): setup fails naming Magic and the version needed (8.3.629), installs nothing; the sky130A kit missing fails naming the kit; fails when setup only looks for the tool} -body {
    set r [setup_lacking magic {ngspice 45.2+ds-1}]
    set k [setup_lacking ngspice {ngspice 45.2+ds-1} [dict create PDK_ROOT [file join $tmp nokit]]]
    list [asked $r] [installs $r] [dict get $r rc] \
        [string match "*setup: MISSING magic (Magic 8.3.629 or newer): not on PATH, and Debian serves no magic package*" [dict get $r out]] \
        [dict get $k rc] [installs $k] [string match "*MISSING sky130A kit*Debian serves no sky130 kit*" [dict get $k out]]
} -result {magic {} 1 1 1 ngspice 1}

test setup-nothing-missing {every tool on PATH (fakes at their minimum): setup asks Debian nothing and installs nothing (CI on a machine with the tools), and passes} -body {
    set r [setup_lacking none {}]
    list [dict get $r calls] [dict get $r rc] [string match "*setup: all tools present*" [dict get $r out]]
} -result {{} 0 1}

}

file delete -force $::setup_test::tmp
cleanupTests
