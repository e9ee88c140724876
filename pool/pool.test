package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]

package require chargesheet::common
package require chargesheet::kit
package require chargesheet::decks
package require chargesheet::pool

set cases [::chargesheet::common::root tests cases pool]
set tmp [::chargesheet::common::build test pool]
file delete -force $tmp
file mkdir $tmp

# area name -- a fresh cache and run folder for one test.
proc area {name} {
    global tmp
    set d [file join $tmp $name]
    file delete -force $d
    return [list -cache $d/cache -rundir $d/run]
}

# rc_job name r -- an RC step-response job (tau = r * 1 pF).
proc rc_job {name r} {
    dict create name $name deck [::chargesheet::decks::render [::chargesheet::common::root tests cases decks test_rc.sp] \
        [dict create R $r C 1p STEP 10p TSTOP 10n]]
}

# inv_job name kit cl -- a sky130 inverter job with the kit's models.
proc inv_job {name kit cl} {
    global cases
    dict create name $name \
        deck [::chargesheet::decks::render $cases/inv.sp \
                  [dict create MODELS [::chargesheet::kit::model_lines $kit] CL $cl]] \
        models [dict get $kit models files]
}

# file_job name file -- a job running a deck from tests/cases/pool as it is.
proc file_job {name file args} {
    global cases
    dict create name $name deck [::chargesheet::common::read_file $cases/$file] {*}$args
}

proc rel_close {a b rel} { expr {abs($a - $b) <= $rel * abs($b)} }

# cache_files dir -- the cache entries under dir.
proc cache_files {dir} {
    lsort [glob -nocomplain -directory $dir */*.tcl]
}

test pool-rc-1 {RC decks: tau = RC measured, results by name, misses} -body {
    set res [::chargesheet::pool::run [list [rc_job a 1k] [rc_job b 2k] [rc_job c 4.7k]] \
                 {*}[area rc]]
    set out {}
    foreach {n want} {a 1e-9 b 2e-9 c 4.7e-9} {
        set r [dict get $res $n]
        lappend out $n [rel_close [dict get $r measures tau] $want 1e-3] [dict get $r hit] \
            [dict get $r corrupt] [string length [dict get $r key]] \
            [file exists [dict get $r deck_path]]
    }
    set out
} -result {a 1 0 0 64 1 b 1 0 0 64 1 c 1 0 0 64 1}

test pool-rc-2 {the second run of the same jobs is all cache hits, same values} -body {
    set jobs [list [rc_job a 1k] [rc_job b 2k] [rc_job c 4.7k]]
    set area [area hits]
    set first [::chargesheet::pool::run $jobs {*}$area]
    set second [::chargesheet::pool::run $jobs {*}$area]
    set out {}
    foreach n {a b c} {
        lappend out [dict get $second $n hit] \
            [expr {[dict get $second $n measures] eq [dict get $first $n measures]}] \
            [expr {[dict get $second $n key] eq [dict get $first $n key]}]
    }
    list $out [dict get [::chargesheet::pool::last_run] ran] \
        [dict get [::chargesheet::pool::last_run] hits]
} -result {{1 1 1 1 1 1 1 1 1} 0 3}

test pool-rc-3 {a changed deck misses; an unchanged one hits} -body {
    set area [area change]
    ::chargesheet::pool::run [list [rc_job a 1k] [rc_job b 2k]] {*}$area
    set res [::chargesheet::pool::run [list [rc_job a 1k] [rc_job b 3k]] {*}$area]
    list [dict get $res a hit] [dict get $res b hit] \
        [rel_close [dict get $res b measures tau] 3e-9 1e-3]
} -result {1 0 1}

test pool-outputs {output files come back (and from the cache); repeated names kept in sequence} -body {
    set area [area outputs]
    set job [file_job wave rc_wave.sp outputs wave.dat]
    set r1 [dict get [::chargesheet::pool::run [list $job] {*}$area] wave]
    set r2 [dict get [::chargesheet::pool::run [list $job] {*}$area] wave]
    set lines [split [string trim [dict get $r1 files wave.dat]] \n]
    list [dict get $r2 hit] [expr {[dict get $r1 files] eq [dict get $r2 files]}] \
        [expr {[llength $lines] > 100}] [llength [lindex $lines end]] \
        [dict keys [dict get $r1 measures]] \
        [lmap {n v} [dict get $r1 sequence] { set n }] \
        [expr {[dict get $r1 measures t50] == [lindex [dict get $r1 sequence] 3]}]
} -result {1 1 1 2 {t50 last} {t50 t50 last} 1}

test pool-outputs-key {asking for an output changes the key} -body {
    set area [area outkey]
    set a [::chargesheet::pool::run [list [file_job w rc_wave.sp]] {*}$area]
    set b [::chargesheet::pool::run [list [file_job w rc_wave.sp outputs wave.dat]] {*}$area]
    list [dict get $b w hit] [expr {[dict get $a w key] ne [dict get $b w key]}] \
        [dict keys [dict get $b w files]]
} -result {0 1 wave.dat}

test pool-key-content {a deck naming the same netlist in two folders has one key, and the second is a hit: keys hold sums, not paths} -body {
    set area [area content]
    set d1 [file join $tmp content a]; set d2 [file join $tmp content b]
    file mkdir $d1 $d2
    set net "* an RC\n.subckt rc in out\nR1 in out 1k\nC1 out 0 1p\n.ends\n"
    foreach d [list $d1 $d2] { ::chargesheet::common::write_file [file join $d rc.spice] $net }
    set jobs {}
    foreach d [list $d1 $d2] {
        lappend jobs [dict create name [file tail $d] models [list [file join $d rc.spice]] deck [join [list \
            "* rc via include" ".include [file join $d rc.spice]" "V1 in 0 PULSE(0 1 0 1p 1p 1 2)" \
            "X1 in out rc" ".control" "tran 10p 10n" "meas tran t50 when v(out)=0.5 rise=1" "quit" ".endc" ".end"] \n]]
    }
    set a [::chargesheet::pool::run [lrange $jobs 0 0] {*}$area]
    set b [::chargesheet::pool::run [lrange $jobs 1 1] {*}$area]
    list [dict get $a a hit] [dict get $b b hit] [expr {[dict get $a a key] eq [dict get $b b key]}] \
        [expr {[dict get $a a measures t50] == [dict get $b b measures t50]}]
} -result {0 1 1 1}

test pool-inverter {a sky130 inverter via kit::model_lines: delays, one thread} -body {
    set kit [::chargesheet::kit::load]
    set res [::chargesheet::pool::run [list [inv_job inv $kit 2f]] {*}[area inv]]
    set m [dict get $res inv measures]
    # Same deck and models as kit.test's include-vs-.lib comparison.
    list [expr {[dict get $m tphl] > 5e-12 && [dict get $m tphl] < 50e-12}] \
        [expr {[dict get $m tplh] > [dict get $m tphl]}] [dict get $m threads]
} -result {1 1 1}

test pool-spiceinit {every worker runs under the pool's .spiceinit: hsa, nomodcheck, one thread} -body {
    set deck [::chargesheet::common::read_file [file join $cases threads.sp]]
    set jobs [list [dict create name t0 deck $deck models {}] \
                   [dict create name t1 deck "$deck\n* second copy" models {}]]
    set r [::chargesheet::pool::run $jobs {*}[area init] -workers 2]
    list [lsearch -all -inline [split [::chargesheet::pool::spiceinit] \n] set*] \
        [dict get $r t0 measures] [dict get $r t1 measures] \
        [lsort -unique [lmap e [dict get [::chargesheet::pool::last_run] events] { lindex $e 2 }]]
} -result {{{set ngbehavior=hsa} {set ng_nomodcheck} {set num_threads=1}} {threads 1} {threads 1} {w0 w1}}

test pool-concurrent-1 {two workers: the second run starts before the first ends} -body {
    ::chargesheet::pool::run [list [rc_job a 1k] [rc_job b 2k] [rc_job c 3k] [rc_job d 4k]] \
        {*}[area conc2] -workers 2
    set ev [dict get [::chargesheet::pool::last_run] events]
    # Running count after each event; ends are counted, not timed.
    set n 0
    set counts {}
    foreach e $ev {
        incr n [expr {[lindex $e 0] eq "start" ? 1 : -1}]
        lappend counts $n
    }
    list [lrange [lmap e $ev { lindex $e 0 }] 0 2] [lsort -unique [lmap e $ev { lindex $e 2 }]] \
        [tcl::mathfunc::max {*}$counts] [dict get [::chargesheet::pool::last_run] max_running] \
        [llength [lsort -unique [lmap e $ev { if {[lindex $e 0] eq "start"} { lindex $e 3 } else continue }]]]
} -result {{start start end} {w0 w1} 2 2 4}

test pool-concurrent-2 {one worker: runs strictly one after another} -body {
    ::chargesheet::pool::run [list [rc_job a 1k] [rc_job b 2k] [rc_job c 3k]] \
        {*}[area conc1] -workers 1
    set ev [dict get [::chargesheet::pool::last_run] events]
    list [lmap e $ev { lindex $e 0 }] [lsort -unique [lmap e $ev { lindex $e 2 }]] \
        [dict get [::chargesheet::pool::last_run] max_running]
} -result {{start end start end start end} w0 1}

test pool-models-hashed-once {each model file is hashed once per run call} -setup {
    set seen {}
    proc count_hash {cmd op} { lappend ::seen {*}[lindex $cmd 1] }
    trace add execution ::chargesheet::common::sha256_files enter count_hash
} -body {
    set kit [::chargesheet::kit::load]
    ::chargesheet::pool::run [list [inv_job i1 $kit 1f] [inv_job i2 $kit 3f]] {*}[area once]
    set files [dict get $kit models files]
    set counts {}
    foreach f $files { lappend counts [llength [lsearch -all -exact $seen $f]] }
    lsort -unique $counts
} -cleanup {
    trace remove execution ::chargesheet::common::sha256_files enter count_hash
} -result 1

# A copy of the kit's model closure, same layout (nested includes are
# relative), with the Liberty linked: kit::load -pdk_root reads the copy.
test pool-model-edit {editing a parameter in a model file misses the cache and changes the value} -setup {
    set pdk $::env(PDK_ROOT)
    set copy [file join $tmp pdkcopy]
    file delete -force $copy
    set kit [::chargesheet::kit::load]
    set src [file join $pdk sky130A]
    foreach f [list {*}[dict get $kit models files] \
                   [file join $src libs.tech combined sky130.lib.spice]] {
        set rel [string range $f [string length $src/] end]
        file mkdir [file dirname [file join $copy sky130A $rel]]
        file copy [file join $src $rel] [file join $copy sky130A $rel]
    }
    set librel [string range [dict get $kit liberty] [string length $src/] end]
    file mkdir [file dirname [file join $copy sky130A $librel]]
    file link -symbolic [file join $copy sky130A $librel] [dict get $kit liberty]
} -body {
    set ckit [::chargesheet::kit::load -pdk_root $copy]
    set inside 1
    foreach f [dict get $ckit models files] {
        if {![string match $copy/* $f]} { set inside 0 }
    }
    set area [area edit]
    set before [dict get [::chargesheet::pool::run [list [inv_job inv $ckit 2f]] {*}$area] inv]
    set again [dict get [::chargesheet::pool::run [list [inv_job inv $ckit 2f]] {*}$area] inv]
    # Raise the nfet_01v8 threshold shift by 50 mV in the copy.
    set pfile [file join $copy sky130A libs.tech combined continuous parameters_fet_tt.spice]
    set text [::chargesheet::common::read_file $pfile]
    set n [regsub {(\.param sw_vth0_sky130_fd_pr__nfet_01v8 = \{)0\.0\+} $text {\10.05+} text]
    ::chargesheet::common::write_file $pfile $text
    set after [dict get [::chargesheet::pool::run [list [inv_job inv $ckit 2f]] {*}$area] inv]
    set tb [dict get $before measures tphl]
    set ta [dict get $after measures tphl]
    list $inside [llength [dict get $ckit models files]] $n [dict get $again hit] \
        [dict get $after hit] [expr {[dict get $after key] ne [dict get $before key]}] \
        [expr {$ta > 1.02 * $tb}] \
        [expr {[dict get $after measures tplh] == [dict get $before measures tplh]}]
} -result {1 118 1 1 0 1 1 0}

test pool-corrupt-1 {a cache entry with flipped bytes is detected, deleted, rerun} -body {
    set area [area corrupt1]
    set r0 [dict get [::chargesheet::pool::run [list [rc_job a 1k]] {*}$area] a]
    set entry [lindex [cache_files [dict get $area -cache]] 0]
    # Change one digit of the measured value: still a valid dict, wrong sum.
    set text [::chargesheet::common::read_file $entry]
    regsub {tau 9} $text {tau 8} bad
    ::chargesheet::common::write_file $entry $bad
    set r1 [dict get [::chargesheet::pool::run [list [rc_job a 1k]] {*}$area] a]
    set r2 [dict get [::chargesheet::pool::run [list [rc_job a 1k]] {*}$area] a]
    list [expr {$bad ne $text}] [dict get $r1 hit] [dict get $r1 corrupt] \
        [expr {[dict get $r1 measures] eq [dict get $r0 measures]}] \
        [dict get [::chargesheet::pool::last_run] corrupt] [dict get $r2 hit] [dict get $r2 corrupt]
} -result {1 0 1 1 0 1 0}

test pool-corrupt-2 {a truncated or emptied cache entry is detected and rerun} -body {
    set area [area corrupt2]
    set out {}
    foreach cut {half empty header} {
        ::chargesheet::pool::run [list [rc_job a 1k]] {*}$area
        set entry [lindex [cache_files [dict get $area -cache]] 0]
        set text [::chargesheet::common::read_file $entry]
        switch $cut {
            half   { set text [string range $text 0 [expr {[string length $text] / 2}]] }
            empty  { set text "" }
            header { set text [string map {chargesheet-pool-cache-1 chargesheet-pool-cache-X} $text] }
        }
        ::chargesheet::common::write_file $entry $text
        set r [dict get [::chargesheet::pool::run [list [rc_job a 1k]] {*}$area] a]
        lappend out $cut [dict get $r hit] [dict get $r corrupt] \
            [rel_close [dict get $r measures tau] 1e-9 1e-3]
    }
    set out
} -result {half 0 1 1 empty 0 1 1 header 0 1 1}

test pool-corrupt-3 {a well-formed entry for another key is not trusted} -body {
    set area [area corrupt3]
    set ra [dict get [::chargesheet::pool::run [list [rc_job a 1k]] {*}$area] a]
    set rb [dict get [::chargesheet::pool::run [list [rc_job b 2k]] {*}$area] b]
    # Put a's (self-consistent) entry where b's belongs.
    file copy -force [::chargesheet::pool::cache_path [dict get $area -cache] [dict get $ra key]] \
        [::chargesheet::pool::cache_path [dict get $area -cache] [dict get $rb key]]
    set r [dict get [::chargesheet::pool::run [list [rc_job b 2k]] {*}$area] b]
    list [dict get $r hit] [dict get $r corrupt] [rel_close [dict get $r measures tau] 2e-9 1e-3]
} -result {0 1 1}

test pool-fail-meas {a failed .meas is an error naming the job and deck; nothing cached} -body {
    set area [area failmeas]
    set code [catch {::chargesheet::pool::run [list [file_job badmeas meas_fails.sp]] {*}$area} msg]
    set fdeck [file join [dict get $area -rundir] failed badmeas.sp]
    list $code [string match "pool: job badmeas failed (a .meas failed; Error in the log): deck $fdeck,*" $msg] \
        [string match {*.meas tran bad trig*failed!*} $msg] [file exists $fdeck] \
        [file exists [file rootname $fdeck].log] \
        [file exists [file join [file dirname $fdeck] .spiceinit]] \
        [expr {[::chargesheet::common::read_file $fdeck] eq [::chargesheet::common::read_file $cases/meas_fails.sp]}] \
        [cache_files [dict get $area -cache]] $::errorCode
} -result {1 1 1 1 1 1 1 {} {CHARGESHEET POOL FAILED}}

test pool-fail-exit {a non-zero exit (unknown subcircuit) is an error naming the deck} -body {
    set area [area failexit]
    set code [catch {::chargesheet::pool::run [list [file_job nosub unknown_subckt.sp]] {*}$area} msg]
    list $code [string match "pool: job nosub failed (exit 1; Error in the log; simulation interrupted; no simulation run; no measures printed): deck [dict get $area -rundir]/failed/nosub.sp,*" $msg] \
        [string match {*unknown subckt*} $msg] [cache_files [dict get $area -cache]]
} -result {1 1 1 {}}

test pool-fail-none {a deck that prints no measure is an error} -body {
    catch {::chargesheet::pool::run [list [file_job quiet no_measures.sp]] {*}[area none]} msg
    set msg
} -match glob -result {pool: job quiet failed (no measures printed): deck */failed/quiet.sp, log */failed/quiet.log*}

test pool-fail-nan {a non-finite measure is an error, not a value} -body {
    catch {::chargesheet::pool::run [list [file_job nan nan.sp]] {*}[area nan]} msg
    set msg
} -match glob -result {pool: job nan failed (non-finite measure): deck *ratio = nan*}

test pool-fail-output {a promised output that was not written is an error} -body {
    catch {::chargesheet::pool::run [list [dict merge [rc_job a 1k] {outputs wave.dat}]] {*}[area noout]} msg
    set msg
} -match glob -result {pool: job a failed (output wave.dat not written): deck *}

test pool-fail-mixed {good jobs in a failing call are cached; the failure is not} -body {
    set area [area mixed]
    catch {::chargesheet::pool::run [list [rc_job a 1k] [file_job bad meas_fails.sp]] \
               {*}$area -workers 2}
    set lr [::chargesheet::pool::last_run]
    set res [::chargesheet::pool::run [list [rc_job a 1k]] {*}$area]
    list [dict get $lr ran] [dict get $lr failed] [dict get $res a hit] \
        [llength [cache_files [dict get $area -cache]]]
} -result {2 1 1 1}

test pool-defaults {default cache and run folders are under the build folder} -setup {
    set saved [expr {[info exists ::env(CHARGESHEET_BUILD)] ? $::env(CHARGESHEET_BUILD) : ""}]
    set ::env(CHARGESHEET_BUILD) [file join $tmp defaults]
    file delete -force $::env(CHARGESHEET_BUILD)
} -body {
    set r [dict get [::chargesheet::pool::run [list [rc_job a 1k]]] a]
    list [dict get $r deck_path] [llength [cache_files [file join $tmp defaults cache]]] \
        [dict get [::chargesheet::pool::last_run] workers]
} -cleanup {
    set ::env(CHARGESHEET_BUILD) $saved
} -result [list [file join $tmp defaults run decks a.sp] 1 2]

test pool-configure {configure -rundir is the run folder of calls that give none (a main job's own); "" restores the default} -setup {
    set saved [expr {[info exists ::env(CHARGESHEET_BUILD)] ? $::env(CHARGESHEET_BUILD) : ""}]
    set ::env(CHARGESHEET_BUILD) [file join $tmp configured]
    file delete -force $::env(CHARGESHEET_BUILD)
} -body {
    set before [::chargesheet::pool::configure -rundir [file join $tmp configured myrun]]
    set a [dict get [::chargesheet::pool::run [list [rc_job a 1k]]] a deck_path]
    set mine [::chargesheet::pool::configure {*}$before]
    set b [dict get [::chargesheet::pool::run [list [rc_job b 2k]]] b deck_path]
    list $before $mine $a $b
} -cleanup {
    set ::env(CHARGESHEET_BUILD) $saved
} -result [list {-rundir {}} [list -rundir [file join $tmp configured myrun]] \
    [file join $tmp configured myrun decks a.sp] [file join $tmp configured run decks b.sp]]

test pool-err-include {a deck including a file not in models is refused} -body {
    set kit [::chargesheet::kit::load]
    set job [inv_job inv $kit 2f]
    dict set job models [lrange [dict get $kit models files] 1 end]
    ::chargesheet::pool::run [list $job] {*}[area inc]
} -returnCodes error -result "pool: job inv: deck includes [lindex [dict get [::chargesheet::kit::load] models files] 0], which is not in its models list (the cache key would not see it change)"

test pool-err-relative {a relative include is refused} -body {
    ::chargesheet::pool::run [list [dict create name rel deck "* t\n.include models.spice\n.end\n"]] {*}[area rel]
} -returnCodes error -result {pool: job rel: deck includes relative path models.spice (decks run in a worker folder: use absolute paths)}

test pool-err-jobs {duplicate names, bad outputs, missing models, bad workers} -body {
    set out {}
    foreach jobs [list [list [rc_job a 1k] [rc_job a 2k]] \
                      [list [dict merge [rc_job a 1k] {outputs ../x}]] \
                      [list [dict merge [rc_job a 1k] {models /no/such/file.spice}]] \
                      [list {name a}]] {
        catch {::chargesheet::pool::run $jobs {*}[area errs]} msg
        lappend out $msg
    }
    catch {::chargesheet::pool::run [list [rc_job a 1k]] -workers 0} msg
    lappend out $msg
} -result {{pool: job a given twice} {pool: job a: output "../x" must be a plain file name (not deck.sp or deck.log)} {pool: job a: model file /no/such/file.spice not found (absolute paths only)} {pool: a job is not a dict with name and deck: name a} {pool::run: -workers must be a positive integer, not "0"}}

# batch_job name rs ?level? -- a batched RC deck: one point per R.
proc batch_job {name rs {level 0.632120558}} {
    global cases
    dict create name $name points [lmap r $rs { string cat "R " $r }] \
        deck [::chargesheet::decks::render $cases/batch_rc.sp [dict create \
            FAIL_NOTE "" RS [concat $rs [lindex $rs end]] LEVEL $level]]
}

test pool-batch-1 {a batched deck: each point's measures come back apart, in order} -body {
    set r [dict get [::chargesheet::pool::run [list [batch_job b {1k 2k 4.7k}]] {*}[area batch]] b]
    list [llength [dict get $r points]] \
        [lmap k {0 1 2} want {1e-9 2e-9 4.7e-9} {
            rel_close [::chargesheet::pool::point_value $r $k tau] $want 1e-3 }]
} -result {3 {1 1 1}}

test pool-batch-2 {a batched result from the cache has its points too} -body {
    set area [area batch2]
    ::chargesheet::pool::run [list [batch_job b {1k 2k}]] {*}$area
    set r [dict get [::chargesheet::pool::run [list [batch_job b {1k 2k}]] {*}$area] b]
    list [dict get $r hit] [rel_close [::chargesheet::pool::point_value $r 1 tau] 2e-9 1e-3]
} -result {1 1}

test pool-batch-fail {a point whose measure fails is an error naming the deck and the point; nothing cached} -body {
    # The third point's output never reaches 0.99 within 20 ns (tau 10 ns).
    set area [area batchfail]
    set code [catch {::chargesheet::pool::run [list [batch_job bf {1k 2k 10k} 0.99]] {*}$area} msg]
    list $code [string match "pool: job bf failed (a .meas failed; Error in the log; point 2 printed no measure; at point 2 (R 10k)): deck *bf.sp*" $msg] \
        [cache_files [dict get $area -cache]]
} -result {1 1 {}}

test pool-batch-count {a deck that runs fewer points than its job lists is an error} -body {
    set j [batch_job short {1k 2k}]
    dict set j points {a b c}
    catch {::chargesheet::pool::run [list $j] {*}[area batchcount]} msg
    set msg
} -match glob -result {pool: job short failed (2 of 3 points ran): deck *}

test pool-point-value {a measure a point did not print is an error naming the deck and the point} -body {
    set r [dict get [::chargesheet::pool::run [list [batch_job b {1k 2k}]] {*}[area batch]] b]
    catch {::chargesheet::pool::point_value $r 1 nosuch} msg
    set msg
} -match glob -result {pool: deck */b.sp: point 1 has no measure nosuch}

test pool-nested-include {a file included by a netlist is hashed with it: editing it misses the cache} -setup {
    set d [file join $tmp nested]
    file delete -force $d
    file mkdir $d
    foreach f {nested_net.spice nested_cap.spice} { file copy $cases/$f $d/$f }
    proc nested_job {d} {
        global cases
        dict create name n models [list $d/nested_net.spice] \
            deck [::chargesheet::decks::render $cases/nested_top.sp [dict create NET $d/nested_net.spice]]
    }
} -body {
    set area [area nestedarea]
    set a [dict get [::chargesheet::pool::run [list [nested_job $d]] {*}$area] n]
    set b [dict get [::chargesheet::pool::run [list [nested_job $d]] {*}$area] n]
    ::chargesheet::common::write_file $d/nested_cap.spice "* nested_cap, edited\nc1 out 0 2p\n"
    set c [dict get [::chargesheet::pool::run [list [nested_job $d]] {*}$area] n]
    list [dict get $b hit] [dict get $c hit] [expr {[dict get $c key] ne [dict get $a key]}] \
        [rel_close [dict get $a measures tau] 1e-9 1e-3] [rel_close [dict get $c measures tau] 2e-9 1e-3]
} -result {1 0 1 1 1}

test pool-parser-version {the log parser's version is part of the key} -body {
    set area [area parser]
    set a [dict get [::chargesheet::pool::run [list [rc_job a 1k]] {*}$area] a]
    set saved $::chargesheet::pool::parser_version
    incr ::chargesheet::pool::parser_version
    set b [dict get [::chargesheet::pool::run [list [rc_job a 1k]] {*}$area] a]
    set ::chargesheet::pool::parser_version $saved
    set c [dict get [::chargesheet::pool::run [list [rc_job a 1k]] {*}$area] a]
    list [dict get $b hit] [expr {[dict get $b key] ne [dict get $a key]}] [dict get $c hit] \
        [expr {[dict get $c key] eq [dict get $a key]}]
} -result {0 1 1 1}

# seed_job name seed -- the agauss deck with `.option seed=SEED`.
proc seed_job {name seed} {
    global cases
    dict create name $name deck [::chargesheet::decks::render $cases/agauss.sp \
        [dict create SEED $seed SEED_LINE ".option seed=$seed"]]
}

test pool-seed-keys {a seeded deck: two seeds, two keys, two values; each rerun from scratch identical} -body {
    set r1 [dict get [::chargesheet::pool::run [list [seed_job s 11]] {*}[area seed1]] s]
    set r2 [dict get [::chargesheet::pool::run [list [seed_job s 12]] {*}[area seed2]] s]
    # Fresh caches: the same seed draws the same value again.
    set r1b [dict get [::chargesheet::pool::run [list [seed_job s 11]] {*}[area seed1b]] s]
    set r2b [dict get [::chargesheet::pool::run [list [seed_job s 12]] {*}[area seed2b]] s]
    set v1 [dict get $r1 measures r]; set v2 [dict get $r2 measures r]
    list [expr {[dict get $r1 key] ne [dict get $r2 key]}] [expr {$v1 != $v2}] \
        [expr {$v1 != 1000.0}] [dict get $r1b hit] [dict get $r2b hit] \
        [expr {[dict get $r1b measures r] == $v1}] [expr {[dict get $r2b measures r] == $v2}]
} -result {1 1 1 0 0 1 1}

test pool-seed-required {a deck that draws random numbers without a seed in its text is refused} -body {
    global cases
    set j [dict create name noseed deck [::chargesheet::decks::render $cases/agauss.sp \
        [dict create SEED none SEED_LINE ""]]]
    catch {::chargesheet::pool::run [list $j] {*}[area noseed]} msg
    set msg
} -result {pool: job noseed: the deck draws random numbers (agauss) but carries no seed (.option seed=N or setseed N): the seed must be in the key}

test pool-seed-mc-switch {the kit's Monte Carlo switch on counts as a random draw} -body {
    set j [dict create name mc deck "* mc\n.param MC_PR_SWITCH=1\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n"]
    catch {::chargesheet::pool::run [list $j] {*}[area mcswitch]} msg
    string match {*draws random numbers (MC_PR_SWITCH=1)*} $msg
} -result 1

test pool-together {calls side by side share the workers: the second call starts before the first ends, results apart} -body {
    set area [area together]
    ::chargesheet::pool::stats -reset
    set got [::chargesheet::pool::together [list \
        [list ::chargesheet::pool::run [list [rc_job a 1k] [rc_job b 2k] [rc_job c 3k]] {*}$area -workers 1] \
        [list ::chargesheet::pool::run [list [rc_job d 4k]] {*}$area -workers 1]]]
    set jobs [dict get [::chargesheet::pool::stats] jobs]
    set end_c [lindex [lsearch -inline -index 0 $jobs c] 3]
    set start_d [lindex [lsearch -inline -index 0 $jobs d] 2]
    list [dict keys [lindex $got 0]] [dict keys [lindex $got 1]] [expr {$start_d < $end_c}] \
        [rel_close [dict get [lindex $got 1] d measures tau] 4e-9 1e-3]
} -result {{a b c} d 1 1}

test pool-together-nested {together inside a script run by together waits by yielding: every result comes back} -body {
    set area [area togethernest]
    set got [::chargesheet::pool::together [list \
        [list ::chargesheet::pool::together [list \
            [list ::chargesheet::pool::run [list [rc_job a 1k]] {*}$area] \
            [list ::chargesheet::pool::run [list [rc_job b 2k]] {*}$area]]] \
        [list ::chargesheet::pool::run [list [rc_job c 3k]] {*}$area]]]
    lassign $got inner c
    list [dict keys [lindex $inner 0]] [dict keys [lindex $inner 1]] [dict keys $c] \
        [rel_close [dict get [lindex $inner 1] b measures tau] 2e-9 1e-3]
} -result {a b c 1}

test pool-together-error {an error in one script is raised after all have ended, naming it} -body {
    set area [area togethererr]
    set code [catch {::chargesheet::pool::together [list \
        [list ::chargesheet::pool::run [list [file_job bad meas_fails.sp]] {*}$area] \
        [list ::chargesheet::pool::run [list [rc_job ok 1k]] {*}$area]]} msg]
    set r [dict get [::chargesheet::pool::run [list [rc_job ok 1k]] {*}$area] ok]
    list $code [string match "::chargesheet::pool::run: pool: job bad failed*" $msg] [dict get $r hit]
} -result {1 1 1}

test pool-parse-1 {parse_log: .meas, meas, print and echo lines; ngspice chatter ignored} -body {
    set log {Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 1020
tphl                =  1.633912e-11 targ=  1.263391e-10 trig=  1.100000e-10
avg_i               = -2.5e-06 from=  0.000000e+00 to=  1.000000e-09
x = 3.500000e+00
v(out) = 1.0
last = 1.28818E-09
Stack = 0 bytes.
Total DRAM available = 24103.633 MB.
label = text
}
    set p [::chargesheet::pool::parse_log $log]
    list [dict get $p measures] [dict get $p problems]
} -result {{tphl 1.633912e-11 avg_i -2.5e-06 x 3.500000e+00 v(out) 1.0 last 1.28818E-09} {}}

test pool-parse-2 {parse_log: failure lines are problems} -body {
    set log {ok = 1
Error: measure  bad  trig(TRIG) : out of interval
 .meas tran bad trig v(a) val=0.9 rise=3 failed!
doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22: trouble with node "y"
ERROR: fatal error in ngspice, exit(1)
    Simulation interrupted due to error!
z = -nan
Warning: redefinition of .subckt x, ignored
}
    set p [::chargesheet::pool::parse_log $log]
    list [dict get $p problems] [dict get $p reasons] [dict get $p measures]
} -result {{1 2 3 4 5 6} {{a .meas failed} {timestep too small} {Error in the log} {simulation interrupted} {non-finite measure}} {ok 1}}

test pool-excerpt {the excerpt shows each problem line and the line after} -body {
    ::chargesheet::pool::excerpt "a\nError: unknown subckt: x1\n    in line no. 2\nb\nc\n" {1}
} -result "    | Error: unknown subckt: x1\n    |     in line no. 2"

cleanupTests
