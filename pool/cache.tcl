# cache.tcl -- the pool's cache entries (part of chargesheet::pool, sourced
# by pool.tcl): one file per key, its payload's checksum in the header; an
# entry that does not check out is deleted and rerun, never trusted.

namespace eval ::chargesheet::pool {
    variable cache_magic chargesheet-pool-cache-1
}

# hash_texts texts dir -- sha256 of each text's UTF-8 bytes, in order, with
# one sha256sum call (temporary files under dir).
proc ::chargesheet::pool::hash_texts {texts dir} {
    if {![llength $texts]} { return {} }
    set tmp [file join $dir hash.[pid].[clock microseconds]]
    file mkdir $tmp
    try {
        set paths {}
        set i 0
        foreach t $texts {
            set p [file join $tmp [incr i]]
            set f [open $p wb]
            puts -nonewline $f [encoding convertto utf-8 $t]
            close $f
            lappend paths $p
        }
        set h [::chargesheet::common::sha256_files $paths]
        return [lmap p $paths { dict get $h $p }]
    } finally {
        file delete -force $tmp
    }
}

# cache_path cache key -- the entry file of a key.
proc ::chargesheet::pool::cache_path {cache key} {
    return [file join $cache [string range $key 0 1] $key.tcl]
}

# cache_load_all cache keys -- one {status payload} per key, status ok,
# missing or corrupt. A corrupt entry (bad header, bad checksum, payload not
# a result for this key) is deleted here.
proc ::chargesheet::pool::cache_load_all {cache keys} {
    variable cache_magic
    set out {}
    set check {}
    set payloads {}
    foreach key $keys {
        set path [cache_path $cache $key]
        if {![file exists $path]} {
            lappend out [list missing {}]
            continue
        }
        set f [open $path r]
        fconfigure $f -encoding utf-8 -translation lf
        set text [read $f]
        close $f
        set nl [string first \n $text]
        set head [string range $text 0 [expr {$nl < 0 ? "end" : $nl - 1}]]
        if {$nl < 0 || [llength $head] != 2 || [lindex $head 0] ne $cache_magic} {
            file delete $path
            lappend out [list corrupt {}]
            continue
        }
        lappend check [llength $out] [lindex $head 1] $path $key
        lappend payloads [string range $text $nl+1 end]
        lappend out [list pending {}]
    }
    set hashes [hash_texts $payloads $cache]
    foreach {i sum path key} $check payload $payloads h $hashes {
        if {$h eq $sum && [valid_payload $payload $key]} {
            lset out $i [list ok $payload]
        } else {
            file delete $path
            lset out $i [list corrupt {}]
        }
    }
    return $out
}

# valid_payload payload key -- 1 if payload is a result dict for key.
proc ::chargesheet::pool::valid_payload {payload key} {
    if {[catch {dict size $payload}]} { return 0 }
    foreach k {key measures sequence files} {
        if {![dict exists $payload $k]} { return 0 }
    }
    if {[dict get $payload key] ne $key} { return 0 }
    if {[catch {dict size [dict get $payload measures]}]
            || [catch {dict size [dict get $payload files]}]} { return 0 }
    dict for {n v} [dict get $payload measures] {
        if {![string is double -strict $v]} { return 0 }
    }
    return 1
}

# cache_store cache key result -- write the entry atomically (temp + rename).
proc ::chargesheet::pool::cache_store {cache key result} {
    variable cache_magic
    set payload [dict create key $key measures [dict get $result measures] \
                     sequence [dict get $result sequence] files [dict get $result files]]
    set sum [lindex [hash_texts [list $payload] $cache] 0]
    set path [cache_path $cache $key]
    file mkdir [file dirname $path]
    set tmp $path.[pid].tmp
    set f [open $tmp w]
    fconfigure $f -encoding utf-8 -translation lf
    puts -nonewline $f "$cache_magic $sum\n$payload"
    close $f
    file rename -force $tmp $path
}
