# signoff_cache.tcl -- sign-off (layout, DRC, LVS, R+C extraction) cached
# by what it reads (part of chargesheet::cells, sourced by pkgIndex.tcl).
#
# The key is a sha256 over: the cell's own sources (cells/<name>/*), the
# package's sign-off code (cells.tcl, signoff.tcl, magic_lib.tcl,
# stack.tcl, this file), the kit files the tools read (Magic's magicrc,
# tech file and device generators, KLayout's DRC deck, Netgen's setup) and
# the tool versions. An entry holds the sign-off result and a copy of every
# file it names, each with its sha256: an entry whose manifest or a file
# does not match is deleted and sign-off runs again, never trusted. Figures are
# facts of the sources, so a result whose gates fail is cached too; a step
# that raises an error is not.

package require Tcl 8.6
package require chargesheet::common

namespace eval ::chargesheet::cells {
    # Kit files sign-off reads, relative to $PDK_ROOT/<tech>.
    variable signoff_kit_files {
        libs.tech/magic/sky130A.magicrc
        libs.tech/magic/sky130A.tech
        libs.tech/magic/sky130A.tcl
        libs.tech/klayout/drc/sky130A_mr.drc
        libs.tech/netgen/sky130A_setup.tcl
    }
    variable signoff_magic chargesheet-signoff-cache-2
    variable tool_versions ""
}

# tool_versions -- the version lines of magic, netgen and klayout (memoised).
proc ::chargesheet::cells::tool_versions {} {
    variable tool_versions
    if {$tool_versions eq ""} {
        set magic [string trim [::chargesheet::common::run_tool "magic --version" magic --version]]
        set ng [::chargesheet::common::run_tool "netgen version" netgen -batch quit < /dev/null]
        if {![regexp -line {^Netgen \S+} $ng ng]} {
            return -code error "signoff cache: no version line from netgen: $ng"
        }
        set kl [string trim [::chargesheet::common::run_tool "klayout -v" klayout -v]]
        set tool_versions [list magic $magic netgen $ng klayout $kl]
    }
    return $tool_versions
}

# signoff_inputs name -- the files sign-off of cell `name` reads: its own
# folder, the package's sign-off code and the kit files (absolute, sorted
# within each group).
proc ::chargesheet::cells::signoff_inputs {name} {
    variable signoff_kit_files
    set own [lsort [glob -nocomplain -type f -directory [dir $name] *]]
    set code [lmap f {cells.tcl signoff.tcl magic_lib.tcl stack.tcl signoff_cache.tcl} {
        ::chargesheet::common::root cells $f
    }]
    set kit [lmap f $signoff_kit_files { pdk {*}[file split $f] }]
    foreach f [concat $code $kit] {
        if {![file isfile $f]} {
            return -code error "cell $name: sign-off input $f not found"
        }
    }
    return [concat $own $code $kit]
}

# signoff_key files -- the sha256 over the contents of the files sign-off
# reads (signoff_inputs: the order is fixed, each named by its tail) and
# the tool versions. Where the files lie does not count, only what they hold.
proc ::chargesheet::cells::signoff_key {files} {
    set h [::chargesheet::common::sha256_files $files]
    set lines {}
    foreach f $files {
        if {![dict exists $h $f]} {
            return -code error "signoff cache: could not hash $f"
        }
        lappend lines "[dict get $h $f]  [file tail $f]"
    }
    lappend lines {*}[tool_versions]
    set tmp [::chargesheet::common::write_file \
        [::chargesheet::common::build tmp signoff-key.[pid]] [join $lines \n]]
    try {
        return [dict get [::chargesheet::common::sha256_files [list $tmp]] $tmp]
    } finally {
        file delete $tmp
    }
}

# result_paths result dir -- the files a sign-off result names under dir
# (relative), found by walking the result dict.
proc ::chargesheet::cells::result_paths {result dir} {
    set out {}
    set prefix [file normalize $dir]/
    foreach v [flat_values $result] {
        if {[string match $prefix* $v] && [file isfile $v]} {
            lappend out [string range $v [string length $prefix] end]
        }
    }
    return [lsort -unique $out]
}

# flat_values d -- every leaf value of a nested dict.
proc ::chargesheet::cells::flat_values {d} {
    if {[catch {dict size $d}] || [llength $d] < 2} { return [list $d] }
    set out {}
    dict for {k v} $d { lappend out {*}[flat_values $v] }
    return $out
}

# signoff_cached name ?-build DIR? ?-cache DIR? -- cells::signoff, served
# from the cache when every file it reads is unchanged. Result: signoff's
# dict plus {hit 0|1 key SHA}; on a hit the files are copied back into the
# build folder and the result names them there.
proc ::chargesheet::cells::signoff_cached {name args} {
    set o [step_opts $name signoff_cached $args {-build -cache}]
    set dir [build_dir $name $o]
    set cache [expr {[dict exists $o -cache] ? [dict get $o -cache]
        : [::chargesheet::common::build cache signoff]}]
    set key [signoff_key [signoff_inputs $name]]
    return [cache_run $cache $key $dir [list signoff $name -build $dir]]
}

# cache_run cache key dir cmd -- the result of `cmd` (a sign-off whose
# files lie under dir), served from entry cache/key when it checks out
# (signoff_restore), else run and stored there with its files and their
# sha256. Result: cmd's dict plus {hit 0|1 key SHA}.
proc ::chargesheet::cells::cache_run {cache key dir cmd} {
    variable signoff_magic
    set entry [file join $cache $key]
    set hit [signoff_restore $entry $dir]
    if {$hit ne ""} {
        return [dict merge $hit [dict create hit 1 key $key]]
    }
    file delete -force $entry
    set r [namespace eval ::chargesheet::cells $cmd]
    set rel [result_paths $r $dir]
    set tmp $entry.[pid].tmp
    file delete -force $tmp
    file mkdir $tmp
    foreach f $rel {
        file mkdir [file dirname [file join $tmp files $f]]
        file copy [file join $dir $f] [file join $tmp files $f]
    }
    set sums [::chargesheet::common::sha256_files [lmap f $rel { file join $tmp files $f }]]
    set manifest [dict create magic $signoff_magic key $key \
        result [string map [list [file normalize $dir]/ @DIR@/] $r] \
        files [concat {*}[lmap f $rel { list $f [dict get $sums [file join $tmp files $f]] }]]]
    ::chargesheet::common::write_file [file join $tmp manifest.tcl] [list $manifest]
    # Another run may have stored the same key meanwhile: keep its entry.
    # (`file rename` onto an existing folder moves into it, as mv does.)
    if {[file exists $entry]} {
        file delete -force $tmp
    } else {
        file rename $tmp $entry
        file delete -force [file join $entry [file tail $tmp]]
    }
    return [dict merge $r [dict create hit 0 key $key]]
}

# signoff_restore entry dir -- the cached result with its files copied into
# dir, or "" when the entry is missing or does not check out (then deleted).
proc ::chargesheet::cells::signoff_restore {entry dir} {
    variable signoff_magic
    set mf [file join $entry manifest.tcl]
    if {![file isfile $mf]} { return "" }
    if {[catch {lindex [::chargesheet::common::read_file $mf] 0} m]
            || [catch {dict get $m magic} magic] || $magic ne $signoff_magic
            || ![dict exists $m result] || ![dict exists $m files]
            || [dict get $m key] ne [file tail $entry]} {
        file delete -force $entry
        return ""
    }
    set files [dict get $m files]
    set paths [lmap {f sum} $files { file join $entry files $f }]
    set sums [::chargesheet::common::sha256_files [lmap p $paths { if {[file isfile $p]} { set p } else continue }]]
    foreach {f sum} $files p $paths {
        if {![dict exists $sums $p] || [dict get $sums $p] ne $sum} {
            file delete -force $entry
            return ""
        }
    }
    foreach {f sum} $files p $paths {
        file mkdir [file dirname [file join $dir $f]]
        file copy -force $p [file join $dir $f]
    }
    return [string map [list @DIR@/ [file normalize $dir]/] [dict get $m result]]
}
